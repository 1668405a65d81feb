* ac: gain from the Thevenin source at 20 kHz and -3 dB corner, both modes, every gain code
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Vmode modesrc 0 {vdd}

* Codes 00, 01, 10 and 11 print as 12 dB (no prefix), 6db, 0db and 0db11.
* A failed meas keeps the sentinel, and the figure is then not printed.
.save v(outp) v(outn)
.control
let high = @vsupply[dc]
foreach mode wide narrow
  strcmp notnarrow $mode narrow
  if $notnarrow = 0
    alter Vmode dc=0
  end
  foreach step 12db 6db 0db 0db11
    alter @vgain1[dc] = 0
    alter @vgain0[dc] = 0
    strcmp other $step 6db
    if $other = 0
      alter @vgain0[dc] = high
    end
    strcmp other $step 0db
    if $other = 0
      alter @vgain1[dc] = high
    end
    strcmp other $step 0db11
    if $other = 0
      alter @vgain1[dc] = high
      alter @vgain0[dc] = high
    end
    op
    ac dec 50 1k 100meg
    let gain = db(v(outp) - v(outn))
    let pass = -999
    let corner = -999
    meas ac pass find gain at=20k
    let down3 = pass - 3
    meas ac corner when gain=down3 fall=1
    let mhz = corner/1e6
    strcmp prefix $step 12db
    if pass > -999
      if $prefix = 0
        echo "gain_{$mode}_db = $&pass"
      else
        echo "gain_{$step}_{$mode}_db = $&pass"
      end
    end
    if corner > -999
      if $prefix = 0
        echo "fc_{$mode}_mhz = $&mhz"
      else
        echo "fc_{$step}_{$mode}_mhz = $&mhz"
      end
    end
  end
end
.endc
.end
