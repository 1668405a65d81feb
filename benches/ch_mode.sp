* ch_mode: both mode-pin edges of the channel with a held DC input, 12 dB step
.include $ROOT/benches/ch_fixture.sp

* SOURCES
* 50 mV differential at the Thevenin source holds the output near 0.2 V
* differential, inverted by section 2.
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.325
Vsrcn srcn 0 dc 0.275
Vmode modesrc 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd})

* The file is written only when the transient reached its end.
.options method=gear
.save v(outp) v(outn) v(xdut.vocm2)
.control
tran 5n 60u 0 5n
let last = length(time) - 1
let reached = time[last]
if reached > 59.999e-6
  set wr_singlescale
  set wr_vecnames
  wrdata ch_mode.txt v(outp) v(outn) v(xdut.vocm2)
else
  echo "transient stopped at $&reached s"
end
.endc
.end
