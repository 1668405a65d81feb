* ch_startup_narrow: output CM of both sections against their references 20 us after supply ramps of 1 and 10 us, gain codes 00, 01 and 10, narrow mode
.include $ROOT/benches/ch_fixture.sp
.csparam high={vdd}

* SOURCES
* Both references are on from t = 0 while their node and the pins that are high
* follow the supply ramp.
Vsupply supply 0 pwl(0 0 10u {vdd})
Vmode modesrc 0 dc 0
Vsrcp srcp 0 dc 0.3
Vsrcn srcn 0 dc 0.3

.options method=gear
.save v(xdut.s1p) v(xdut.s1n) v(xdut.vocm1) v(outp) v(outn) v(xdut.vocm2)
.control
let worst = 0
let found = 0
foreach ramp 1 10
  let ramped = vector(4)
  let ramped[2] = $ramp*1e-6
  let ramped[3] = high
  let low = vector(4)
  let low[2] = $ramp*1e-6
  let low[3] = 0
  let stop = ($ramp + 20)*1e-6
  let finish = stop + 100e-9
  alter @vsupply[pwl] = ramped
  foreach code 00 01 10
    alter @vgain1[pwl] = low
    alter @vgain0[pwl] = low
    strcmp other $code 01
    if $other = 0
      alter @vgain0[pwl] = ramped
    end
    strcmp other $code 10
    if $other = 0
      alter @vgain1[pwl] = ramped
    end

    let s1plus = -999
    let s1minus = -999
    let s1reference = -999
    let s2plus = -999
    let s2minus = -999
    let s2reference = -999
    tran 10n $&finish 0 5n
    meas tran s1plus find v(xdut.s1p) at=$&stop
    meas tran s1minus find v(xdut.s1n) at=$&stop
    meas tran s1reference find v(xdut.vocm1) at=$&stop
    meas tran s2plus find v(outp) at=$&stop
    meas tran s2minus find v(outn) at=$&stop
    meas tran s2reference find v(xdut.vocm2) at=$&stop
    if s1reference > -999 & s2reference > -999 & s1plus > -999 & s1minus > -999 & s2plus > -999 & s2minus > -999
      let s1offset = 1000*((s1plus + s1minus)/2 - s1reference)
      let s2offset = 1000*((s2plus + s2minus)/2 - s2reference)
      echo "cm_offset_s1_{$ramp}us_{$code}_mv = $&s1offset"
      echo "cm_offset_s2_{$ramp}us_{$code}_mv = $&s2offset"
      let found = found + 1
      if abs(s1offset) > worst
        let worst = abs(s1offset)
      end
      if abs(s2offset) > worst
        let worst = abs(s2offset)
      end
    end
  end
end
if found = 6
  echo "cm_error_mv = $&worst"
end
.endc
.end
