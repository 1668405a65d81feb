* model: input noise of the OTA in the filter, network and source ideal and noiseless
.include @HEADER@
.include @NETLIST@

* SUPPLY AND REFERENCE
* As in benches/fixture.sp.
Vsupply supply 0 {vdd}
Vdd supply vdd dc 0
Vref supply vrefsrc dc 0
Ibias vrefsrc ibias dc 10u
Rbias vrefsrc ibias 1meg
Vmode modesrc 0 @MODE@
Rmode modesrc mode 1k

* BLOCKS
Xmodectl vdd 0 mode 0 0 sel_w sel_wb sel_n sel_nb sel_a sel_b aw_modectl
Xbias vdd 0 ibias sel_w sel_wb vbp vbt vbn vcp vcn vb2 vbcm vocm vicm aw_bias
Xcore vdd 0 vgp vgn outp outn outp outn vocm sel_n sel_nb vbp vbt vbn vcp vcn vb2 vbcm aw_core

* NETWORK OF THE MEASURED VALUES
Vcm cm 0 dc 0.3
Rsp cm inp 500 noisy=0
Rsn cm inn 500 noisy=0
R1p inp gp @R1@ noisy=0
R1n inn gn @R1@ noisy=0
R2p gp outn @R2@ noisy=0
R2n gn outp @R2@ noisy=0
C2p gp outn @C@
C2n gn outp @C@

* INPUT CM SENSE FOR THE CMFB TAIL LINE
Rmp gp vicm 2.1meg noisy=0
Rmn gn vicm 2.1meg noisy=0

* NOISE INPUT IN SERIES WITH THE OTA INPUTS
Vsig sig 0 dc 0 ac 1
Esigp vgp gp sig 0 0.5
Esign vgn gn sig 0 -0.5

* LOAD
Rload outp outn 20k
Cload outp outn 1p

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
