* noise: input-referred differential noise, source resistors noiseless
.include $ROOT/benches/fixture.sp
.csparam high={vdd}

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
let nwnv = noise1.inoise_spectrum*1e9
echo "wide_nv = $&nwnv"

* NARROW
alter Vmode dc=0
op
noise v(outp,outn) Vsig lin 1 200k 200k
let nnnv = noise2.inoise_spectrum*1e9
echo "narrow_nv = $&nnnv"

* LOWER GAIN STEPS
* Printed for the datasheet. The noise rows hold at 12 dB.
alter @vmode[dc] = high
alter @vgain0[dc] = high
op
noise v(outp,outn) Vsig lin 1 2meg 2meg
let n = noise3.inoise_spectrum*1e9
echo "wide_6db_nv = $&n"
alter @vgain0[dc] = 0
alter @vgain1[dc] = high
op
noise v(outp,outn) Vsig lin 1 2meg 2meg
let n = noise4.inoise_spectrum*1e9
echo "wide_0db_nv = $&n"
alter Vmode dc=0
alter @vgain1[dc] = 0
alter @vgain0[dc] = high
op
noise v(outp,outn) Vsig lin 1 200k 200k
let n = noise5.inoise_spectrum*1e9
echo "narrow_6db_nv = $&n"
alter @vgain0[dc] = 0
alter @vgain1[dc] = high
op
noise v(outp,outn) Vsig lin 1 200k 200k
let n = noise6.inoise_spectrum*1e9
echo "narrow_0db_nv = $&n"
.endc
.end
