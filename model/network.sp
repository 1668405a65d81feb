* model: aw_rcnet at one mode and gain step, node voltages for its elements
.include @HEADER@
.include @NETLIST@

* SUPPLY, MODE AND GAIN
Vdd vdd 0 {vdd}
Vmode modesrc 0 @MODE@
Rmode modesrc mode 1k
Vgain1 gain1 0 @GAIN1@
Vgain0 gain0 0 @GAIN0@
Xmodectl vdd 0 mode gain1 gain0 sel_w sel_wb sel_n sel_nb sel_a sel_b aw_modectl

* NETWORK AT THE FILTER'S OPERATING POINT
* The outputs are held at the CMFB's target, 0.458 vdd, and the sources at
* 0.3 V, so the virtual grounds and every segment sit at their DC in the filter.
Vsrcp srcp 0 dc 0.3 ac 0.5
Vsrcn srcn 0 dc 0.3 ac 0.5 180
Rsp srcp inp 500
Rsn srcn inn 500
Xrcnet inp inn vgp vgn outp outn sel_n sel_nb sel_a sel_b vicm 0 aw_rcnet
Vocm ocm 0 dc {0.458*vdd}
Voutp ocm outp dc 0 ac 0
Voutn ocm outn dc 0 ac 0

.save v(srcp) v(inp) v(xrcnet.sap) v(xrcnet.sbp) v(xrcnet.midp) v(vgp) v(outn) v(vgn) i(voutn)
.control
set wr_singlescale
set wr_vecnames
op
print v(inp) v(vgp) v(outn)

* SOURCE DRIVEN
ac dec 20 1k 1g
wrdata @RUN@_source.txt v(srcp) v(inp) v(xrcnet.sap) v(xrcnet.sbp) v(xrcnet.midp) v(vgp) v(vgn) v(outn) i(voutn)

* OUTPUTS DRIVEN
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac dec 20 1k 1g
wrdata @RUN@_output.txt v(srcp) v(inp) v(xrcnet.sap) v(xrcnet.sbp) v(xrcnet.midp) v(vgp) v(vgn) v(outn) i(voutn)
.endc
.end
