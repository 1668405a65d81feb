* gain_edge: every change between the three gain steps with a held DC input, both modes
.include $ROOT/benches/fixture.sp
.csparam high={vdd}

* SOURCES
* 50 mV differential at the Thevenin source holds the output near 0.2 V
* differential at 12 dB.
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.325
Vsrcn srcn 0 dc 0.275
Vmode modesrc 0 {vdd}

* CODE SEQUENCE
* 00, 01, 10, 00, 10, 01, 00 with 2 ns edges every 10 us, so that the six
* edges take 12 to 6, 6 to 0, 0 to 12, 12 to 0, 0 to 6 and 6 to 12 dB.
.options method=gear
.save v(outp) v(outn) v(xdut.vocm)
.control
alter @vgain0[pwl] = [ 0 0 10u 0 10.002u $&high 20u $&high 20.002u 0 50u 0 50.002u $&high 60u $&high 60.002u 0 ]
alter @vgain1[pwl] = [ 0 0 20u 0 20.002u $&high 30u $&high 30.002u 0 40u 0 40.002u $&high 50u $&high 50.002u 0 ]
set wr_singlescale
set wr_vecnames

* WIDE
tran 5n 70u 0 5n
wrdata gain_edge_wide.txt v(outp) v(outn) v(xdut.vocm)

* NARROW
alter Vmode dc=0
tran 5n 70u 0 5n
wrdata gain_edge_narrow.txt v(outp) v(outn) v(xdut.vocm)
.endc
.end
