* startup_headroom_wide: output CM against its reference during a 100 us supply ramp from 0 V, gain codes 00, 01 and 10, wide mode
.include $ROOT/benches/fixture.sp
.csparam high={vdd}

* SOURCES
* As in the startup bench, the reference is on from t = 0 while its node and the
* pins that are high follow the supply ramp.
Vsupply supply 0 pwl(0 0 100u {vdd})
Bmode modesrc 0 v=v(supply)
Vsrcp srcp 0 dc 0.3
Vsrcn srcn 0 dc 0.3

* Ramps through a start-up event stopped silently with a 20 ns maximum step and completed with 5 ns.
.options method=gear
.save v(vdd) v(outp) v(outn) v(xdut.vocm)
.control
set wr_singlescale
set wr_vecnames
let ramp = vector(4)
let ramp[2] = 100u
let ramp[3] = high
let low = vector(4)
let low[2] = 100u
let low[3] = 0
foreach code 00 01 10
  alter @vgain1[pwl] = low
  alter @vgain0[pwl] = low
  strcmp other $code 01
  if $other = 0
    alter @vgain0[pwl] = ramp
  end
  strcmp other $code 10
  if $other = 0
    alter @vgain1[pwl] = ramp
  end

  tran 10n 110u 0 5n
  wrdata startup_headroom_{$code}.txt v(vdd) v(outp) v(outn) v(xdut.vocm)
end
.endc
.end
