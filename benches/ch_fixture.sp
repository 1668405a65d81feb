* Shared fixture around the channel filter. Each bench adds the supply source
* on node supply, the Thevenin voltages srcp and srcn, and modesrc.
* The gain pins are driven from Vgain1 and Vgain0.
.include $ROOT/spice/aw_channel.sp

* SUPPLY AND REFERENCES
Vdd supply vdd dc 0
Vref supply vrefsrc dc 0
Ibias vrefsrc ibias dc 10u
Rbias vrefsrc ibias 1meg
Ibias2 vrefsrc ibias2 dc 10u
Rbias2 vrefsrc ibias2 1meg

* MIXER SOURCE, NOISELESS
Rsp srcp inp 500 noisy=0
Rsn srcn inn 500 noisy=0

* MODE DRIVER
Rmode modesrc mode 1k

* GAIN PINS
* Tied low (12 dB) unless a bench alters the sources.
Vgain1 gain1src 0 dc 0
Vgain0 gain0src 0 dc 0
Rgain1 gain1src gain1 1k
Rgain0 gain0src gain0 1k

* LOAD
Rload outp outn 20k
Cload outp outn 1p

Xdut vdd 0 inp inn outp outn ibias ibias2 mode gain1 gain0 aw_channel
