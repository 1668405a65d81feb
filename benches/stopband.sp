* stopband: rejection at 10 times and from 60 times the nominal corner, both modes
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Vmode modesrc 0 {vdd}

* A failed meas keeps the sentinel, and the figure is then not printed.
.save v(outp) v(outn)
.control
* WIDE
op
ac dec 50 1k 1g
let gain = db(v(outp) - v(outn))
let pass = -999
let at10 = -999
let peak = -999
meas ac pass find gain at=20k
meas ac at10 find gain at=50meg
meas ac peak max gain from=300meg to=1g
if pass > -999
  if at10 > -999
    let rej = pass - at10
    echo "rej10_wide_db = $&rej"
  end
  if peak > -999
    let rej = pass - peak
    echo "rej60_wide_db = $&rej"
  end
end

* NARROW
alter Vmode dc=0
op
ac dec 50 1k 1g
let gain = db(v(outp) - v(outn))
let pass = -999
let at10 = -999
let peak = -999
meas ac pass find gain at=20k
meas ac at10 find gain at=5meg
meas ac peak max gain from=30meg to=1g
if pass > -999
  if at10 > -999
    let rej = pass - at10
    echo "rej10_narrow_db = $&rej"
  end
  if peak > -999
    let rej = pass - peak
    echo "rej60_narrow_db = $&rej"
  end
end
.endc
.end
