* op: worst saturation margin (Vds - Vdsat) of the OTA and CMFB devices meant to be saturated, both modes
.include $ROOT/benches/fixture.sp

* SOURCES
Vsupply supply 0 {vdd}
Vsrcp srcp 0 dc 0.3
Vsrcn srcn 0 dc 0.3
Vmode modesrc 0 {vdd}

* The switches, keepers and diode-connected devices are left out of the lists.
.control
foreach mode wide narrow
  strcmp notnarrow $mode narrow
  if $notnarrow = 0
    alter Vmode dc=0
  end
  op
  let worst = 1e6

  * OTA NMOS
  foreach dev xmsa xmsb xmca xmcb xmna xmnb xmda xmdb
    let margin = 1000*(abs(@n.xdut.xcore.xota.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.{$dev}.nsg13_lv_nmos[vdss]))
    echo "{$dev}_{$mode}_mv = $&margin"
    if margin < worst
      let worst = margin
    end
  end

  * WIDE PART OF THE SECOND STAGE
  * It carries no current in narrow mode, so it is judged in wide mode only.
  if $notnarrow <> 0
    foreach dev xmwa xmwb
      let margin = 1000*(abs(@n.xdut.xcore.xota.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.{$dev}.nsg13_lv_nmos[vdss]))
      echo "{$dev}_{$mode}_mv = $&margin"
      if margin < worst
        let worst = margin
      end
    end
  end

  * OTA PMOS
  foreach dev xmtail xminp xminn xmpa xmpb xmta xmtb xmla xmlb
    let margin = 1000*(abs(@n.xdut.xcore.xota.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.{$dev}.nsg13_lv_pmos[vdss]))
    echo "{$dev}_{$mode}_mv = $&margin"
    if margin < worst
      let worst = margin
    end
  end

  * CMFB PMOS
  foreach dev xmt xms xmr
    let margin = 1000*(abs(@n.xdut.xcore.xcmfb.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xcmfb.{$dev}.nsg13_lv_pmos[vdss]))
    echo "{$dev}_{$mode}_mv = $&margin"
    if margin < worst
      let worst = margin
    end
  end

  echo "margin_{$mode}_mv = $&worst"
end
.endc
.end
