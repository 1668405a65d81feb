* Shared fixture around the whole circuit. Each bench adds the supply source
* on node supply, the Thevenin voltages srcp and srcn, and modesrc.
.include $ROOT/spice/autumn_wren.sp

* SUPPLY AND REFERENCE
Vdd supply vdd dc 0
Vref supply vrefsrc dc 0
Ibias vrefsrc ibias dc 10u
Rbias vrefsrc ibias 1meg

* MIXER SOURCE, NOISELESS
Rsp srcp inp 500 noisy=0
Rsn srcn inn 500 noisy=0

* MODE DRIVER
Rmode modesrc mode 1k

* LOAD
Rload outp outn 20k
Cload outp outn 1p

Xdut vdd 0 inp inn outp outn ibias mode autumn_wren
