* response: gain from the Thevenin source, 1 kHz to 1 GHz, both modes
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Vmode modesrc 0 {vdd}

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames

* WIDE
op
ac dec 50 1k 1g
let gain_wide = v(outp) - v(outn)
wrdata response_wide.txt gain_wide
let gain_wide_db = db(gain_wide)
meas ac gw find gain_wide_db at=20k
echo "gain_wide_db = $&gw"

* NARROW
alter Vmode dc=0
op
ac dec 50 1k 1g
let gain_narrow = v(outp) - v(outn)
wrdata response_narrow.txt gain_narrow
let gain_narrow_db = db(gain_narrow)
meas ac gn find gain_narrow_db at=20k
echo "gain_narrow_db = $&gn"
.endc
.end
