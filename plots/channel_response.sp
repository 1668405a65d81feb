* channel_response: gain of the channel filter from the Thevenin source, 1 kHz to 1 GHz, both modes, at the 12, 6 and 0 dB steps
.include $ROOT/benches/ch_fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Vmode modesrc 0 {vdd}

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]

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

* LOWER GAIN STEPS
* Codes 01 (6 dB) and 10 (0 dB), narrow mode first while its pin is low.
alter @vgain0[dc] = high
op
ac dec 50 1k 1g
let gain_6db_narrow = v(outp) - v(outn)
wrdata response_6db_narrow.txt gain_6db_narrow
let gain_6db_narrow_db = db(gain_6db_narrow)
meas ac g6n find gain_6db_narrow_db at=20k
echo "gain_6db_narrow_db = $&g6n"

alter @vgain0[dc] = 0
alter @vgain1[dc] = high
op
ac dec 50 1k 1g
let gain_0db_narrow = v(outp) - v(outn)
wrdata response_0db_narrow.txt gain_0db_narrow
let gain_0db_narrow_db = db(gain_0db_narrow)
meas ac g0n find gain_0db_narrow_db at=20k
echo "gain_0db_narrow_db = $&g0n"

alter @vmode[dc] = high
op
ac dec 50 1k 1g
let gain_0db_wide = v(outp) - v(outn)
wrdata response_0db_wide.txt gain_0db_wide
let gain_0db_wide_db = db(gain_0db_wide)
meas ac g0w find gain_0db_wide_db at=20k
echo "gain_0db_wide_db = $&g0w"

alter @vgain1[dc] = 0
alter @vgain0[dc] = high
op
ac dec 50 1k 1g
let gain_6db_wide = v(outp) - v(outn)
wrdata response_6db_wide.txt gain_6db_wide
let gain_6db_wide_db = db(gain_6db_wide)
meas ac g6w find gain_6db_wide_db at=20k
echo "gain_6db_wide_db = $&g6w"
.endc
.end
