* hd3_narrow: third harmonic at 100 kHz and 0.6 Vppd output, narrow mode
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
* The 0.0383 V per side amplitude allows for the closed-loop droop at 100 kHz.
Vsrcp srcp 0 dc 0.3 sin(0.3 0.0383 100k 0 0 0)
Vsrcn srcn 0 dc 0.3 sin(0.3 0.0383 100k 0 0 180)
Vmode modesrc 0 0

.options method=gear
.save v(outp) v(outn)
.control
tran 10n 130u 0 10n
set wr_singlescale
set wr_vecnames
wrdata hd3_narrow.txt v(outp) v(outn)
.endc
.end
