* model: open-loop OTA block, aw_core with aw_bias and aw_modectl, inputs driven, outputs loaded by the network
.include @HEADER@
.include @NETLIST@

* SUPPLY, REFERENCE, MODE AND GAIN
* As in benches/fixture.sp.
Vsupply supply 0 {vdd}
Vdd supply vdd dc 0
Vref supply vrefsrc dc 0
Ibias vrefsrc ibias dc 10u
Rbias vrefsrc ibias 1meg
Vmode modesrc 0 @MODE@
Rmode modesrc mode 1k
Vgain1 gain1 0 @GAIN1@
Vgain0 gain0 0 @GAIN0@

* BLOCKS
* The CMFB sense pins sit on the OTA side of the output probes, so the sense
* string is part of the OTA's output impedance, as in autumn_wren.
Xmodectl vdd 0 mode gain1 gain0 sel_w sel_wb sel_n sel_nb sel_a sel_b aw_modectl
Xbias vdd 0 ibias sel_w sel_wb vbp vbt vbn vcp vcn vb2 vbcm vocm vicm otap otan aw_bias
Xcore vdd 0 corep coren otap otan otap otan vocm sel_n sel_nb vbp vbt vbn vcp vcn vb2 vbcm aw_core

* DC SERVO
* Each input sits at 0.3 V + R1t / (R1t + R2) of the opposite output's rise
* above 0.3 V, the filter's own operating point at this step. The 1 F
* capacitors put the servo pole near 0.2 uHz, so it is open at every AC frequency.
Eservop servop 0 value={0.3 + @BETA@*(v(outn) - 0.3)}
Eservon servon 0 value={0.3 + @BETA@*(v(outp) - 0.3)}
Rservop servop heldp 1meg
Rservon servon heldn 1meg
Cservop heldp 0 1
Cservon heldn 0 1

* INPUT DRIVE AND PROBES
Vsig sig 0 dc 0 ac 1
Esigp vgp heldp sig 0 0.5
Esign vgn heldn sig 0 -0.5
Vinp vgp corep dc 0
Vinn vgn coren dc 0
Voutp otap outp dc 0
Voutn otan outn dc 0

* NETWORK AND LOAD
* aw_rcnet with its virtual grounds on the driven inputs and its inputs on the
* noiseless 500 ohm source, so the outputs carry R2, C2 and the bank as in the filter.
Vcm cm 0 dc 0.3
Rsp cm inp 500 noisy=0
Rsn cm inn 500 noisy=0
Xrcnet inp inn vgp vgn outp outn sel_n sel_nb sel_a sel_b vicm 0 aw_rcnet
Rload outp outn 20k noisy=0
Cload outp outn 1p

* OUTPUT INJECTION
Iinjp 0 injp dc 0 ac 0
Iinjn 0 injn dc 0 ac 0
Vinjp injp outp dc 0
Vinjn injn outn dc 0

* ngspice runs no .noise when a .save line limits the vectors, so this deck saves all.
.control
set wr_singlescale
set wr_vecnames
op

* DRIVEN INPUTS
ac dec 20 1k 1g
wrdata @RUN@_drive.txt v(vgp) v(vgn) v(outp) v(outn) i(vinp) i(vinn) i(voutp) i(voutn)

* INJECTED OUTPUT CURRENT
alter @vsig[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 1k 1g
wrdata @RUN@_inject.txt v(outp) v(outn) i(vinp) i(vinn) i(voutp) i(voutn) i(vinjp) i(vinjn)

* INPUT NOISE
alter @vsig[acmag] = 1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
noise v(outp,outn) Vsig dec 20 1k 1g
* noise leaves its integrated plot current, and the spectrum is the one before it.
setplot previous
wrdata @RUN@_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
