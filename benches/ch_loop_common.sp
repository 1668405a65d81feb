* Loop bench circuit of the channel, shared by ch_loop_wide.sp and ch_loop_narrow.sp,
* which set the control variable mode before they include it. The blocks are wired here as in aw_channel, with a probe on each output of
* both cores. Everything that a core's output drives (its CMFB sense, the
* networks, the aid's sense, the load) hangs on the probe's far side. The blocks
* around the cores come from their schematics here. Where a configuration lists
* them as cells, it supplies its own copies.
.include $ROOT/spice/aw_bias.sp
.include $ROOT/spice/aw_rcnet.sp
.include $ROOT/spice/aw_bqnet.sp
.include $ROOT/spice/aw_cmref.sp
.include $ROOT/spice/aw_modectl.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND REFERENCES
Vsupply vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 1meg
Ibias2 vdd ibias2 dc 10u
Rbias2 vdd ibias2 1meg

* MIXER SOURCE
Vcm cm 0 dc 0.3
Rsp cm inp 500
Rsn cm inn 500

* MODE DRIVER
Vmode modesrc 0 {vdd}
Rmode modesrc mode 1k

* GAIN PINS
Vgain1 gain1src 0 dc 0
Vgain0 gain0src 0 dc 0
Rgain1 gain1src gain1 1k
Rgain0 gain0src gain0 1k

* MODE CONTROL
Xmodectl vdd 0 mode gain1 gain0 sel_w sel_wb sel_n sel_nb sel_a sel_b aw_modectl
XCW_SEL_W sel_w 0 cparasitic c=40f
XCW_SEL_WB sel_wb 0 cparasitic c=40f
XCW_SEL_N sel_n 0 cparasitic c=40f
XCW_SEL_NB sel_nb 0 cparasitic c=40f
XCW_SEL_A sel_a 0 cparasitic c=20f
XCW_SEL_B sel_b 0 cparasitic c=20f

* SECTION 1
Xbias1 vdd 0 ibias sel_w sel_wb vbp1 vbt1 vbn1 vcp1 vcn1 vb21 vbcm1 vocm1 vicm1 probe1_p probe1_n aw_bias
Xcore1 vdd 0 vgp1 vgn1 s1p s1n probe1_p probe1_n vocm1 sel_n sel_nb vbp1 vbt1 vbn1 vcp1 vcn1 vb21 vbcm1 aw_core
Xrcnet inp inn vgp1 vgn1 probe1_p probe1_n sel_n sel_nb sel_a sel_b vicm1 0 aw_rcnet
Xcmref vocm1 0 aw_cmref
XCW_S1P probe1_p 0 cparasitic c=30f
XCW_S1N probe1_n 0 cparasitic c=30f

* SECTION 2
Xbqnet probe1_p probe1_n vgp2 vgn2 probe2_p probe2_n sel_n sel_nb vicm2 0 aw_bqnet
Xbias2 vdd 0 ibias2 sel_w sel_wb vbp2 vbt2 vbn2 vcp2 vcn2 vb22 vbcm2 vocm2 vicm2 probe2_p probe2_n aw_bias
Xcore2 vdd 0 vgp2 vgn2 outp outn probe2_p probe2_n vocm2 sel_n sel_nb vbp2 vbt2 vbn2 vcp2 vcn2 vb22 vbcm2 aw_core

* PROBES
* Section 1's core drives s1p and s1n, section 2's drives outp and outn.
Vprobe1_p probe1_p s1p dc 0 ac 0
Iprobe1_p 0 probe1_p dc 0 ac 0
Vprobe1_n probe1_n s1n dc 0 ac 0
Iprobe1_n 0 probe1_n dc 0 ac 0
Vprobe2_p probe2_p outp dc 0 ac 0
Iprobe2_p 0 probe2_p dc 0 ac 0
Vprobe2_n probe2_n outn dc 0 ac 0
Iprobe2_n 0 probe2_n dc 0 ac 0

* LOAD
Rload probe2_p probe2_n 20k
Cload probe2_p probe2_n 1p

.save v(probe1_p) v(probe1_n) v(probe2_p) v(probe2_n) i(vprobe1_p) i(vprobe1_n) i(vprobe2_p) i(vprobe2_n) v(vdd) v(xcore1.xcmfb.etail) v(xcore2.xcmfb.etail)
.control
set wr_singlescale
set wr_vecnames

* Each loop is named KIND_sSECTION_STEP_MODE, with KIND dm or cm, and is
* read through the probe pair probeSECTION.
let high = @vsupply[dc]
strcmp isnarrow $mode narrow
if $isnarrow = 0
  alter Vmode dc=0
end
foreach step 12db 6db 0db
  alter @vgain1[dc] = 0
  alter @vgain0[dc] = 0
  strcmp other $step 6db
  if $other = 0
    alter @vgain0[dc] = high
  end
  strcmp other $step 0db
  if $other = 0
    alter @vgain1[dc] = high
  end

  op
  let tailvsd1 = v(vdd) - v(xcore1.xcmfb.etail)
  let tailvsd2 = v(vdd) - v(xcore2.xcmfb.etail)
  echo "s1_cmfb_tail_vsd_{$step}_{$mode}_v = $&tailvsd1"
  echo "s2_cmfb_tail_vsd_{$step}_{$mode}_v = $&tailvsd2"

  foreach section 1 2
    * The differential loop injects with opposite signs on the two sides.
    foreach kind dm cm
      strcmp isdm $kind dm
      if $isdm = 0
        set side = -1
      else
        set side = 1
      end
      set loop = {$kind}_s{$section}_{$step}_{$mode}

      * VOLTAGE INJECTION
      alter vprobe{$section}_p acmag=1
      alter vprobe{$section}_n acmag=$side
      ac dec 40 10 2g
      wrdata {$loop}_v.txt v(probe{$section}_p) v(probe{$section}_n) i(vprobe{$section}_p) i(vprobe{$section}_n)
      alter vprobe{$section}_p acmag=0
      alter vprobe{$section}_n acmag=0

      * CURRENT INJECTION
      alter iprobe{$section}_p acmag=1
      alter iprobe{$section}_n acmag=$side
      ac dec 40 10 2g
      wrdata {$loop}_i.txt v(probe{$section}_p) v(probe{$section}_n) i(vprobe{$section}_p) i(vprobe{$section}_n)
      alter iprobe{$section}_p acmag=0
      alter iprobe{$section}_n acmag=0
    end
  end
end
.endc
