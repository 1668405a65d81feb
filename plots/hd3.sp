* hd3_sweep: third harmonic at 1 MHz against output swing, wide mode
.include $ROOT/benches/fixture.sp

* SOURCES
* vppd is the nominal differential output swing. The hd3 bench's 0.0385 V per side
* gives 0.6 Vppd, and the source amplitude scales with it.
.param vppd=0.6
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 sin(0.3 {0.0385*vppd/0.6} 1meg 0 0 0)
Vsrcn srcn 0 dc 0.3 sin(0.3 {0.0385*vppd/0.6} 1meg 0 0 180)
Vmode modesrc 0 {vdd}

.options method=gear
.save v(outp) v(outn)
.control
tran 1n 16u 0 1n
set wr_singlescale
set wr_vecnames
wrdata hd3.txt v(outp) v(outn)
.endc
.end
