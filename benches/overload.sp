* overload: recovery after a 0.4 V differential Thevenin step held for 5 us, both modes
.include $ROOT/benches/fixture.sp

* SOURCES
* 25 mV differential at rest, 0.4 V from 10 us to 15.01 us, 10 ns edges.
Vsupply supply 0 {vdd}
Vsrcp srcp 0 pwl(0 0.3125 10u 0.3125 10.01u 0.5 15u 0.5 15.01u 0.3125)
Vsrcn srcn 0 pwl(0 0.2875 10u 0.2875 10.01u 0.1 15u 0.1 15.01u 0.2875)
Vmode modesrc 0 {vdd}

.options method=gear
.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames

* WIDE
tran 5n 35u 0 5n
wrdata overload_wide.txt v(outp) v(outn)

* NARROW
alter Vmode dc=0
tran 5n 35u 0 5n
wrdata overload_narrow.txt v(outp) v(outn)
.endc
.end
