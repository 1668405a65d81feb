* ch_ac: gain, step error, corner, peaking, shape and stopband of the channel, both modes, every gain step
.include $ROOT/benches/ch_fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Vmode modesrc 0 {vdd}

* Steps 12db, 6db and 0db are codes 00, 01 and 10. Each step prints its own
* figures, and the rows read the 12 dB figures or the worst over the steps.
* A failed meas keeps its sentinel, so the step's figure is not printed, and
* neither is any worst that needs it.
.save v(outp) v(outn)
.control
let high = @vsupply[dc]
foreach mode wide narrow
  strcmp notnarrow $mode narrow
  if $notnarrow = 0
    alter Vmode dc=0
    set tenth = 5meg
    set sixtieth = 30meg
  else
    set tenth = 50meg
    set sixtieth = 300meg
  end
  let lowest = 1e99
  let highest = -1e99
  let peaking = -1e99
  let worst10 = 1e99
  let worst60 = 1e99
  let steperror = -1e99
  let found = 0

  foreach step 12db 6db 0db
    alter @vgain1[dc] = 0
    alter @vgain0[dc] = 0
    let nominal = 12
    strcmp other $step 6db
    if $other = 0
      alter @vgain0[dc] = high
      let nominal = 6
    end
    strcmp other $step 0db
    if $other = 0
      alter @vgain1[dc] = high
      let nominal = 0
    end

    * SWEEP
    op
    ac dec 100 1k 1g
    let gain = db(v(outp) - v(outn))
    let pass = -999
    let corner = -999
    let top = -999
    let at10 = -999
    let floor = -999
    meas ac pass find gain at=20k
    let down3 = pass - 3
    meas ac corner when gain=down3 fall=1
    meas ac top max gain from=1k to=1g
    meas ac at10 find gain at=$tenth
    meas ac floor max gain from=$sixtieth to=1g
    if pass > -999
      echo "gain_{$step}_{$mode}_db = $&pass"
      let found = found + 1
      let distance = abs(pass - nominal)
      strcmp other $step 12db
      if $other <> 0
        if distance > steperror
          let steperror = distance
        end
      end
    end

    * CORNER AND SHAPE
    if corner > -999
      let mhz = corner/1e6
      echo "fc_{$step}_{$mode}_mhz = $&mhz"
      let found = found + 1
      if mhz < lowest
        let lowest = mhz
      end
      if mhz > highest
        let highest = mhz
      end
      let twice = 2*corner
      let beyond = -999
      meas ac beyond find gain at=$&twice
      if pass > -999
        if beyond > -999
          let shape = pass - beyond
          echo "shape_{$step}_{$mode}_db = $&shape"
        end
      end
    end

    * PEAKING AND STOPBAND
    if pass > -999
      if top > -999
        let rise = top - pass
        echo "peaking_{$step}_{$mode}_db = $&rise"
        let found = found + 1
        if rise > peaking
          let peaking = rise
        end
      end
      if at10 > -999
        let rejection = pass - at10
        echo "rej10_{$step}_{$mode}_db = $&rejection"
        let found = found + 1
        if rejection < worst10
          let worst10 = rejection
        end
      end
      if floor > -999
        let rejection = pass - floor
        echo "rej60_{$step}_{$mode}_db = $&rejection"
        let found = found + 1
        if rejection < worst60
          let worst60 = rejection
        end
      end
    end
  end

  * WORST OVER THE STEPS
  * The largest gain is never below the 20 kHz point by more than the sweep's
  * resolution, so peaking is clipped at 0 for a response with no peak.
  if found = 15
    if peaking < 0
      let peaking = 0
    end
    echo "step_error_{$mode}_db = $&steperror"
    echo "corner_lowest_{$mode}_mhz = $&lowest"
    echo "corner_highest_{$mode}_mhz = $&highest"
    echo "peaking_{$mode}_db = $&peaking"
    echo "rej10_{$mode}_db = $&worst10"
    echo "rej60_{$mode}_db = $&worst60"
  end
end
.endc
.end
