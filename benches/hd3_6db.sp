* hd3_6db: third harmonic at 1 MHz and 0.6 Vppd output, wide mode, 6 dB step
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
* The 0.0765 V per side allows for the step's gain and the closed-loop droop at 1 MHz.
Vsrcp srcp 0 dc 0.3 sin(0.3 0.0765 1meg 0 0 0)
Vsrcn srcn 0 dc 0.3 sin(0.3 0.0765 1meg 0 0 180)
Vmode modesrc 0 {vdd}

.options method=gear
.save v(outp) v(outn)
.control
let high = @vsupply[dc]
alter @vgain0[dc] = high
tran 1n 16u 0 1n
set wr_singlescale
set wr_vecnames
wrdata hd3_6db.txt v(outp) v(outn)
.endc
.end
