* model: admittances of aw_rcnet seen from its virtual grounds, sel lines from aw_modectl
.include @HEADER@
.include @NETLIST@

* BIAS AT THE FILTER'S OPERATING POINT
* The virtual ground sits between the 0.3 V source CM and vocm, in the ratio
* of Rs + R1 to Rs + R1 + R2.
.param vocm={0.458*vdd} vvg={0.3 + 0.2*(0.458*vdd - 0.3)}

* SUPPLY, MODE AND GAIN
* The gain pins are tied low, the 12 dB step.
Vsupply vdd 0 {vdd}
Vmode mode 0 {vdd}
Xmodectl vdd 0 mode 0 0 sel_w sel_wb sel_n sel_nb sel_a sel_b aw_modectl

* NETWORK
* The far ends are held at AC ground, so each source current is one branch.
Xrcnet inp inn vgp vgn outp outn sel_n sel_nb sel_a sel_b vicm 0 aw_rcnet
Vinp inp 0 dc 0.3
Vinn inn 0 dc 0.3
Vvgp vgp 0 dc {vvg} ac 0.5
Vvgn vgn 0 dc {vvg} ac 0.5 180
Voutp outp 0 dc {vocm}
Voutn outn 0 dc {vocm}

.save v(vgp) v(vgn) i(vinp) i(vinn) i(voutp) i(voutn)
.control
set wr_singlescale
set wr_vecnames

* WIDE
op
ac dec 10 10k 10meg
wrdata rcnet_wide.txt v(vgp) v(vgn) i(vinp) i(vinn) i(voutp) i(voutn)

* NARROW
alter Vmode dc=0
op
ac dec 10 10k 10meg
wrdata rcnet_narrow.txt v(vgp) v(vgn) i(vinp) i(vinn) i(voutp) i(voutn)
.endc
.end
