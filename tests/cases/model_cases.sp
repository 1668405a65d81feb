Ideal filter cases for the model's network deck and closed loop
* The network and the OTA are in model_case_parts.sp.
.include model_case_parts.sp

* NETWORK DECK
Vsrcp srcp 0 dc 0 ac 0.5
Vsrcn srcn 0 dc 0 ac 0.5 180
Rsp srcp inp 500
Rsn srcn inn 500
Xrcnet inp inn vgp vgn outp outn network
Voutp 0 outp dc 0 ac 0
Voutn 0 outn dc 0 ac 0

* CLOSED LOOP
Vfsig fsig 0 dc 0 ac 0
Efsrcp fsrcp 0 fsig 0 0.5
Efsrcn fsrcn 0 fsig 0 -0.5
Rfsp fsrcp finp 500 noisy=0
Rfsn fsrcn finn 500 noisy=0
Xfnet finp finn fvgp fvgn foutp foutn network
Xfota fvgp fvgn foutp foutn ota
Rfload foutp foutn 20k
Cfload foutp foutn 1p

.control
set wr_singlescale
set wr_vecnames

* NETWORK RUNS
foreach run wide_12db wide_0db narrow_12db
  alter @r.xrcnet.rswbp[resistance] = 2
  alter @r.xrcnet.rswbn[resistance] = 2
  alter @r.xrcnet.rssp[resistance] = 1e12
  alter @r.xrcnet.rssn[resistance] = 1e12
  alter @r.xrcnet.rbankp[resistance] = 1e12
  alter @r.xrcnet.rbankn[resistance] = 1e12
  strcmp zero $run wide_0db
  if $zero = 0
    alter @r.xrcnet.rswbp[resistance] = 1e12
    alter @r.xrcnet.rswbn[resistance] = 1e12
  end
  strcmp narrow $run narrow_12db
  if $narrow = 0
    alter @r.xrcnet.rssp[resistance] = 50
    alter @r.xrcnet.rssn[resistance] = 50
    alter @r.xrcnet.rbankp[resistance] = 30
    alter @r.xrcnet.rbankn[resistance] = 30
  end
  alter @vsrcp[acmag] = 0.5
  alter @vsrcn[acmag] = 0.5
  alter @voutp[acmag] = 0
  alter @voutn[acmag] = 0
  ac dec 20 1k 1g
  wrdata model_network_{$run}_source.txt v(srcp) v(inp) v(xrcnet.sap) v(xrcnet.sbp) v(xrcnet.midp) v(vgp) v(vgn) v(outn) i(voutn)
  alter @vsrcp[acmag] = 0
  alter @vsrcn[acmag] = 0
  alter @voutp[acmag] = 0.5
  alter @voutn[acmag] = 0.5
  alter @voutn[acphase] = 180
  ac dec 20 1k 1g
  wrdata model_network_{$run}_output.txt v(srcp) v(inp) v(xrcnet.sap) v(xrcnet.sbp) v(xrcnet.midp) v(vgp) v(vgn) v(outn) i(voutn)
end

* CLOSED LOOP, WIDE 12 DB
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0
alter @vfsig[acmag] = 1
ac dec 20 1k 1g
let gain = v(foutp) - v(foutn)
wrdata model_response.txt gain
noise v(foutp,foutn) Vfsig dec 20 1k 1g
* noise leaves its integrated plot current, and the spectrum is the one before it.
setplot previous
wrdata model_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
