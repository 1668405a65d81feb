* startup: output CM against its reference 20 us after a 10 us supply ramp from 0 V
.include $ROOT/benches/fixture.sp
.param wide=1

* SOURCES
* The 10 uA reference is on from t = 0 while its node and, in wide mode, the mode
* pin follow the supply ramp.
Vsupply supply 0 pwl(0 0 10u {vdd})
Bmode modesrc 0 v={wide}*v(supply)
Vsrcp srcp 0 dc 0.3
Vsrcn srcn 0 dc 0.3

.options method=gear
.save v(outp) v(outn) v(xdut.vocm) v(vdd)
.control
* WIDE
tran 10n 30u
meas tran cmw find v(outp) at=30u
meas tran cmwn find v(outn) at=30u
meas tran refw find v(xdut.vocm) at=30u
let offw = 1000*((cmw + cmwn)/2 - refw)
let errw = abs(offw)
echo "cm_offset_wide_mv = $&offw"
echo "cm_error_wide_mv = $&errw"

* NARROW
alterparam wide=0
reset
tran 10n 30u
meas tran cmn find v(outp) at=30u
meas tran cmnn find v(outn) at=30u
meas tran refn find v(xdut.vocm) at=30u
let offn = 1000*((cmn + cmnn)/2 - refn)
let errn = abs(offn)
echo "cm_offset_narrow_mv = $&offn"
echo "cm_error_narrow_mv = $&errn"
.endc
.end
