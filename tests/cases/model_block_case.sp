Ideal open-loop block case for the model's OTA readers, wide 12 dB
* Nodes and sources named as in model/ota_block.sp.
.include model_case_parts.sp

* INPUT DRIVE AND PROBES
Vsig sig 0 dc 0 ac 1
Esigp vgp 0 sig 0 0.5
Esign vgn 0 sig 0 -0.5
Vinp vgp corep dc 0
Vinn vgn coren dc 0
Xota corep coren otap otan ota
Voutp otap outp dc 0
Voutn otan outn dc 0

* NETWORK AND LOAD
Rsp 0 inp 500 noisy=0
Rsn 0 inn 500 noisy=0
Xrcnet inp inn vgp vgn outp outn network
Rload outp outn 20k noisy=0
Cload outp outn 1p
Iinjp 0 injp dc 0 ac 0
Iinjn 0 injn dc 0 ac 0
Vinjp injp outp dc 0
Vinjn injn outn dc 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
wrdata model_ota_drive.txt v(vgp) v(vgn) v(outp) v(outn) i(vinp) i(vinn) i(voutp) i(voutn)
alter @vsig[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 1k 1g
wrdata model_ota_inject.txt v(outp) v(outn) i(vinp) i(vinn) i(voutp) i(voutn) i(vinjp) i(vinjn)
alter @vsig[acmag] = 1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
noise v(outp,outn) Vsig dec 20 1k 1g
* noise leaves its integrated plot current, and the spectrum is the one before it.
setplot previous
wrdata model_ota_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
