* function: whole circuit, 200 kHz tone at 0.6 Vppd output, wide mode
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 sin(0.3 0.0375 200k 0 0 0)
Vsrcn srcn 0 dc 0.3 sin(0.3 0.0375 200k 0 0 180)
Vmode modesrc 0 {vdd}

.options method=gear
.save v(outp) v(outn) v(srcp) v(srcn)
.control
tran 5n 30u 0 5n
let vout = v(outp) - v(outn)
let vin = v(srcp) - v(srcn)
meas tran outpp pp vout from=20u to=30u
meas tran inpp pp vin from=20u to=30u
if outpp > 0 and inpp > 0
  let gain = 20*log10(outpp/inpp)
  echo "gain_db = $&gain"
  echo "out_vppd = $&outpp"
end
.endc
.end
