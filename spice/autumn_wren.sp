.subckt autumn_wren vdd vss inp inn outp outn ibias mode gain1 gain0
Xmodectl vdd vss mode gain1 gain0 sel_w sel_wb sel_n sel_nb sel_a sel_b aw_modectl
Xbias vdd vss ibias sel_w sel_wb vbp vbt vbn vcp vcn vb2 vbcm vocm vicm outp outn aw_bias
Xcore vdd vss vgp vgn outp outn outp outn vocm sel_n sel_nb vbp vbt vbn vcp vcn vb2 vbcm aw_core
Xrcnet inp inn vgp vgn outp outn sel_n sel_nb sel_a sel_b vicm vss aw_rcnet

* SEL LINE WIRING
* Estimates for the runs from the mode control to the blocks that it switches.
XCW_SEL_W sel_w vss cparasitic c=20f
XCW_SEL_WB sel_wb vss cparasitic c=20f
XCW_SEL_N sel_n vss cparasitic c=20f
XCW_SEL_NB sel_nb vss cparasitic c=20f
XCW_SEL_A sel_a vss cparasitic c=20f
XCW_SEL_B sel_b vss cparasitic c=20f
.ends autumn_wren
