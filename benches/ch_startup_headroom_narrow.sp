* ch_startup_headroom_narrow: output CM of both sections against their references during a 100 us supply ramp from 0 V, gain codes 00 and 10, narrow mode
.include $ROOT/benches/ch_fixture.sp
.csparam high={vdd}

* SOURCES
* Both references are on from t = 0 while their node and the pins that are high
* follow the supply ramp.
Vsupply supply 0 pwl(0 0 100u {vdd})
Vmode modesrc 0 dc 0
Vsrcp srcp 0 dc 0.3
Vsrcn srcn 0 dc 0.3

* Ramps through a start-up event stopped silently with a 20 ns maximum step and completed with 5 ns.
.options method=gear
.save v(vdd) v(xdut.s1p) v(xdut.s1n) v(xdut.vocm1) v(outp) v(outn) v(xdut.vocm2)
.control
set wr_singlescale
set wr_vecnames
let ramp = vector(4)
let ramp[2] = 100u
let ramp[3] = high
let low = vector(4)
let low[2] = 100u
let low[3] = 0
foreach code 00 10
  alter @vgain0[pwl] = low
  alter @vgain1[pwl] = low
  strcmp other $code 10
  if $other = 0
    alter @vgain1[pwl] = ramp
  end

  tran 10n 110u 0 5n
  wrdata ch_startup_headroom_{$code}.txt v(vdd) v(xdut.s1p) v(xdut.s1n) v(xdut.vocm1) v(outp) v(outn) v(xdut.vocm2)
end
.endc
.end
