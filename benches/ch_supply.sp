* ch_supply: idle supply current of the channel in each mode, both reference currents included, from a transient
.include $ROOT/benches/ch_fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3
Vsrcn srcn 0 dc 0.3
Vmode modesrc 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)

* Vref carries both 10 uA references and their 1 Mohm shunts, so the figure
* is the whole draw from the supply.
.options method=gear
.save i(Vdd) i(Vref)
.control
tran 10n 40u
let last = length(time) - 1
let reached = time[last]
if reached > 39.999e-6
  let total = i(Vdd) + i(Vref)
  let wide = -1
  let narrow = -1
  meas tran wide avg total from=15u to=20u
  meas tran narrow avg total from=35u to=40u
  if wide > 0
    let milliamps = wide*1000
    echo "idd_wide_ma = $&milliamps"
  end
  if narrow > 0
    let milliamps = narrow*1000
    echo "idd_narrow_ma = $&milliamps"
  end
else
  echo "transient stopped at $&reached s"
end
.endc
.end
