* loop: differential and CM loop gain of the OTA in the filter, both modes, Tian probes
* The blocks are wired here as in autumn_wren, with a probe on each OTA
* output. Everything that the output drives (CMFB sense, feedback network,
* load) hangs on probe_p and probe_n. The blocks around the core come from their
* schematics here. Where a configuration lists them as cells, it supplies its own copies.
.include $ROOT/spice/aw_bias.sp
.include $ROOT/spice/aw_rcnet.sp
.include $ROOT/spice/aw_modectl.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 1meg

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

* BLOCKS
Xmodectl vdd 0 mode gain1 gain0 sel_w sel_wb sel_n sel_nb sel_a sel_b aw_modectl
Xbias vdd 0 ibias sel_w sel_wb vbp vbt vbn vcp vcn vb2 vbcm vocm vicm probe_p probe_n aw_bias
Xcore vdd 0 vgp vgn outp outn probe_p probe_n vocm sel_n sel_nb vbp vbt vbn vcp vcn vb2 vbcm aw_core
Xrcnet inp inn vgp vgn probe_p probe_n sel_n sel_nb sel_a sel_b vicm 0 aw_rcnet
XCW_SEL_W sel_w 0 cparasitic c=20f
XCW_SEL_WB sel_wb 0 cparasitic c=20f
XCW_SEL_N sel_n 0 cparasitic c=20f
XCW_SEL_NB sel_nb 0 cparasitic c=20f
XCW_SEL_A sel_a 0 cparasitic c=20f
XCW_SEL_B sel_b 0 cparasitic c=20f

* PROBES
Vprobe_p probe_p outp dc 0 ac 0
Iprobe_p 0 probe_p dc 0 ac 0
Vprobe_n probe_n outn dc 0 ac 0
Iprobe_n 0 probe_n dc 0 ac 0

* LOAD
Rload probe_p probe_n 20k
Cload probe_p probe_n 1p

.save v(probe_p) v(probe_n) i(vprobe_p) i(vprobe_n) v(vdd) v(xcore.xcmfb.etail)
.control
set wr_singlescale
set wr_vecnames

* Loops at 12 dB are named pm_MODE and cmfb_pm_12db_MODE, the others carry
* their step in the name.
let high = @vsupply[dc]
foreach mode wide narrow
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
    strcmp is12 $step 12db

    op
    let tailvsd = v(vdd) - v(xcore.xcmfb.etail)
    echo "cmfb_tail_vsd_{$step}_{$mode}_v = $&tailvsd"

    * The differential loop injects with opposite signs on the two sides.
    foreach kind dm cm
      strcmp isdm $kind dm
      if $isdm = 0
        if $is12 = 0
          set loop = pm_{$mode}
        else
          set loop = pm_{$step}_{$mode}
        end
        set side = -1
      else
        set loop = cmfb_pm_{$step}_{$mode}
        set side = 1
      end

      * VOLTAGE INJECTION
      alter vprobe_p acmag=1
      alter vprobe_n acmag=$side
      ac dec 40 10 2g
      wrdata {$loop}_v.txt v(probe_p) v(probe_n) i(vprobe_p) i(vprobe_n)
      alter vprobe_p acmag=0
      alter vprobe_n acmag=0

      * CURRENT INJECTION
      alter iprobe_p acmag=1
      alter iprobe_n acmag=$side
      ac dec 40 10 2g
      wrdata {$loop}_i.txt v(probe_p) v(probe_n) i(vprobe_p) i(vprobe_n)
      alter iprobe_p acmag=0
      alter iprobe_n acmag=0
    end
  end
end
.endc
.end
