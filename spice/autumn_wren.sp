.subckt autumn_wren vdd vss inp inn outp outn ibias mode
Xmodectl vdd vss mode sel_w sel_wb sel_n sel_nb aw_modectl
Xbias vdd vss ibias sel_w sel_wb vbp vbt vbn vcp vcn vb2 vbcm vocm aw_bias
Xcore vdd vss vgp vgn outp outn outp outn vocm sel_n sel_nb vbp vbt vbn vcp vcn vb2 vbcm aw_core
Xrcnet inp inn vgp vgn outp outn sel_n sel_nb vss aw_rcnet
.ends autumn_wren
