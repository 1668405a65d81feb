.include aw_ota.sp
.include aw_cmfb.sp

.subckt aw_core vdd vss vgp vgn outp outn senp senn vocm sel_n sel_nb vbp vbt vbn vcp vcn vb2 vbcm
* The CMFB sense inputs are pins of their own, joined to outp and outn one level up,
* so that the loop bench can open the CM loop at the OTA outputs.
Xota vdd vss vgp vgn outp outn vcmc sel_n sel_nb vbp vbt vbn vcp vcn vb2 aw_ota
Xcmfb vdd vss senp senn vocm vbcm vcmc aw_cmfb
.ends aw_core
