* channel_noise: input-referred differential noise of the channel filter, 1 kHz to 100 MHz, both modes
.include $ROOT/benches/ch_fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsig sig 0 dc 0 ac 1
Vcm cm 0 dc 0.3
Esrcp srcp cm sig 0 0.5
Esrcn srcn cm sig 0 -0.5
Vmode modesrc 0 {vdd}

* ngspice runs no .noise when a .save line limits the vectors, so this deck saves all.
* A swept noise run ends on its integrated-noise plot, and its spectrum is the plot
* before it. The single-point runs repeat the noise bench's figures as a check on the curves.
.control
set wr_singlescale
set wr_vecnames

* WIDE
op
noise v(outp,outn) Vsig dec 20 1k 100meg
setplot previous
wrdata noise_wide.txt inoise_spectrum
noise v(outp,outn) Vsig lin 1 2meg 2meg
let nwnv = inoise_spectrum*1e9
echo "wide_nv = $&nwnv"

* NARROW
alter Vmode dc=0
op
noise v(outp,outn) Vsig dec 20 1k 100meg
setplot previous
wrdata noise_narrow.txt inoise_spectrum
noise v(outp,outn) Vsig lin 1 200k 200k
let nnnv = inoise_spectrum*1e9
echo "narrow_nv = $&nnnv"
.endc
.end
