* model: transistor gain from the Thevenin source at one mode and gain step, whole circuit
.include @HEADER@
.include @NETLIST@
.include @FIXTURE@
.csparam high={vdd}

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Vmode modesrc 0 @MODE@

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
alter @vgain1[dc] = @GAIN1@
alter @vgain0[dc] = @GAIN0@
op
ac dec 20 1k 100meg
let gain = v(outp) - v(outn)
wrdata @RUN@.txt gain
.endc
.end
