* model: OTA gain in the whole circuit, differential output over differential virtual ground
* The ratio is exactly the A of the model's closed-loop formula, which is KCL at
* the virtual ground, and the OTA carries its real load. Tian probes as in the
* loop bench give A times the feedback factor, which would have to be divided out.
.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Vmode modesrc 0 @MODE@

.save v(outp) v(outn) v(xdut.vgp) v(xdut.vgn)
.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 1k 100meg
let outd = v(outp) - v(outn)
let vgd = v(xdut.vgp) - v(xdut.vgn)
wrdata @FILE@ outd vgd
.endc
.end
