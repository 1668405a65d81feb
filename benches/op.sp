* op: worst saturation margin (Vds - Vdsat) of the OTA and CMFB devices meant to be saturated, both modes, worst over the gain steps
* The OTA and CMFB run here from their schematics, wired as in aw_core and autumn_wren,
* because device names do not survive extraction. The extraction adds capacitance only,
* so the operating point is the same.
.include $ROOT/spice/aw_ota.sp
.include $ROOT/spice/aw_cmfb.sp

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
Xbias vdd 0 ibias sel_w sel_wb vbp vbt vbn vcp vcn vb2 vbcm vocm vicm outp outn aw_bias
Xota vdd 0 vgp vgn outp outn vcmc sel_n sel_nb vbp vbt vbn vcp vcn vb2 aw_ota
Xcmfb vdd 0 outp outn vocm vbcm vcmc aw_cmfb
Xrcnet inp inn vgp vgn outp outn sel_n sel_nb sel_a sel_b vicm 0 aw_rcnet

* LOAD
Rload outp outn 20k
Cload outp outn 1p

* The switches, keepers and diode-connected devices are left out of the lists.
.control
let high = @vsupply[dc]
foreach mode wide narrow
  strcmp notnarrow $mode narrow
  if $notnarrow = 0
    alter Vmode dc=0
  end
  let worststeps = 1e6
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
    let worst = 1e6

    * OTA NMOS
    foreach dev xmsa xmsb xmca xmcb xmna xmnb xmda xmdb
      let margin = 1000*(abs(@n.xota.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xota.{$dev}.nsg13_lv_nmos[vdss]))
      echo "{$dev}_{$step}_{$mode}_mv = $&margin"
      if margin < worst
        let worst = margin
      end
    end

    * WIDE PART OF THE SECOND STAGE
    * It carries no current in narrow mode, so it is judged in wide mode only.
    if $notnarrow <> 0
      foreach dev xmwa xmwb
        let margin = 1000*(abs(@n.xota.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xota.{$dev}.nsg13_lv_nmos[vdss]))
        echo "{$dev}_{$step}_{$mode}_mv = $&margin"
        if margin < worst
          let worst = margin
        end
      end
    end

    * OTA PMOS
    foreach dev xmtail xminp xminn xmpa xmpb xmta xmtb xmla xmlb
      let margin = 1000*(abs(@n.xota.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xota.{$dev}.nsg13_lv_pmos[vdss]))
      echo "{$dev}_{$step}_{$mode}_mv = $&margin"
      if margin < worst
        let worst = margin
      end
    end

    * CMFB PMOS
    foreach dev xmt xms xmr xmit xmis xmir
      let margin = 1000*(abs(@n.xcmfb.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xcmfb.{$dev}.nsg13_lv_pmos[vdss]))
      echo "{$dev}_{$step}_{$mode}_mv = $&margin"
      if margin < worst
        let worst = margin
      end
    end

    * CMFB NMOS
    foreach dev xmio xmiv
      let margin = 1000*(abs(@n.xcmfb.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xcmfb.{$dev}.nsg13_lv_nmos[vdss]))
      echo "{$dev}_{$step}_{$mode}_mv = $&margin"
      if margin < worst
        let worst = margin
      end
    end

    echo "margin_{$step}_{$mode}_mv = $&worst"
    if worst < worststeps
      let worststeps = worst
    end
    let stage1 = (v(xota.n1a) + v(xota.n1b))/2
    echo "stage1_cm_{$step}_{$mode}_v = $&stage1"
  end
  echo "margin_{$mode}_mv = $&worststeps"
end
.endc
.end
