.subckt aw_channel vdd vss inp inn outp outn ibias ibias2 mode gain1 gain0
Xmodectl vdd vss mode gain1 gain0 sel_w sel_wb sel_n sel_nb sel_a sel_b aw_modectl

* SECTION 1
Xbias1 vdd vss ibias sel_w sel_wb vbp1 vbt1 vbn1 vcp1 vcn1 vb21 vbcm1 vocm1 vicm1 s1p s1n aw_bias
Xcore1 vdd vss vgp1 vgn1 s1p s1n s1p s1n vocm1 sel_n sel_nb vbp1 vbt1 vbn1 vcp1 vcn1 vb21 vbcm1 aw_core
Xrcnet inp inn vgp1 vgn1 s1p s1n sel_n sel_nb sel_a sel_b vicm1 vss aw_rcnet

* Section 1 runs at an output CM of 0.435 of vdd here. At 0.458 the CM shift
* into section 2 drew 42 uA a side from its outputs and left its narrow NMOS
* cascodes 26 mV past their edge at ff 1.32 V 85 C. Lower is better for them
* but not for the CMFB's reference-side PMOS, and 0.435 leaves both about
* 25 mV at the crossings (narrow at ff 1.32 V -40 C, wide at ff 1.08 V 85 C).
Xcmref vocm1 vss aw_cmref

* SECTION 2
Xbqnet s1p s1n vgp2 vgn2 outp outn sel_n sel_nb vicm2 vss aw_bqnet
Xbias2 vdd vss ibias2 sel_w sel_wb vbp2 vbt2 vbn2 vcp2 vcn2 vb22 vbcm2 vocm2 vicm2 outp outn aw_bias
Xcore2 vdd vss vgp2 vgn2 outp outn outp outn vocm2 sel_n sel_nb vbp2 vbt2 vbn2 vcp2 vcn2 vb22 vbcm2 aw_core

* SEL LINE WIRING
* Estimates for the runs from the mode control to both sections.
XCW_SEL_W sel_w vss cparasitic c=40f
XCW_SEL_WB sel_wb vss cparasitic c=40f
XCW_SEL_N sel_n vss cparasitic c=40f
XCW_SEL_NB sel_nb vss cparasitic c=40f
XCW_SEL_A sel_a vss cparasitic c=20f  ; gain segments, section 1 only
XCW_SEL_B sel_b vss cparasitic c=20f  ; gain segments, section 1 only

* SECTION 1 OUTPUT WIRING
XCW_S1P s1p vss cparasitic c=30f
XCW_S1N s1n vss cparasitic c=30f
.ends aw_channel
