* startup_steps: output CM against its reference 20 us after a 10 us supply ramp, gain codes 01, 10 and 11
.include $ROOT/benches/fixture.sp
.param wide=1
.csparam high={vdd}

* SOURCES
* As in the startup bench, the reference is on from t = 0 while its node, the
* mode pin in wide mode and the gain pins that are high follow the supply ramp.
Vsupply supply 0 pwl(0 0 10u {vdd})
Bmode modesrc 0 v={wide}*v(supply)
Vsrcp srcp 0 dc 0.3
Vsrcn srcn 0 dc 0.3

.options method=gear
.save v(outp) v(outn) v(xdut.vocm)
.control
let ramp = vector(4)
let ramp[2] = 10u
let low = vector(4)
let low[2] = 10u
let low[3] = 0
let ramp[3] = high
foreach mode wide narrow
  strcmp notnarrow $mode narrow
  if $notnarrow = 0
    alterparam wide=0
    reset
  end
  let worst = 0
  let found = 0
  foreach code 01 10 11
    alter @vgain1[pwl] = low
    alter @vgain0[pwl] = low
    strcmp other $code 10
    if $other <> 0
      alter @vgain0[pwl] = ramp
    end
    strcmp other $code 01
    if $other <> 0
      alter @vgain1[pwl] = ramp
    end

    let plus = -999
    let minus = -999
    let reference = -999
    tran 10n 30u
    meas tran plus find v(outp) at=30u
    meas tran minus find v(outn) at=30u
    meas tran reference find v(xdut.vocm) at=30u
    if reference > -999
      let offset = 1000*((plus + minus)/2 - reference)
      let error = abs(offset)
      echo "cm_offset_{$code}_{$mode}_mv = $&offset"
      echo "cm_error_{$code}_{$mode}_mv = $&error"
      let found = found + 1
      if error > worst
        let worst = error
      end
    end
  end
  if found = 3
    echo "cm_error_{$mode}_mv = $&worst"
  end
end
.endc
.end
