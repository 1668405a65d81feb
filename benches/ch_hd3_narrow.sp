* ch_hd3_narrow: third harmonic at 100 kHz and 0.6 Vppd at the channel output, narrow mode, 12 dB step
.include $ROOT/benches/ch_fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5 sin(0.3 0.0375 100k 0 0 0)
Vsrcn srcn 0 dc 0.3 ac 0.5 180 sin(0.3 0.0375 100k 0 0 180)
Vmode modesrc 0 0

.options method=gear
.save v(outp) v(outn)
.control
* AMPLITUDE
* The tone's amplitude comes from the chain's gain at 100 kHz, which both
* sections' poles lower, so that the output fundamental is 0.3 V peak
* differential at every corner.
op
ac lin 1 100k 100k
let gain = mag(v(outp) - v(outn))
let amplitude = real(0.15/gain)
echo "source_amplitude_v = $&amplitude"
alter @vsrcp[sin] = [ 0.3 $&amplitude 1e5 0 0 0 ]
alter @vsrcn[sin] = [ 0.3 $&amplitude 1e5 0 0 180 ]

* TONE
* The post script reads the last 10 periods. The file is written only when
* the transient reached its end, so a run that stopped early fails there.
tran 10n 130u 0 10n
let last = length(time) - 1
let reached = time[last]
if reached > 129.99e-6
  set wr_singlescale
  set wr_vecnames
  wrdata ch_hd3_narrow.txt v(outp) v(outn)
else
  echo "transient stopped at $&reached s"
end
.endc
.end
