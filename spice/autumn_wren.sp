.subckt autumn_wren vdd vss inp inn outp outn ibias mode
Xmodectl vdd vss mode sel_w sel_wb sel_n sel_nb aw_modectl
Xbias vdd vss ibias sel_w sel_wb vbp vbt vbn vcp vcn vb2 vbcm vocm vicm aw_bias
Xcore vdd vss vgp vgn outp outn outp outn vocm sel_n sel_nb vbp vbt vbn vcp vcn vb2 vbcm aw_core
Xrcnet inp inn vgp vgn outp outn sel_n sel_nb vicm vss aw_rcnet

* SEL LINE WIRING
* Estimates for the runs from the mode control to the blocks that it switches.
XCW_SEL_W sel_w vss cparasitic c=20f
XCW_SEL_WB sel_wb vss cparasitic c=20f
XCW_SEL_N sel_n vss cparasitic c=20f
XCW_SEL_NB sel_nb vss cparasitic c=20f
.ends autumn_wren
