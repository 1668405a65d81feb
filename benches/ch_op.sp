* ch_op: worst saturation margin (Vds - Vdsat) of both sections' OTA and CMFB devices meant to be saturated, both modes, worst over the gain steps
* Both cores run here from their OTA and CMFB schematics, wired as in aw_channel,
* because device names do not survive extraction. The extraction adds capacitance
* only, so the operating point is the same.
.include $ROOT/spice/aw_ota.sp
.include $ROOT/spice/aw_cmfb.sp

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

* SECTION 1
Xbias1 vdd 0 ibias sel_w sel_wb vbp1 vbt1 vbn1 vcp1 vcn1 vb21 vbcm1 vocm1 vicm1 s1p s1n aw_bias
Xota1 vdd 0 vgp1 vgn1 s1p s1n vcmc1 sel_n sel_nb vbp1 vbt1 vbn1 vcp1 vcn1 vb21 aw_ota
Xcmfb1 vdd 0 s1p s1n vocm1 vbcm1 vcmc1 aw_cmfb
Xrcnet inp inn vgp1 vgn1 s1p s1n sel_n sel_nb sel_a sel_b vicm1 0 aw_rcnet
Xcmref vocm1 0 aw_cmref

* SECTION 2
Xbqnet s1p s1n vgp2 vgn2 outp outn sel_n sel_nb vicm2 0 aw_bqnet
Xbias2 vdd 0 ibias2 sel_w sel_wb vbp2 vbt2 vbn2 vcp2 vcn2 vb22 vbcm2 vocm2 vicm2 outp outn aw_bias
Xota2 vdd 0 vgp2 vgn2 outp outn vcmc2 sel_n sel_nb vbp2 vbt2 vbn2 vcp2 vcn2 vb22 aw_ota
Xcmfb2 vdd 0 outp outn vocm2 vbcm2 vcmc2 aw_cmfb

* LOAD
Rload outp outn 20k
Cload outp outn 1p

* The switches, keepers and diode-connected devices are left out of the lists.
* Section 1's figures carry s1 in their names, section 2's s2.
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
    foreach section 1 2

      * OTA NMOS
      foreach dev xmsa xmsb xmca xmcb xmna xmnb xmda xmdb
        let margin = 1000*(abs(@n.xota{$section}.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xota{$section}.{$dev}.nsg13_lv_nmos[vdss]))
        echo "s{$section}_{$dev}_{$step}_{$mode}_mv = $&margin"
        if margin < worst
          let worst = margin
        end
      end

      * WIDE PART OF THE SECOND STAGE
      * It carries no current in narrow mode, so it is judged in wide mode only.
      if $notnarrow <> 0
        foreach dev xmwa xmwb
          let margin = 1000*(abs(@n.xota{$section}.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xota{$section}.{$dev}.nsg13_lv_nmos[vdss]))
          echo "s{$section}_{$dev}_{$step}_{$mode}_mv = $&margin"
          if margin < worst
            let worst = margin
          end
        end
      end

      * OTA PMOS
      foreach dev xmtail xminp xminn xmpa xmpb xmta xmtb xmla xmlb
        let margin = 1000*(abs(@n.xota{$section}.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xota{$section}.{$dev}.nsg13_lv_pmos[vdss]))
        echo "s{$section}_{$dev}_{$step}_{$mode}_mv = $&margin"
        if margin < worst
          let worst = margin
        end
      end

      * CMFB PMOS
      foreach dev xmt xms xmr xmit xmis xmir
        let margin = 1000*(abs(@n.xcmfb{$section}.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xcmfb{$section}.{$dev}.nsg13_lv_pmos[vdss]))
        echo "s{$section}_{$dev}_{$step}_{$mode}_mv = $&margin"
        if margin < worst
          let worst = margin
        end
      end

      * CMFB NMOS
      foreach dev xmio xmiv
        let margin = 1000*(abs(@n.xcmfb{$section}.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xcmfb{$section}.{$dev}.nsg13_lv_nmos[vdss]))
        echo "s{$section}_{$dev}_{$step}_{$mode}_mv = $&margin"
        if margin < worst
          let worst = margin
        end
      end
    end

    echo "margin_{$step}_{$mode}_mv = $&worst"
    if worst < worststeps
      let worststeps = worst
    end

    * OPERATING POINT
    let s1cm = (v(s1p) + v(s1n))/2
    let s2cm = (v(outp) + v(outn))/2
    let vg2 = (v(vgp2) + v(vgn2))/2
    echo "s1_cm_{$step}_{$mode}_v = $&s1cm"
    echo "s2_cm_{$step}_{$mode}_v = $&s2cm"
    echo "s2_input_cm_{$step}_{$mode}_v = $&vg2"
  end
  echo "margin_{$mode}_mv = $&worststeps"
end
.endc
.end
