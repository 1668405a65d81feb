# Via stack from metal $low up to metal $high, centred on x y
proc s1_stack {x y low high {size 0.3}} {
    set pad [expr {$size / 2.0 + 0.06}]
    set cut [expr {$size / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        aw_rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set level $low} {$level < $high} {incr level} {
        aw_rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Tap ring, drawing only the sides listed (n s e w)
proc s1_ring {kind x1 y1 x2 y2 width {sides {n s e w}}} {
    if {"s" in $sides} {aw_tap $kind $x1 $y1 $x2 [expr {$y1 + 1.0}]}
    if {"n" in $sides} {aw_tap $kind $x1 [expr {$y2 - 1.0}] $x2 $y2}
    if {"w" in $sides} {aw_tap $kind $x1 $y1 [expr {$x1 + $width}] $y2}
    if {"e" in $sides} {aw_tap $kind [expr {$x2 - $width}] $y1 $x2 $y2}
}

proc s1_device {type w l nf flip vias} {
    box values 0 0 0 0
    if {$flip} {
        set top 0
        set bottom 1
    } else {
        set top 1
        set bottom 0
    }
    set odd [expr {$vias eq "odd" ? 100 : 0}]
    set even [expr {$vias eq "even" ? 100 : 0}]
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf conn_gates 1 \
        topc $top botc $bottom viasrc $odd viadrn $even viagate 0]
}

# Place a generated FET by its active area and strap it. The stripes of set
# $gate_set go on Metal2 across the gate bar to a strap on the gate side, the
# others on Metal1 to the far side, either as far as y $far or to a strap of
# their own when $far is "strap". Returns the geometry that the routing needs.
proc s1_fet {cell name w l nf cx ab flip gate_set far} {
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set side [expr {$flip ? -1 : 1}]
    set at [expr {$ab + $w}]

    # The generator centres its cell on the device with its gate contact, so
    # the active area sits 0.095 um off the origin.
    set cy [aw_snap [expr {$ab + $w / 2.0 + 0.095 * $side}]]
    getcell $cell child 0 0 parent [aw_snap $cx] $cy
    identify $name

    if {$flip} {
        set gate_edge $ab
        set far_edge $at
    } else {
        set gate_edge $at
        set far_edge $ab
    }
    set gate_x {}
    set far_x {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        set parity [expr {$k % 2 ? "odd" : "even"}]
        if {$parity eq $gate_set} {
            lappend gate_x $x
        } else {
            lappend far_x $x
        }
    }

    # Gate side strap
    set strap_near [expr {$gate_edge + 0.5 * $side}]
    set strap_far [expr {$gate_edge + 1.5 * $side}]
    if {[llength $gate_x] > 0} {
        set x1 [expr {[tcl::mathfunc::min {*}$gate_x] - 0.1}]
        set x2 [expr {[tcl::mathfunc::max {*}$gate_x] + 0.1}]
        aw_rect m2 $x1 $strap_near $x2 $strap_far
        foreach x $gate_x {
            aw_rect m2 [expr {$x - 0.1}] [expr {$gate_edge - 0.2 * $side}] \
                [expr {$x + 0.1}] [expr {$gate_edge + 0.6 * $side}]
        }
    }

    # Far side
    set inside [expr {$far_edge + 0.2 * $side}]
    if {$far eq "strap"} {
        set x1 [expr {[tcl::mathfunc::min {*}$far_x] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$far_x] + 0.13}]
        aw_rect m1 $x1 [expr {$far_edge - 0.3 * $side}] $x2 [expr {$far_edge - 1.3 * $side}]
        set reach [expr {$far_edge - 0.5 * $side}]
    } else {
        set reach $far
    }
    foreach x $far_x {
        aw_rect m1 [expr {$x - 0.13}] $inside [expr {$x + 0.13}] $reach
    }

    return [dict create cx $cx ab $ab at $at side $side half $half \
        west [expr {$cx - $half - 0.15}] east [expr {$cx + $half + 0.15}] \
        bar [expr {$gate_edge + 0.22 * $side}] \
        strap_near $strap_near strap_far $strap_far \
        gate_x $gate_x far_x $far_x \
        far_lo [expr {$far_edge - 1.3 * $side}] far_hi [expr {$far_edge - 0.3 * $side}]]
}

# Gate bar out to one end, then up or down to a track on Metal3. A Metal2
# riser is used where the Metal1 path would cross a tap ring.
proc s1_gate {dev end ytrack {riser m1}} {
    set bar [dict get $dev bar]
    set half [dict get $dev half]
    set cx [dict get $dev cx]
    if {$end eq "w"} {
        set xr [expr {[dict get $dev west] - 0.45}]
        set xbar [expr {$cx - $half}]
    } else {
        set xr [expr {[dict get $dev east] + 0.45}]
        set xbar [expr {$cx + $half}]
    }
    aw_rect m1 $xbar [expr {$bar - 0.08}] $xr [expr {$bar + 0.08}]
    if {$riser eq "m1"} {
        aw_rect m1 [expr {$xr - 0.15}] $bar [expr {$xr + 0.15}] $ytrack
        s1_stack $xr $ytrack 1 3
    } else {
        s1_stack $xr $bar 1 2
        aw_rect m2 [expr {$xr - 0.2}] $bar [expr {$xr + 0.2}] $ytrack
        s1_stack $xr $ytrack 2 3
    }
    return $xr
}

# Tie the dummy gate bar to the end stripes
proc s1_dummy_gate {dev} {
    set side [dict get $dev side]
    set edge [expr {$side > 0 ? [dict get $dev at] : [dict get $dev ab]}]
    foreach x [list [expr {[dict get $dev cx] - [dict get $dev half]}] \
                   [expr {[dict get $dev cx] + [dict get $dev half]}]] {
        aw_rect m1 [expr {$x - 0.13}] [expr {$edge - 0.2 * $side}] \
            [expr {$x + 0.13}] [expr {$edge + 0.3 * $side}]
    }
}

proc draw_stage1 {} {
    set saved_units [lindex [units] 0]
    units microns

    # FLOORPLAN
    set gap 1.6
    set x0 29.66
    set width [expr {2 * $x0}]
    set height 75.4
    set band_w 1.6
    set band_e [expr {$width - 1.6}]

    # Input pair rows and channel
    set pair_nw_lo 4.4
    set pair_ab2 6.6
    set pair_at2 16.6
    set track_vgp 18.85
    set track_fa 20.1
    set track_fb 21.6
    set track_vgn 22.85
    set pair_ab1 25.1
    set pair_nw_hi 37.3

    # Folding row and its channels
    set ring_n_lo 38.3
    set track_vcmc 40.05
    set track_vbn 41.05
    set fold_ring_top 48.7
    set track_vcn 50.45
    set track_n1b 51.45
    set track_n1a 52.95

    # Cascode and current source row
    set load_nw_lo 50.8
    set ring_p_lo 51.4
    set load_ab 54.8
    set track_vcp 69.05
    set track_vbt 70.55
    set track_vbp 72.05
    set vdd_lo 73.0

    # DEVICES
    set cell_pair [s1_device sg13_lv_pmos 10 1 6 0 odd]
    set cell_pair_flip [s1_device sg13_lv_pmos 10 1 6 1 odd]
    set cell_dummy [s1_device sg13_lv_pmos 10 1 2 0 none]
    set cell_dummy_flip [s1_device sg13_lv_pmos 10 1 2 1 none]
    set cell_sink [s1_device sg13_lv_nmos 4.9 2 4 1 odd]
    set cell_steer [s1_device sg13_lv_nmos 4.225 1.5 4 1 odd]
    set cell_ncas [s1_device sg13_lv_nmos 6 0.3 4 0 odd]
    set cell_tail [s1_device sg13_lv_pmos 12 0.4 6 0 even]
    set cell_top [s1_device sg13_lv_pmos 11.25 2 4 0 odd]
    set cell_pcas [s1_device sg13_lv_pmos 9 0.3 4 0 even]
    load aw_core_stage1

    # INPUT PAIR
    # Columns D A B B A D over D B A A B D. Both rows face the channel
    # between them, so their sources go out to the ring.
    set main_half 4.29
    set dummy_half 1.53
    set c2 [expr {$gap / 2.0 + $main_half}]
    set c1 [expr {$c2 + 2 * $main_half + $gap}]
    set c0 [expr {$c1 + $main_half + $gap + $dummy_half}]
    set columns [list [expr {$x0 - $c0}] [expr {$x0 - $c1}] [expr {$x0 - $c2}] \
                     [expr {$x0 + $c2}] [expr {$x0 + $c1}] [expr {$x0 + $c0}]]
    set lower_row {D A B B A D}
    set upper_row {D B A A B D}
    set pair_ring_x1 [expr {$x0 - $c0 - $dummy_half - 1.6}]
    set pair_ring_x2 [expr {$x0 + $c0 + $dummy_half + 1.6}]
    set pair_ring_y1 [expr {$pair_nw_lo + 0.6}]
    set pair_ring_y2 [expr {$pair_nw_hi - 0.6}]
    aw_rect nwell [expr {$pair_ring_x1 - 0.6}] $pair_nw_lo [expr {$pair_ring_x2 + 0.6}] $pair_nw_hi
    s1_ring n $pair_ring_x1 $pair_ring_y1 $pair_ring_x2 $pair_ring_y2 1.0

    set names {A XMinp B XMinn}
    set gates [dict create A $track_vgp B $track_vgn]
    set drains [dict create A $track_fa B $track_fb]
    set count [dict create A 0 B 0 D 0]
    foreach row {lower upper} {
        if {$row eq "lower"} {
            set kinds $lower_row
            set ab $pair_ab2
            set flip 0
            set far [expr {$pair_ring_y1 + 0.5}]
        } else {
            set kinds $upper_row
            set ab $pair_ab1
            set flip 1
            set far [expr {$pair_ring_y2 - 0.5}]
        }
        foreach kind $kinds cx $columns {
            set left [expr {$cx < $x0}]
            set n [dict get $count $kind]
            dict incr count $kind
            if {$kind eq "D"} {
                set cell [expr {$flip ? $cell_dummy_flip : $cell_dummy}]
                set dev [s1_fet $cell XMdummy$n 10 1 2 $cx $ab $flip none $far]
                s1_dummy_gate $dev
                continue
            }
            set cell [expr {$flip ? $cell_pair_flip : $cell_pair}]
            set dev [s1_fet $cell [dict get $names $kind]_$n 10 1 6 $cx $ab $flip odd $far]

            # Lower row taps gate and drain on the outer side, upper row on the inner
            if {$row eq "lower"} {
                set end [expr {$left ? "w" : "e"}]
            } else {
                set end [expr {$left ? "e" : "w"}]
            }
            s1_gate $dev $end [dict get $gates $kind]
            set xd [expr {$end eq "w" ? $cx - 1.0 : $cx + 1.0}]
            set ytrack [dict get $drains $kind]
            aw_rect m2 [expr {$xd - 0.5}] [dict get $dev strap_near] [expr {$xd + 0.5}] $ytrack
            s1_stack $xd $ytrack 2 3 0.7
        }
    }

    # Pair channel tracks
    # Each pair of tracks has one length. fb runs longer by the 1.5 um that
    # its drop from the folding row is shorter than fa's.
    set fa_x1 [expr {$x0 - $c1 - 1.4}]
    set fb_x1 [expr {$fa_x1 - ($track_fb - $track_fa) / 2.0}]
    aw_rect m3 $fa_x1 [expr {$track_fa - 0.5}] [expr {$width - $fa_x1}] [expr {$track_fa + 0.5}]
    aw_rect m3 $fb_x1 [expr {$track_fb - 0.5}] [expr {$width - $fb_x1}] [expr {$track_fb + 0.5}]
    set gate_end [expr {$x0 + $c1 + $main_half + 0.8}]
    aw_rect m3 0 [expr {$track_vgp - 0.25}] $gate_end [expr {$track_vgp + 0.25}]
    aw_rect m3 0 [expr {$track_vgn - 0.25}] $gate_end [expr {$track_vgn + 0.25}]

    # FOLDING ROW
    set na_west [expr {$x0 - $gap / 2.0 - 3.02}]
    set na_cx [expr {$x0 - $gap / 2.0 - 1.51}]
    set ca_cx [expr {$na_west - $gap - 3.91}]
    set sa_cx [expr {$ca_cx - 3.91 - $gap - 4.91}]
    set fold_at [expr {$fold_ring_top - 0.5}]
    set far_top [expr {$fold_ring_top + 0.5}]
    # The supply strap closes the ring at the bottom
    s1_ring p $band_w 0 $band_e [expr {$fold_ring_top + 1.0}] 2.0 {n e w}
    aw_tap p $band_w $ring_n_lo $band_e [expr {$ring_n_lo + 1.0}]
    foreach half {a b} mirror {1 -1} {
        set sx [expr {$x0 - $mirror * ($x0 - $sa_cx)}]
        set cx [expr {$x0 - $mirror * ($x0 - $ca_cx)}]
        set nx [expr {$x0 - $mirror * ($x0 - $na_cx)}]
        set outer [expr {$mirror > 0 ? "w" : "e"}]
        set sink [s1_fet $cell_sink XMs$half 4.9 2 4 $sx [expr {$fold_at - 4.9}] 1 odd $far_top]
        set steer [s1_fet $cell_steer XMc$half 4.225 1.5 4 $cx [expr {$fold_at - 4.225}] 1 odd $far_top]
        set ncas [s1_fet $cell_ncas XMn$half 6 0.3 4 $nx [expr {$fold_ring_top - 0.8 - 6}] 0 odd strap]
        s1_gate $sink $outer $track_vbn
        set steer_gate [s1_gate $steer $outer $track_vcmc]
        s1_gate $ncas $outer $track_vcn m2
        dict set steer_x $half $steer_gate

        # Folding node bus under the sinks, down to the pair on Metal4
        set sink_strap_lo [dict get $sink strap_far]
        set sink_strap_hi [dict get $sink strap_near]
        set bus_outer [expr {$sx - $mirror * 2.48}]
        set gap_x [expr {$x0 - $mirror * ($x0 - $na_cx + 1.51 + $gap / 2.0)}]
        aw_rect m2 $bus_outer $sink_strap_lo [expr {$gap_x + $mirror * 0.5}] $sink_strap_hi
        aw_rect m2 [expr {$gap_x - 0.5}] [dict get $ncas far_lo] [expr {$gap_x + 0.5}] $sink_strap_hi
        aw_rect m1 [expr {$gap_x - $mirror * 0.5}] [dict get $ncas far_lo] $nx [dict get $ncas far_hi]
        s1_stack $gap_x [expr {([dict get $ncas far_lo] + [dict get $ncas far_hi]) / 2.0}] 1 2 0.7
        set bus_y [expr {($sink_strap_lo + $sink_strap_hi) / 2.0}]
        s1_stack $gap_x $bus_y 2 4 0.7
        set track [expr {$half eq "a" ? $track_fa : $track_fb}]
        aw_rect m4 [expr {$gap_x - 0.5}] $track [expr {$gap_x + 0.5}] $bus_y
        s1_stack $gap_x $track 3 4 0.7
        dict set ncas_dev $half $ncas
    }

    # Common-mode control across both steering gates and down to its pad
    aw_rect m3 [expr {[dict get $steer_x a] - 0.21}] [expr {$track_vcmc - 0.25}] \
        [expr {[dict get $steer_x b] + 0.21}] [expr {$track_vcmc + 0.25}]
    s1_stack $x0 $track_vcmc 3 4
    aw_rect m4 [expr {$x0 - 0.3}] 3.3 [expr {$x0 + 0.3}] $track_vcmc
    s1_stack $x0 3.3 3 4
    aw_rect m3 0 [expr {$track_vbn - 0.25}] [expr {$width - 4.2}] [expr {$track_vbn + 0.25}]
    aw_rect m3 0 [expr {$track_vcn - 0.25}] [expr {$x0 + $gap / 2.0 + 3.02 + 0.7}] [expr {$track_vcn + 0.25}]

    # LOAD ROW
    set pa_cx $na_cx
    set ta_cx [expr {$na_west - $gap - 4.91}]
    set tail_cx [expr {$ta_cx - 4.91 - $gap - 2.49}]
    aw_rect nwell 1.0 $load_nw_lo [expr {$width - 1.0}] $height
    s1_ring n $band_w $ring_p_lo $band_e [expr {$height - 0.5}] 2.0 {s e w}
    set ring_p_mid [expr {$ring_p_lo + 0.5}]
    foreach half {a b} mirror {1 -1} {
        set tx [expr {$x0 - $mirror * ($x0 - $tail_cx)}]
        set ux [expr {$x0 - $mirror * ($x0 - $ta_cx)}]
        set px [expr {$x0 - $mirror * ($x0 - $pa_cx)}]
        set outer [expr {$mirror > 0 ? "w" : "e"}]
        set tail [s1_fet $cell_tail XMtail_$half 12 0.4 6 $tx $load_ab 0 even strap]
        set top [s1_fet $cell_top XMt$half 11.25 2 4 $ux $load_ab 0 odd $ring_p_mid]
        set pcas [s1_fet $cell_pcas XMp$half 9 0.3 4 $px $load_ab 0 even strap]
        s1_gate $tail $outer $track_vbp
        s1_gate $top $outer $track_vbt
        s1_gate $pcas $outer $track_vcp

        # Tail source up to the supply strap
        aw_rect m2 [expr {$tx - 1.0}] [dict get $tail strap_near] [expr {$tx + 1.0}] [expr {$vdd_lo + 1.0}]

        # Current source drain to cascode source
        set x1 [expr {$ux + $mirror * 2.28}]
        set x2 [expr {$px - $mirror * 1.36}]
        aw_rect m2 $x1 [dict get $pcas strap_near] $x2 [dict get $pcas strap_far]

        # Tail drain down to the pair ring on Metal4
        set far_y [expr {([dict get $tail far_lo] + [dict get $tail far_hi]) / 2.0}]
        s1_stack $tx $far_y 1 4 0.7

        # Land beside the ring's contacts rather than on them
        set ring_y [expr {$pair_ring_y2 + 0.45}]
        aw_rect m1 [expr {$tx - 0.5}] [expr {$pair_ring_y2 - 0.5}] [expr {$tx + 0.5}] [expr {$ring_y + 0.5}]
        aw_rect m4 [expr {$tx - 0.5}] $ring_y [expr {$tx + 0.5}] $far_y
        s1_stack $tx $ring_y 1 4 0.7

        # Cascode drains joined on Metal2
        set ncas [dict get $ncas_dev $half]
        set pcas_y [expr {([dict get $pcas far_lo] + [dict get $pcas far_hi]) / 2.0}]
        aw_rect m2 [expr {$px - 0.5}] [dict get $ncas strap_near] [expr {$px + 0.5}] [expr {$pcas_y + 0.5}]
        s1_stack $px $pcas_y 1 2 0.7
        set track [expr {$half eq "a" ? $track_n1a : $track_n1b}]
        s1_stack $px $track 2 3
    }

    # Both output branches span the same length so their wiring loads match
    set n1_x1 [expr {$pa_cx - 0.6}]
    aw_rect m3 $n1_x1 [expr {$track_n1a - 0.25}] $width [expr {$track_n1a + 0.25}]
    aw_rect m3 $n1_x1 [expr {$track_n1b - 0.25}] $width [expr {$track_n1b + 0.25}]

    # Bias tracks from the west edge
    aw_rect m3 0 [expr {$track_vcp - 0.25}] [expr {$x0 + $gap / 2.0 + 3.02 + 0.7}] [expr {$track_vcp + 0.25}]
    aw_rect m3 0 [expr {$track_vbt - 0.25}] [expr {$width - $ta_cx + 5.7}] [expr {$track_vbt + 0.25}]
    aw_rect m3 0 [expr {$track_vbp - 0.25}] [expr {$width - $tail_cx + 3.3}] [expr {$track_vbp + 0.25}]

    # SUPPLY STRAPS
    aw_rect m1 0 0 $width 2.4
    aw_rect m2 0 0 $width 2.4
    aw_tap p 0 0 $width 2.4
    aw_rect via1 0.3 1.7 [expr {$width - 0.3}] 2.1
    aw_rect m1 0 $vdd_lo $width $height
    aw_rect m2 0 $vdd_lo $width $height
    aw_tap n 1.2 $vdd_lo [expr {$width - 1.2}] $height
    aw_rect via1 0.3 [expr {$vdd_lo + 0.3}] [expr {$width - 0.3}] [expr {$vdd_lo + 0.7}]

    # PORTS
    aw_port vss m2 0 0 $width 2.4
    aw_port vdd m2 0 $vdd_lo $width $height
    foreach {name y} [list vgp $track_vgp vgn $track_vgn vbn $track_vbn vcn $track_vcn \
                          vcp $track_vcp vbt $track_vbt vbp $track_vbp] {
        aw_port $name m3 0 [expr {$y - 0.5}] 1.2 [expr {$y + 0.5}]
    }
    aw_port n1a m3 [expr {$width - 1.2}] [expr {$track_n1a - 0.5}] $width [expr {$track_n1a + 0.5}]
    aw_port n1b m3 [expr {$width - 1.2}] [expr {$track_n1b - 0.5}] $width [expr {$track_n1b + 0.5}]
    aw_port vcmc m3 [expr {$x0 - 0.6}] 2.8 [expr {$x0 + 0.6}] 3.8

    units $saved_units
}
