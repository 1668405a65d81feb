* stopband: rejection at 10 times and from 60 times the nominal corner, both modes, worst over the gain steps
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Vmode modesrc 0 {vdd}

* Each step prints its own figures, and rej10_MODE_db and rej60_MODE_db are
* the worst over the steps. A failed meas keeps the sentinel, and a figure is
* then not printed, nor is the worst.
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
  let worst10 = 999
  let worst60 = 999
  let found = 0
  foreach step 12db 6db 0db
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

    op
    ac dec 50 1k 1g
    let gain = db(v(outp) - v(outn))
    let pass = -999
    let at10 = -999
    let peak = -999
    meas ac pass find gain at=20k
    meas ac at10 find gain at=$tenth
    meas ac peak max gain from=$sixtieth to=1g
    if pass > -999
      if at10 > -999
        let rej = pass - at10
        echo "rej10_{$step}_{$mode}_db = $&rej"
        let found = found + 1
        if rej < worst10
          let worst10 = rej
        end
      end
      if peak > -999
        let rej = pass - peak
        echo "rej60_{$step}_{$mode}_db = $&rej"
        let found = found + 1
        if rej < worst60
          let worst60 = rej
        end
      end
    end
  end
  if found = 6
    echo "rej10_{$mode}_db = $&worst10"
    echo "rej60_{$mode}_db = $&worst60"
  end
end
.endc
.end
