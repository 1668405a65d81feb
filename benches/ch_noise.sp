* ch_noise: input-referred differential noise of the channel, 12 dB step, source resistors noiseless
.include $ROOT/benches/ch_fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsig sig 0 dc 0 ac 1
Vcm cm 0 dc 0.3
Esrcp srcp cm sig 0 0.5
Esrcn srcn cm sig 0 -0.5
Vmode modesrc 0 {vdd}

* ngspice runs no .noise when a .save line limits the vectors, so this bench saves all.
* ngspice cannot meas a noise plot, so each mode is one frequency point.
.control
* WIDE
op
noise v(outp,outn) Vsig lin 1 2meg 2meg
let widenv = noise1.inoise_spectrum*1e9
echo "wide_nv = $&widenv"

* NARROW
alter Vmode dc=0
op
noise v(outp,outn) Vsig lin 1 200k 200k
let narrownv = noise2.inoise_spectrum*1e9
echo "narrow_nv = $&narrownv"
.endc
.end
