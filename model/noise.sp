* model: input-referred noise spectrum of the whole circuit, source resistors noiseless
.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* SOURCES
Vsupply supply 0 {vdd}
Vsig sig 0 dc 0 ac 1
Vcm cm 0 dc 0.3
Esrcp srcp cm sig 0 0.5
Esrcn srcn cm sig 0 -0.5
Vmode modesrc 0 @MODE@

* ngspice runs no .noise when a .save line limits the vectors, so this deck saves all.
.control
set wr_singlescale
set wr_vecnames
op
noise v(outp,outn) Vsig dec 30 1k 100meg
* noise leaves its integrated plot current, and the spectrum is the one before it.
setplot previous
wrdata @FILE@ inoise_spectrum onoise_spectrum
.endc
.end
