.subckt aw_modectl vdd vss mode sel_w sel_wb sel_n sel_nb

* DECODE
* mode presents about 16 fF to its driver.
XBUF_SEL_W sel_w mode vdd vss sg13g2_buf_1  ; 0.22 pF of bias switch gates and wire, edges under 2 ns at ss cold
XINV_SEL_WB sel_wb mode vdd vss sg13g2_inv_1  ; 0.22 pF of bias switch gates and wire
XINV_SEL_N sel_n mode vdd vss sg13g2_inv_2  ; about 0.47 pF with both Cn switch gates and the OTA compensation switches
XBUF_SEL_NB sel_nb mode vdd vss sg13g2_buf_4  ; about 0.45 pF with the second-stage source switches

* WIRE LOADS
XCW_SEL_W sel_w vss cparasitic c=20f  ; routing estimate
XCW_SEL_WB sel_wb vss cparasitic c=20f  ; routing estimate
XCW_SEL_N sel_n vss cparasitic c=20f  ; routing estimate
XCW_SEL_NB sel_nb vss cparasitic c=20f  ; routing estimate

.ends aw_modectl
