# HELPERS

proc cm_paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Via1 to via4 are drawn 0.4 um square, one cut with its own landing pads
# that meet the metal minimum area. Via5 (TopVia1) needs 0.42 um of
# TopMetal1 around its cut.
proc cm_via {layer x y} {
    set half [expr {$layer eq "via5" ? 0.63 : 0.2}]
    cm_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cm_stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        cm_via via$level $x $y
    }
}

proc cm_hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    cm_paint $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc cm_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    cm_paint $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Tap strip on the contact box, with 0.07 um of diffusion around the cuts
proc cm_tap {kind x1 y1 x2 y2} {
    lassign [aw_tap_layers $kind] diffusion contact
    cm_paint $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    cm_paint $contact $x1 $y1 $x2 $y2
    cm_paint metal1 $x1 $y1 $x2 $y2
}

# Ring of 0.3 um tap strips centred on the rectangle x1 y1 x2 y2
proc cm_ring {kind x1 y1 x2 y2} {
    cm_tap $kind [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    cm_tap $kind [expr {$x1 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    cm_tap $kind [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y2 + 0.15}]
    cm_tap $kind [expr {$x2 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

proc cm_place {cell x y name} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc cm_label {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}

proc draw_cmfb {} {
    set cell aw_core_cmfb

    # DEVICES
    box 0 0 0 0
    set resistor [magic::gencell_makecell sg13g2::rppd w 1 l 30.7 bar 0 guard 0 vias 0]
    set pair [magic::gencell_makecell sg13g2::sg13_lv_pmos w 8 l 0.4 nf 2 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0]
    set tail [magic::gencell_makecell sg13g2::sg13_lv_pmos w 12.3 l 0.4 nf 4 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 topc 0 botc 1]
    set diode [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5.63 l 1.5 nf 1 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0]
    set mim [magic::gencell_makecell sg13g2::cap_cmim w 14.1 l 14.1]
    set slow_pair [s1_device sg13_lv_pmos 4 5 1 0 odd]
    set slow_tail [s1_device sg13_lv_pmos 2 0.8 1 0 odd]
    set mirror_cell [s1_device sg13_lv_nmos 2 20 1 0 odd]
    set integrator [s1_device sg13_lv_nmos 8.5 20 1 1 odd]
    load $cell
    box 0 0 0 0

    # FLOORPLAN
    # The cell is placed turned by 90 degrees beside the second stage, so x
    # here runs down the core and the strings' axis (x = 29) meets the second
    # stage's axis. The bypass capacitors sit at both ends of the strings.
    set axis 29.0
    set west -17.0
    set east [expr {2 * $axis - $west}]
    set row 42.5                        ;# base of the transistor row
    set height [expr {$row + 19.1}]
    set pad_offset 13.55                ;# second-stage outputs from its axis
    set sense_plate top                 ;# bypass capacitor plate on the sense node, as the schematic orders it

    # POWER STRAPS
    foreach layer {metal1 metal2} {
        cm_paint $layer $west 0 $east 2.5
        cm_paint $layer $west [expr {$height - 2.5}] $east $height
    }
    cm_paint via1 [expr {$west + 0.5}] 1.8 [expr {$east - 0.5}] 2.2
    cm_paint via1 [expr {$west + 0.5}] [expr {$height - 1.45}] [expr {$east - 0.5}] [expr {$height - 1.05}]
    cm_tap p [expr {$west + 0.5}] 0.9 [expr {$east - 0.5}] 1.6

    # SENSE AND REFERENCE STRINGS
    # Sense segments (S) and reference segments (R) alternate on a 2 um
    # pitch. Five 30.7 um segments make each 40 kohm arm and three the
    # 24 kohm tap, within 0.03% of the bent schematic devices at tt.
    set column0 5.0
    set bottom 7.2
    set length 30.7
    set top_end [expr {$bottom + $length + 0.28}]
    set bottom_end [expr {$bottom - 0.28}]
    set centre [expr {$bottom + $length / 2.0}]
    set names {Rsp Rsp Rsp Rsp Rsp Rst Rst Rst Rsn Rsn Rsn Rsn Rsn}
    for {set i 1} {$i <= 13} {incr i} {
        set xs($i) [expr {$column0 + 4.0 * ($i - 1)}]
        set xr($i) [expr {$xs($i) + 2.0}]
        set role [lindex $names [expr {$i - 1}]]
        cm_place $resistor $xs($i) $centre X${role}_$i
        cm_place $resistor $xr($i) $centre X[string map {Rs Rr} $role]_$i
        # Bare contact rows at the ends fail M1.d, so each end gets a pad
        foreach x [list $xs($i) $xr($i)] {
            foreach y [list $top_end $bottom_end] {
                cm_paint metal1 [expr {$x - 0.48}] [expr {$y - 0.15}] [expr {$x + 0.48}] [expr {$y + 0.15}]
            }
        }
        cm_via via1 $xr($i) $top_end
        cm_via via1 $xr($i) $bottom_end
    }

    # Series links: reference on Metal2 at the ends, sense on Metal1 tracks beyond
    set sense_top [expr {$top_end + 0.92}]
    set sense_bottom [expr {$bottom_end - 0.92}]
    foreach {a b} {1 2 3 4 7 8 10 11 12 13} {
        cm_hwire metal2 $xr($a) $xr($b) $top_end 0.3
        cm_vwire metal1 $xs($a) $top_end [expr {$sense_top + 0.15}] 0.3
        cm_vwire metal1 $xs($b) $top_end [expr {$sense_top + 0.15}] 0.3
        cm_hwire metal1 $xs($a) $xs($b) $sense_top 0.3
    }
    foreach {a b} {2 3 4 5 6 7 9 10 11 12} {
        cm_hwire metal2 $xr($a) $xr($b) $bottom_end 0.3
        cm_vwire metal1 $xs($a) $bottom_end [expr {$sense_bottom - 0.15}] 0.3
        cm_vwire metal1 $xs($b) $bottom_end [expr {$sense_bottom - 0.15}] 0.3
        cm_hwire metal1 $xs($a) $xs($b) $sense_bottom 0.3
    }

    # String nodes
    set sense_y [expr {$top_end + 1.72}]
    set refd_y [expr {$top_end + 2.52}]
    foreach i {5 6 9} {
        cm_vwire metal1 $xs($i) $top_end [expr {$sense_y + 0.15}] 0.3
        cm_vwire metal2 $xr($i) $top_end [expr {$refd_y + 0.2}] 0.3
    }
    cm_hwire metal1 $xs(5) $xs(9) $sense_y 0.3
    cm_hwire metal2 $xr(5) $xr(9) $refd_y 0.4
    cm_label sense metal1 $xs(6) $sense_y
    cm_label refd metal2 $xr(6) $refd_y
    set sense_x $xs(7)
    set refd_x $xr(7)
    cm_stack 1 4 $sense_x $sense_y
    cm_via via2 $refd_x $refd_y

    set out_y 3.6
    set vocm_y 5.2
    cm_vwire metal1 $xs(1) $bottom_end [expr {$out_y - 0.2}] 0.3
    cm_stack 1 3 $xs(1) $out_y
    cm_vwire metal1 $xs(13) $bottom_end [expr {$out_y - 0.2}] 0.3
    cm_stack 1 3 $xs(13) $out_y
    cm_vwire metal2 $xr(1) $bottom_end [expr {$vocm_y - 0.2}] 0.3
    cm_vwire metal2 $xr(13) $bottom_end [expr {$vocm_y - 0.2}] 0.3
    cm_hwire metal2 [expr {$west + 0.2}] $xr(13) $vocm_y 0.4
    cm_vwire metal1 $xs(8) $bottom_end 2.5 0.3
    cm_vwire metal1 $xr(8) $bottom_end 2.5 0.3

    # Substrate ties 2 um beside the strings
    set tap_left [expr {$column0 - 2.7}]
    set tap_right [expr {$xr(13) + 2.7}]
    cm_tap p [expr {$tap_left - 0.15}] 2.5 [expr {$tap_left + 0.15}] [expr {$top_end + 0.3}]
    cm_tap p [expr {$tap_right - 0.15}] 2.5 [expr {$tap_right + 0.15}] [expr {$row + 0.5}]

    # BYPASS CAPACITORS
    # Mirrored about the axis, each beside its own end of the strings and level
    # with the sense node, so that the sense plates reach it by the shortest
    # track. The output tracks run from the pads past the string ends and up
    # to a tab on the other plates.
    set mim_half 7.65                   ;# bottom plate, half width
    set mim_y [expr {$sense_y - $mim_half + 0.5}]
    set tab_y [expr {$mim_y - 5.0}]
    set plate_metal [dict create bottom metal5 top metal6]
    set sense_metal [dict get $plate_metal $sense_plate]
    set out_metal [dict get $plate_metal [expr {$sense_plate eq "bottom" ? "top" : "bottom"}]]
    set sense_width [expr {$sense_metal eq "metal6" ? 2.0 : 1.0}]
    foreach side {p n} mirror {1 -1} {
        set mim_x [expr {$axis - $mirror * ($axis - $west - $mim_half - 0.7)}]
        set inner [expr {$mim_x + $mirror * ($mim_half - 3.0)}]
        set tab_x [expr {$mim_x + $mirror * ($mim_half + 1.5)}]
        set pad_x [expr {$axis - $mirror * $pad_offset}]
        cm_place $mim $mim_x $mim_y XCs$side

        # Output: pad, string end, then up to a tab on the output plate
        cm_vwire metal3 $pad_x 0 $out_y 0.4
        cm_hwire metal3 $pad_x $tab_x $out_y 0.4
        cm_vwire metal3 $tab_x $out_y $tab_y 0.4
        set tab_end [expr {$tab_x + 1.1 * $mirror}]
        cm_paint $out_metal [expr {min($inner, $tab_end)}] [expr {$tab_y - 1.5}] \
            [expr {max($inner, $tab_end)}] [expr {$tab_y + 1.5}]
        cm_stack 3 5 $tab_x $tab_y
        if {$out_metal eq "metal6"} {
            cm_via via5 $tab_x $tab_y
        }

        # Sense: straight along to the axis
        cm_hwire $sense_metal $mim_x $axis $sense_y $sense_width
    }
    cm_via via4 $sense_x $sense_y
    if {$sense_metal eq "metal6"} {
        cm_via via5 $sense_x $sense_y
    }

    # ERROR PAIR
    # Dummy, A, B, B, A, dummy with A on the sense side (XMs) and B on the
    # reference side (XMr). With gate contacts on one side only, the generator
    # moves the channel 0.095 um away from them, so strip ends are offset.
    set pair_x0 35.5
    set pair_pitch 2.9
    set pair_y [expr {$row + 7.7}]
    set eref_y [expr {$row + 1.3}]
    set vcmc_y [expr {$row + 2.1}]
    set etail_y [expr {$row + 2.9}]
    set gate_s_y [expr {$row + 12.7}]
    set gate_r_y [expr {$row + 13.5}]
    set roles {D A B B A D}
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$pair_x0 + $pair_pitch * $i}]
        set role [lindex $roles $i]
        set px($i) $x
        cm_place $pair $x $pair_y [dict get {D XMdummy A XMs B XMr} $role]_$i
        set strip_bottom [expr {$pair_y - 4.025}]
        if {$role eq "D"} {
            cm_paint metal1 [expr {$x - 0.91}] [expr {$pair_y + 3.8}] [expr {$x + 0.91}] [expr {$pair_y + 4.205}]
            foreach dx {-0.78 0 0.78} {
                cm_vwire metal1 [expr {$x + $dx}] $strip_bottom [expr {$etail_y - 0.2}] 0.26
                cm_via via1 [expr {$x + $dx}] $etail_y
            }
            continue
        }
        set drain_y [expr {$role eq "A" ? $vcmc_y : $eref_y}]
        set gate_y [expr {$role eq "A" ? $gate_s_y : $gate_r_y}]
        cm_vwire metal1 $x $strip_bottom [expr {$etail_y - 0.2}] 0.26
        cm_via via1 $x $etail_y
        foreach dx {-0.78 0.78} {
            cm_vwire metal1 [expr {$x + $dx}] $strip_bottom [expr {$drain_y - 0.2}] 0.26
            cm_via via1 [expr {$x + $dx}] $drain_y
        }
        cm_vwire metal1 $x [expr {$pair_y + 4.045}] $gate_y 0.3
        cm_via via1 $x $gate_y
    }
    set ring_left [expr {$pair_x0 - 2.3}]
    set ring_right [expr {$px(5) + 2.3}]
    set ring_bottom [expr {$row + 0.5}]
    set ring_top [expr {$row + 14.35}]
    cm_ring n $ring_left $ring_bottom $ring_right $ring_top
    cm_paint nwell [expr {$ring_left - 0.62}] [expr {$ring_bottom - 0.62}] [expr {$ring_right + 0.62}] [expr {$ring_top + 0.62}]
    cm_via via1 $ring_left $etail_y

    set gate_west [expr {$sense_x - 0.4}]
    cm_hwire metal2 $gate_west $px(4) $gate_s_y 0.4
    cm_hwire metal2 $gate_west $px(3) $gate_r_y 0.4
    cm_hwire metal2 $ring_left $px(5) $etail_y 0.4
    cm_hwire metal2 [expr {$px(1) - 0.78}] [expr {$px(4) + 0.78}] $vcmc_y 0.4
    cm_hwire metal2 [expr {$px(2) - 0.78}] [expr {$px(3) + 0.78}] $eref_y 0.4
    cm_vwire metal3 $sense_x $sense_y [expr {$gate_r_y + 0.2}] 0.3
    cm_vwire metal3 $refd_x $refd_y [expr {$gate_r_y + 0.2}] 0.3

    # Pair inputs, one jumper each
    cm_via via2 $sense_x $gate_s_y
    cm_via via2 $refd_x $gate_r_y

    # TAIL
    set tail_x 21.0
    set tail_y [expr {$row + 7.4}]
    set tail_half 6.15                  ;# half the finger width
    cm_place $tail $tail_x $tail_y XMt
    foreach dx {-0.78 0.78} {
        cm_vwire metal1 [expr {$tail_x + $dx}] [expr {$tail_y + $tail_half + 0.025}] $ring_top 0.26
    }
    foreach dx {-1.56 0 1.56} {
        cm_via via1 [expr {$tail_x + $dx}] $etail_y
    }
    cm_hwire metal2 [expr {$tail_x - 1.56}] $ring_left $etail_y 0.4
    cm_label etail metal2 [expr {$tail_x + 5.0}] $etail_y
    set gate_x [expr {$tail_x - 2.5}]
    cm_paint metal1 $gate_x [expr {$tail_y - $tail_half - 0.205}] [expr {$tail_x - 1.56}] [expr {$tail_y - $tail_half - 0.045}]
    cm_via via1 $gate_x [expr {$tail_y - $tail_half - 0.125}]
    cm_hwire metal2 [expr {$west + 0.2}] $gate_x [expr {$tail_y - $tail_half - 0.125}] 0.4
    cm_ring n [expr {$tail_x - 3.4}] $ring_bottom [expr {$tail_x + 3.4}] $ring_top
    cm_paint nwell [expr {$tail_x - 4.02}] [expr {$ring_bottom - 0.62}] [expr {$tail_x + 4.02}] [expr {$ring_top + 0.62}]
    cm_paint metal1 [expr {$tail_x - 0.5}] $ring_top [expr {$tail_x + 0.5}] [expr {$height - 1.0}]

    # DIODE LOADS
    set diode_y [expr {$row + 7.0}]
    set ds_x 56.2
    set dr_x 59.6
    cm_place $diode $ds_x $diode_y XMds
    cm_place $diode $dr_x $diode_y XMdr
    foreach x [list $ds_x $dr_x] drain_y [list $vcmc_y $eref_y] {
        cm_paint metal1 [expr {$x - 1.07}] [expr {$diode_y + 2.6}] [expr {$x - 0.81}] [expr {$diode_y + 3.02}]
        cm_vwire metal1 [expr {$x - 0.94}] [expr {$diode_y - 2.84}] [expr {$drain_y - 0.2}] 0.26
        cm_via via1 [expr {$x - 0.94}] $drain_y
        cm_vwire metal1 [expr {$x + 0.94}] [expr {$diode_y - 2.84}] $ring_bottom 0.26
    }
    cm_hwire metal2 [expr {$px(4) + 0.78}] [expr {$ds_x - 0.94}] $vcmc_y 0.4
    cm_hwire metal2 [expr {$px(3) + 0.78}] [expr {$dr_x - 0.94}] $eref_y 0.4
    cm_label eref metal2 [expr {$ring_right + 0.6}] $eref_y
    cm_ring p [expr {$ds_x - 2.2}] $ring_bottom [expr {$dr_x + 2.2}] [expr {$row + 11.5}]

    # INTEGRATING PATH
    # A band beyond the supply strap, closed by a ground strap of its own:
    # the slow pair and its tail source in wells next to the supply strap,
    # the NMOS mirror and the integrating device next to the ground strap,
    # and the gate resistors at the east end, fed from the sense and
    # reference nodes by tracks under the band.
    draw_integrator $height $west $east $sense_x $refd_x $slow_pair $slow_tail $mirror_cell $integrator \
        [expr {$tail_y - $tail_half - 0.125}] [expr {$ds_x - 1.5}] [expr {$height - 3.4}] $resistor

    # PORTS
    set vcmc_x [expr {$ds_x - 1.5}]
    cm_via via2 $vcmc_x $vcmc_y
    cm_vwire metal3 $vcmc_x $vcmc_y [expr {$height - 3.4}] 0.4
    box 0 0 0 0
    aw_port vdd metal2 $west [expr {$height - 2.5}] $east $height
    aw_port vss metal2 $west 0 $east 2.5
    aw_port outp metal3 [expr {$axis - $pad_offset - 1.0}] 0 [expr {$axis - $pad_offset + 1.0}] 1.2
    aw_port outn metal3 [expr {$axis + $pad_offset - 1.0}] 0 [expr {$axis + $pad_offset + 1.0}] 1.2
    aw_port vocm metal2 $west [expr {$vocm_y - 0.6}] [expr {$west + 1.2}] [expr {$vocm_y + 0.6}]
    aw_port vbcm metal2 $west [expr {$tail_y - $tail_half - 0.725}] [expr {$west + 1.2}] [expr {$tail_y - $tail_half + 0.475}]
    aw_port vcmc metal3 [expr {$vcmc_x - 0.6}] [expr {$height - 4.1}] [expr {$vcmc_x + 0.6}] [expr {$height - 2.9}]
    box 0 0 0 0
}

proc draw_integrator {base west east sense_x refd_x slow_pair slow_tail mirror integrator vbcm_y vcmc_x vcmc_y resistor} {
    set top [expr {$base + 30.5}]

    # GROUND STRAP
    foreach layer {metal1 metal2} {
        cm_paint $layer $west [expr {$top - 2.5}] $east $top
    }
    cm_paint via1 [expr {$west + 0.5}] [expr {$top - 0.7}] [expr {$east - 0.5}] [expr {$top - 0.3}]
    cm_tap p [expr {$west + 0.5}] [expr {$top - 1.6}] [expr {$east - 0.5}] [expr {$top - 0.9}]
    set tie_y [expr {$top - 1.25}]

    # SLOW PAIR
    # Columns A B B A, A being XMis (gate gs, drain im) and B XMir (gate gr,
    # drain islow), sources on the itail ring.
    set pair_ab [expr {$base + 1.6}]
    set ring_lo [expr {$base + 0.5}]
    set ring_hi [expr {$base + 9.2}]
    set im_y [expr {$base + 6.3}]
    set islow_y [expr {$base + 7.0}]
    set gs_y [expr {$base + 7.7}]
    set gr_y [expr {$base + 8.5}]
    set roles {A B B A}
    set names {A XMis B XMir}
    set count [dict create A 0 B 0]
    for {set i 0} {$i < 4} {incr i} {
        set cx [expr {10.0 + ($i - 1.5) * 7.5}]
        set role [lindex $roles $i]
        set n [dict get $count $role]
        dict incr count $role
        set dev [s1_fet $slow_pair [dict get $names $role]_$n 4 5 1 $cx $pair_ab 0 odd $ring_lo]
        set drain_x [lindex [dict get $dev gate_x] 0]
        if {$role eq "A"} {
            set end [expr {$i == 0 ? "w" : "e"}]
            set gate_track $gs_y
            set drain_track $im_y
        } else {
            set end [expr {$i == 1 ? "e" : "w"}]
            set gate_track $gr_y
            set drain_track $islow_y
            cm_paint metal2 [expr {$drain_x - 0.1}] [dict get $dev strap_far] [expr {$drain_x + 0.1}] [expr {$islow_y + 0.21}]
        }
        set riser [s1_gate $dev $end $gate_track]
        if {$i == 0} {set track_west $riser}
        s1_stack $drain_x $drain_track 2 4
    }
    set pair_west -5.4
    set pair_east 25.6
    cm_ring n $pair_west $ring_lo $pair_east $ring_hi
    cm_paint nwell [expr {$pair_west - 0.62}] [expr {$ring_lo - 0.62}] [expr {$pair_east + 0.62}] [expr {$ring_hi + 0.62}]

    # Drain tracks over the same span, im on Metal4 and islow on Metal3 so
    # that im can drop across islow at the east end
    set span_west 1.24
    set span_east 29.15
    cm_hwire metal4 $span_west $span_east $im_y 0.3
    cm_hwire metal3 $span_west $span_east $islow_y 0.3

    # TAIL SOURCE
    # In a well of its own on the supply strap, its gate from the vbcm line.
    set tail_cx -12.0
    set tail_ring_lo [expr {$base - 0.2}]
    set tail_ring_hi [expr {$base + 6.0}]
    set tail [s1_fet $slow_tail XMit 2 0.8 1 $tail_cx $pair_ab 0 odd [expr {$tail_ring_lo - 0.05}]]
    set riser [s1_gate $tail w [expr {$base + 4.9}]]
    cm_vwire metal3 $riser $vbcm_y [expr {$base + 4.9}] 0.3
    s1_stack $riser $vbcm_y 2 3
    cm_ring n [expr {$tail_cx - 2.5}] $tail_ring_lo [expr {$tail_cx + 2.5}] $tail_ring_hi
    cm_paint nwell [expr {$tail_cx - 3.12}] [expr {$tail_ring_lo - 0.62}] [expr {$tail_cx + 3.12}] [expr {$tail_ring_hi + 0.62}]
    set tail_drain [lindex [dict get $tail gate_x] 0]
    set itail_y [expr {$base + 4.6}]
    cm_hwire metal2 $tail_drain $pair_west $itail_y 0.4
    s1_stack $pair_west $itail_y 1 2

    # MIRROR AND INTEGRATING DEVICE
    # XMio and XMim side by side with their gates joined, XMiv in two halves
    # above them with its gates joined; drains face each other.
    set ring_south [expr {$base + 10.9}]
    set mirror_ab [expr {$base + 12.4}]
    set integ_ab [expr {$base + 18.4}]
    set left_cx -5.0
    set right_cx 18.0
    set mio [s1_fet $mirror XMio 2 20 1 $left_cx $mirror_ab 0 odd $ring_south]
    set mim [s1_fet $mirror XMim 2 20 1 $right_cx $mirror_ab 0 odd $ring_south]
    set iv0 [s1_fet $integrator XMiv_0 8.5 20 1 $left_cx $integ_ab 1 odd [expr {$top - 2.3}]]
    set iv1 [s1_fet $integrator XMiv_1 8.5 20 1 $right_cx $integ_ab 1 odd [expr {$top - 2.3}]]
    set gap_west [expr {$left_cx + 10.19}]
    set gap_east [expr {$right_cx - 10.19}]
    foreach dev [list $mio $iv0] {
        set bar [dict get $dev bar]
        cm_paint metal1 $gap_west [expr {$bar - 0.08}] $gap_east [expr {$bar + 0.08}]
    }
    cm_tap p [expr {$west + 0.25}] [expr {$ring_south - 0.15}] [expr {30.0 + 0.15}] [expr {$ring_south + 0.15}]
    cm_tap p [expr {$west + 0.25}] [expr {$ring_south - 0.15}] [expr {$west + 0.55}] $tie_y
    cm_tap p [expr {30.0 - 0.15}] [expr {$ring_south - 0.15}] [expr {30.0 + 0.15}] $tie_y

    # im: XMim's drain to its own gate, then down to the pair
    set link_y [expr {$mirror_ab + 3.0}]
    set im_x [s1_gate $mim e $link_y]
    set drain_x [lindex [dict get $mim gate_x] 0]
    cm_paint metal2 [expr {$drain_x - 0.1}] [expr {$link_y - 0.2}] $im_x [expr {$link_y + 0.2}]
    s1_stack $im_x $link_y 3 4
    cm_vwire metal4 $im_x $im_y $link_y 0.3

    # islow: XMio's drain up to XMiv's gates and down to the pair
    set islow_x 6.5
    set drain_x [lindex [dict get $mio gate_x] 0]
    set bar [dict get $iv0 bar]
    cm_paint metal2 [expr {$drain_x - 0.1}] [expr {$link_y - 0.2}] [expr {$islow_x + 0.1}] [expr {$link_y + 0.2}]
    cm_vwire metal2 $islow_x $link_y $bar 0.2
    s1_stack $islow_x $bar 1 2
    s1_stack $islow_x $link_y 2 4
    cm_vwire metal4 $islow_x $islow_y $link_y 0.3
    s1_stack $islow_x $islow_y 3 4

    # vcmc: both XMiv drains on Metal4 over to the vcmc line
    set vcmc_track [expr {$integ_ab - 1.0}]
    foreach dev [list $iv0 $iv1] {
        s1_stack [lindex [dict get $dev gate_x] 0] $vcmc_track 2 4
    }
    cm_hwire metal4 [lindex [dict get $iv0 gate_x] 0] $vcmc_x $vcmc_track 0.4
    cm_vwire metal4 $vcmc_x $vcmc_y $vcmc_track 0.4
    s1_stack $vcmc_x $vcmc_y 3 4

    # GATE RESISTORS
    # Ten 30.7 um segments turned along the band, gs (S) and gr (R) rows
    # alternating, linked as the strings are: S on Metal1 beyond the ends,
    # R on Metal2 at the ends. Both start at the west end and finish at the east.
    set centre 57.0
    set row0 [expr {$base + 1.9}]
    set end_w [expr {$centre - 15.63}]
    set end_e [expr {$centre + 15.63}]
    for {set k 0} {$k < 10} {incr k} {
        set y [expr {$row0 + 2.0 * $k}]
        set ry($k) $y
        set role [expr {$k % 2 ? "Rgr" : "Rgs"}]
        box 0 0 0 0
        getcell $resistor 90 child 0 0 parent $centre $y
        identify X${role}_$k
        foreach x [list $end_w $end_e] {
            cm_paint metal1 [expr {$x - 0.15}] [expr {$y - 0.48}] [expr {$x + 0.15}] [expr {$y + 0.48}]
            if {$k % 2} {cm_via via1 $x $y}
        }
    }
    foreach {a b side} {0 2 e 2 4 w 4 6 e 6 8 w} {
        set x [expr {$side eq "e" ? $end_e : $end_w}]
        set out [expr {$side eq "e" ? $x + 0.92 : $x - 0.92}]
        foreach k [list $a $b] {
            cm_hwire metal1 $x $out $ry($k) 0.3
        }
        cm_vwire metal1 $out [expr {$ry($a) - 0.15}] [expr {$ry($b) + 0.15}] 0.3
    }
    foreach {a b side} {1 3 e 3 5 w 5 7 e 7 9 w} {
        set x [expr {$side eq "e" ? $end_e : $end_w}]
        cm_vwire metal2 $x $ry($a) $ry($b) 0.3
    }
    cm_tap p [expr {$end_w - 2.92}] [expr {$base + 1.0}] [expr {$end_w - 2.62}] $tie_y

    # Feeds from the sense node (Metal3) and the reference node (Metal4)
    set feed_s [expr {$base + 1.0}]
    set feed_r [expr {$base + 1.3}]
    set x [expr {$end_w - 0.92}]
    cm_hwire metal1 $end_w $x $ry(0) 0.3
    s1_stack $x $ry(0) 1 3
    cm_vwire metal3 $x $feed_s $ry(0) 0.3
    cm_hwire metal3 $sense_x $x $feed_s 0.3
    cm_vwire metal3 $sense_x 50.0 $feed_s 0.3
    s1_stack $end_w $ry(1) 2 4
    cm_vwire metal4 $end_w $feed_r $ry(1) 0.3
    cm_hwire metal4 $refd_x $end_w $feed_r 0.3
    set drop [expr {$base - 4.1}]
    cm_vwire metal3 $refd_x 50.0 $drop 0.3
    s1_stack $refd_x $drop 3 4
    cm_vwire metal4 $refd_x $drop $feed_r 0.3

    # gs and gr back over the resistors to the pair's gate tracks
    set gs_x 34.5
    set gr_x 33.5
    set gs_top [expr {$base + 21.7}]
    set gr_top [expr {$base + 22.5}]
    set x [expr {$end_e + 0.92}]
    cm_hwire metal1 $end_e $x $ry(8) 0.3
    s1_stack $x $ry(8) 1 3
    cm_vwire metal3 $x $ry(8) $gs_top 0.3
    cm_hwire metal3 $gs_x $x $gs_top 0.3
    cm_vwire metal3 $gs_x $gs_y $gs_top 0.3
    cm_hwire metal3 $track_west $gs_x $gs_y 0.3
    set x [expr {$end_e + 2.0}]
    cm_hwire metal2 $end_e $x $ry(9) 0.3
    s1_stack $x $ry(9) 2 3
    cm_vwire metal3 $x $ry(9) $gr_top 0.3
    cm_hwire metal3 $gr_x $x $gr_top 0.3
    cm_vwire metal3 $gr_x $gr_y $gr_top 0.3
    cm_hwire metal3 $track_west $gr_x $gr_y 0.3
}
