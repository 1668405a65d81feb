* mode_tone: both mode-pin edges while a 1 MHz tone at 0.6 Vppd output (wide mode) is present
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 sin(0.3 0.0385 1meg 0 0 0)
Vsrcn srcn 0 dc 0.3 sin(0.3 0.0385 1meg 0 0 180)
Vmode modesrc 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd})

.options method=gear
.save v(outp) v(outn) v(xdut.vgp) v(xdut.vgn)
.control
tran 5n 60u 0 5n
set wr_singlescale
set wr_vecnames
wrdata mode_tone.txt v(outp) v(outn) v(xdut.vgp) v(xdut.vgn)
.endc
.end
