# HELPERS
# Both halves are drawn by the same code in depth coordinates: d runs from
# the symmetry axis outwards, down for the b half and up for the a half.

proc s2_y {d} {
    global s2_frame
    return [expr {$s2_frame(axis) - $s2_frame(side) * $d}]
}

proc s2_hrect {layer x1 d1 x2 d2} {
    aw_rect $layer $x1 [s2_y $d1] $x2 [s2_y $d2]
}

# Via stack from metal $low up to metal $high, centred on x d
proc s2_stack {x d low high {size 0.3}} {
    set pad [expr {$size / 2.0 + 0.06}]
    set cut [expr {$size / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        s2_hrect m$level [expr {$x - $pad}] [expr {$d - $pad}] [expr {$x + $pad}] [expr {$d + $pad}]
    }
    for {set level $low} {$level < $high} {incr level} {
        s2_hrect via$level [expr {$x - $cut}] [expr {$d - $cut}] [expr {$x + $cut}] [expr {$d + $cut}]
    }
}

# TopVia1 from Metal5 to TopMetal1, one cut
proc s2_topvia {x d} {
    s2_hrect m5 [expr {$x - 0.7}] [expr {$d - 0.7}] [expr {$x + 0.7}] [expr {$d + 0.7}]
    s2_hrect via5 [expr {$x - 0.63}] [expr {$d - 0.63}] [expr {$x + 0.63}] [expr {$d + 0.63}]
    s2_hrect m6 [expr {$x - 0.82}] [expr {$d - 0.82}] [expr {$x + 0.82}] [expr {$d + 0.82}]
}

proc s2_htap {kind x1 d1 x2 d2} {
    aw_tap $kind $x1 [s2_y $d1] $x2 [s2_y $d2]
}

# Generated FET with Via1 on the even stripes only (the ends, for even nf)
proc s2_device {type w l nf gate_up} {
    box values 0 0 0 0
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf conn_gates 1 \
        topc $gate_up botc [expr {1 - $gate_up}] viasrc 0 viadrn 100 viagate 0]
}

# Place a FET by its active area. The gate lies on the far side from the
# axis when $out is 1. Even stripes go on Metal2 over the gate bar, odd
# stripes on Metal1 the other way, either to depth $far or to a strap of
# their own when $far is "strap". Returns the geometry that the routing needs.
proc s2_fet {type name w l nf cx dnear out far} {
    global s2_frame s2_cells
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set dir [expr {$out ? 1 : -1}]
    set gate_up [expr {$dir * $s2_frame(side) < 0 ? 1 : 0}]
    set key "$type $w $l $nf $gate_up"
    if {![info exists s2_cells($key)]} {
        set s2_cells($key) [s2_device $type $w $l $nf $gate_up]
        load $s2_frame(cell)
    }
    if {$out} {
        set gate_edge [expr {$dnear + $w}]
        set far_edge $dnear
    } else {
        set gate_edge $dnear
        set far_edge [expr {$dnear + $w}]
    }
    set centre [s2_y [expr {$dnear + $w / 2.0}]]
    set cy [expr {$centre + ($gate_up ? 0.095 : -0.095)}]
    box values 0 0 0 0
    getcell $s2_cells($key) child 0 0 parent [aw_snap $cx] [aw_snap $cy]
    identify $name

    set even {}
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2} {lappend odd $x} else {lappend even $x}
    }

    # Gate side stripes up to the strap edge
    foreach x $even {
        s2_hrect m2 [expr {$x - 0.1}] [expr {$gate_edge - 0.2 * $dir}] \
            [expr {$x + 0.1}] [expr {$gate_edge + 0.6 * $dir}]
    }

    # Far side
    if {$far eq "strap"} {
        set x1 [expr {[lindex $odd 0] - 0.13}]
        set x2 [expr {[lindex $odd end] + 0.13}]
        s2_hrect m1 $x1 [expr {$far_edge - 0.3 * $dir}] $x2 [expr {$far_edge - 1.3 * $dir}]
        set reach [expr {$far_edge - 0.5 * $dir}]
    } else {
        set reach $far
    }
    foreach x $odd {
        s2_hrect m1 [expr {$x - 0.13}] [expr {$far_edge + 0.2 * $dir}] [expr {$x + 0.13}] $reach
    }

    return [dict create cx $cx dir $dir half $half \
        west [expr {$cx - $half - 0.15}] east [expr {$cx + $half + 0.15}] \
        bar [expr {$gate_edge + 0.22 * $dir}] gate_edge $gate_edge far_edge $far_edge \
        strap_mid [expr {$gate_edge + 1.0 * $dir}] \
        far_mid [expr {$far_edge - 0.8 * $dir}] even $even odd $odd]
}

# Gate bar out to a Metal1 to Metal3 stack beyond one end; returns its x
proc s2_gate {dev end {reach 0.45}} {
    set bar [dict get $dev bar]
    set half [dict get $dev half]
    set cx [dict get $dev cx]
    if {$end eq "w"} {
        set xr [expr {[dict get $dev west] - $reach}]
        set xbar [expr {$cx - $half}]
    } else {
        set xr [expr {[dict get $dev east] + $reach}]
        set xbar [expr {$cx + $half}]
    }
    s2_hrect m1 $xbar [expr {$bar - 0.08}] $xr [expr {$bar + 0.08}]
    s2_stack $xr $bar 1 3
    return $xr
}

# ONE HALF
proc s2_half {half} {
    global s2_frame
    set s2_frame(side) [expr {$half eq "b" ? 1 : -1}]
    set cap_n $s2_frame(cap_n)
    set cap_w $s2_frame(cap_w)
    set res_n $s2_frame(res_n)
    set res_w $s2_frame(res_w)
    
    # COMPENSATION CAPACITORS
    box values 0 0 0 0
    getcell $cap_n child 0 0 parent 23.6 [aw_snap [s2_y 22.1]]
    identify XCn$half
    box values 0 0 0 0
    getcell $cap_w child 0 0 parent 61.9 [aw_snap [s2_y 18.4]]
    identify XCw$half

    # Top plates joined on TopMetal1, out to the pad and to the gates
    s2_hrect m6 0.47 3.18 5.0 4.82
    s2_topvia 1.3 4.0
    s2_stack 1.3 4.0 3 5
    s2_hrect m3 0 0.25 1.9 4.5
    s2_hrect m6 42.4 14.0 46.8 20.0
    s2_hrect m6 77.0 8.18 81.42 9.82
    s2_topvia 80.6 9.0
    s2_stack 80.6 9.0 3 5

    # ZERO RESISTORS
    # Each sits under its own bottom plate, which it reaches by a via stack.
    foreach {name cell x dc l} [list XRw$half $res_w 76.3 12.17 2.2 XRn$half $res_n 41.0 16.52 9.0] {
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x [aw_snap [s2_y $dc]]
        identify $name
        set reach [expr {$l / 2.0 + 0.28}]
        foreach d [list [expr {$dc - $reach}] [expr {$dc + $reach}]] {
            s2_hrect m1 [expr {$x - 0.98}] [expr {$d - 0.15}] [expr {$x + 0.98}] [expr {$d + 0.15}]
        }
        s2_stack $x [expr {$dc - $reach}] 1 5
        s2_stack $x [expr {$dc + $reach}] 1 3
    }

    # IDLE KEEPER
    # XQn sits under the wide capacitor in a ring closed by the resistors'
    # tie and the axis tie. Its drain goes to zna on Metal2, its source to
    # n1a on Metal4 and its gate to sel_nb on Metal3.
    set qn [s2_fet sg13_lv_nmos XQn$half 2 0.13 1 48.0 3.0 1 2.2]
    s2_htap p 50.0 0 50.6 9.0
    s2_htap p 44.2 8.4 50.6 9.0
    set zna_x [lindex [dict get $qn even] 0]
    s2_hrect m2 [expr {$zna_x - 0.1}] 5.5 [expr {$zna_x + 0.1}] 11.89
    s2_hrect m2 41.0 11.59 [expr {$zna_x + 0.1}] 11.89
    set n1a_x [lindex [dict get $qn odd] 0]
    s2_stack $n1a_x 2.2 1 4
    s2_hrect m4 [expr {$n1a_x - 0.2}] 2.2 [expr {$n1a_x + 0.2}] 9.0
    s2_hrect m4 $n1a_x 8.8 80.6 9.2
    set xg [s2_gate $qn e]
    s2_hrect m3 $xg [expr {[dict get $qn bar] - 0.15}] 99.8 [expr {[dict get $qn bar] + 0.15}]
    s2_stack 99.8 [dict get $qn bar] 3 4

    # Substrate ties beside the resistors
    s2_htap p 44.2 0 44.8 23.5
    s2_htap p 79.2 0 79.8 15.5

    # NMOS ROWS
    # Sources of the top row go straight to the axis tie. The switch XSw
    # sits on the source of XMw, joined by one strap on both metals.
    set sw [s2_fet sg13_lv_nmos XSw$half 5 0.13 12 89.69 2.2 1 0.6]
    set md [s2_fet sg13_lv_nmos XMd$half 3 0.3 2 84.83 2.2 1 0.6]
    set mw [s2_fet sg13_lv_nmos XMw$half 3 0.3 6 89.69 9.05 1 strap]

    # P-tap ring of the NMOS rows, closed by the axis tie
    set ring_w 82.2
    set ring_e 98.6
    set ring_top 13.2
    s2_htap p $ring_w 0 [expr {$ring_w + 0.6}] $ring_top
    s2_htap p [expr {$ring_e - 0.6}] 0 $ring_e $ring_top
    s2_htap p $ring_w [expr {$ring_top - 0.6}] $ring_e $ring_top

    # Tail node strap
    set x1 [expr {[lindex [dict get $sw even] 0] - 0.1}]
    set x2 [expr {[lindex [dict get $sw even] end] + 0.1}]
    s2_hrect m2 $x1 7.7 $x2 8.7
    s2_hrect via1 [expr {[lindex [dict get $mw odd] 0] - 0.1}] 7.95 [expr {[lindex [dict get $mw odd] end] + 0.1}] 8.45

    # Output strap on Metal2 and Metal3, shared by the NMOS and PMOS drains
    s2_hrect m2 [dict get $md west] 5.7 [dict get $md east] 12.55
    s2_hrect m2 [dict get $md west] 12.55 97.0 14.55
    s2_hrect m3 72.4 12.55 114.4 14.55
    s2_hrect via2 [expr {[dict get $md west] + 0.2}] 12.8 96.4 14.3

    # Gates of the second stage, both from the compensation node
    set bar_d [dict get $md bar]
    set bar_w [dict get $mw bar]
    s2_hrect m1 83.25 [expr {$bar_d - 0.08}] [expr {[dict get $md cx] - [dict get $md half]}] [expr {$bar_d + 0.08}]
    s2_hrect m1 83.25 [expr {$bar_w - 0.08}] [expr {[dict get $mw cx] - [dict get $mw half]}] [expr {$bar_w + 0.08}]
    s2_hrect m1 83.25 $bar_d 83.55 $bar_w
    s2_stack 83.4 9.0 1 3
    s2_hrect m3 80.6 8.85 83.4 9.15

    # Switch gates out to the control lines
    set xg [s2_gate $sw e]
    s2_hrect m3 $xg [expr {[dict get $sw bar] - 0.15}] 100.1 [expr {[dict get $sw bar] + 0.15}]
    s2_stack 99.8 [dict get $sw bar] 3 4

    # PMOS ROW
    set ml [s2_fet sg13_lv_pmos XMl$half 10 0.5 10 89.0 15.5 0 26.5]
    foreach x [dict get $ml even] {
        s2_hrect m2 [expr {$x - 0.1}] 14.5 [expr {$x + 0.1}] 15.8
    }
    set xg [s2_gate $ml w]
    s2_hrect m3 82.3 [expr {[dict get $ml bar] - 0.15}] $xg [expr {[dict get $ml bar] + 0.15}]
    s2_stack 82.6 [dict get $ml bar] 3 4
    # kna from the zero resistor out to the transmission gate's well
    s2_hrect m3 40.8 21.0 81.4 21.6
    s2_stack 81.1 21.3 3 4
    s2_hrect m4 80.8 21.3 81.4 30.0

    # Well and its ring; the outer side carries the supply
    s2_hrect nwell 81.7 13.6 99.4 27.3
    s2_htap n 82.0 13.9 99.1 14.7
    s2_htap n 82.0 26.0 99.1 27.0
    s2_htap n 82.0 13.9 83.0 27.0
    s2_htap n 98.1 13.9 99.1 27.0
    s2_hrect m2 82.0 26.0 104.5 27.0
    s2_hrect via1 82.3 26.3 98.8 26.7
    s2_hrect via2 102.6 26.1 104.4 26.9
    s2_hrect via3 102.6 26.1 104.4 26.9
    s2_hrect m3 102.5 26.0 104.5 27.0
    s2_hrect m4 102.5 26.0 104.5 27.0

    # TRANSMISSION GATE
    # XPn in a well of its own on kna, XSn in a p-tap ring beside it. Each is
    # two rows facing an outp strap between them, with kna on the outer straps.
    set base 29.1                       ;# 1.8 um from the supply well
    set px 87.0
    set nx 98.0
    set p1 [s2_fet sg13_lv_pmos XPn${half}_0 5 0.13 16 $px [expr {$base + 2.0}] 1 strap]
    set p2 [s2_fet sg13_lv_pmos XPn${half}_1 5 0.13 16 $px [expr {$base + 10.0}] 0 strap]
    set n1 [s2_fet sg13_lv_nmos XSn${half}_0 5 0.13 8 $nx [expr {$base + 2.0}] 1 strap]
    set n2 [s2_fet sg13_lv_nmos XSn${half}_1 5 0.13 8 $nx [expr {$base + 10.0}] 0 strap]

    # outp straps, joined on Metal3 and taken to the output track
    set strap_lo [expr {$base + 7.5}]
    set strap_hi [expr {$base + 9.5}]
    set strap_mid [expr {$base + 8.5}]
    foreach dev [list $p1 $n1] {
        set x1 [expr {[lindex [dict get $dev even] 0] - 0.1}]
        set x2 [expr {[lindex [dict get $dev even] end] + 0.1}]
        s2_hrect m2 $x1 $strap_lo $x2 $strap_hi
        s2_stack [dict get $dev cx] $strap_mid 2 3
    }
    s2_hrect m3 $px [expr {$strap_mid - 0.25}] 106.0 [expr {$strap_mid + 0.25}]
    s2_stack 106.0 $strap_mid 3 4
    s2_hrect m4 105.7 13.55 106.3 $strap_mid
    s2_stack 106.0 13.55 3 4

    # Gates out to the control lines
    foreach dev [list $p1 $p2] {
        set xg [s2_gate $dev e]
        s2_hrect m3 $xg [expr {[dict get $dev bar] - 0.15}] 99.8 [expr {[dict get $dev bar] + 0.15}]
        s2_stack 99.8 [dict get $dev bar] 3 4
    }
    foreach dev [list $n1 $n2] {
        set xg [s2_gate $dev e]
        s2_hrect m3 $xg [expr {[dict get $dev bar] - 0.15}] 101.5 [expr {[dict get $dev bar] + 0.15}]
        s2_stack 101.5 [dict get $dev bar] 3 4
    }

    # kna well and its ring, which the PMOS straps join
    s2_hrect nwell 80.3 $base 93.7 [expr {$base + 17.1}]
    s2_htap n 80.6 [expr {$base + 0.3}] 93.4 [expr {$base + 1.1}]
    s2_htap n 80.6 [expr {$base + 16.0}] 93.4 [expr {$base + 16.8}]
    s2_htap n 80.6 [expr {$base + 0.3}] 81.6 [expr {$base + 16.8}]
    s2_htap n 92.4 [expr {$base + 0.3}] 93.4 [expr {$base + 16.8}]
    s2_stack 81.1 30.0 1 4

    # NMOS kna straps over to the ring on Metal2
    foreach dev [list $n1 $n2] {
        set d [dict get $dev far_mid]
        s2_hrect m2 92.9 [expr {$d - 0.2}] [lindex [dict get $dev odd] 0] [expr {$d + 0.2}]
        s2_stack 92.9 $d 1 2
        s2_stack [lindex [dict get $dev odd] 0] $d 1 2
    }

    # P-tap ring of XSn
    s2_htap p 94.4 [expr {$base - 0.4}] 102.0 [expr {$base + 0.2}]
    s2_htap p 94.4 [expr {$base + 16.8}] 102.0 [expr {$base + 17.4}]
    s2_htap p 94.4 [expr {$base - 0.4}] 95.0 [expr {$base + 17.4}]
    s2_htap p 101.4 [expr {$base - 0.4}] 102.0 [expr {$base + 17.4}]
}

proc draw_stage2 {} {
    global s2_frame s2_cells
    set saved_units [lindex [units] 0]
    units microns
    array unset s2_cells
    array unset s2_frame

    # FLOORPLAN
    set width 114.4
    set axis 52.2
    set height [expr {2 * $axis}]
    set s2_frame(axis) $axis
    set s2_frame(cell) aw_core_stage2

    # DEVICES
    box values 0 0 0 0
    set s2_frame(cap_n) [magic::gencell_makecell sg13g2::cap_cmim w 40 l 40]
    set s2_frame(cap_w) [magic::gencell_makecell sg13g2::cap_cmim w 32.6 l 32.6]
    set s2_frame(res_w) [magic::gencell_makecell sg13g2::rppd w 2 l 2.2 bar 0 guard 0 vias 0]
    set s2_frame(res_n) [magic::gencell_makecell sg13g2::rppd w 2 l 9 bar 0 guard 0 vias 0]
    load aw_core_stage2

    s2_half b
    s2_half a

    # AXIS TIE
    aw_rect m1 40.0 [expr {$axis - 1.2}] 107.0 [expr {$axis + 1.2}]
    aw_rect m2 40.0 [expr {$axis - 1.2}] 107.0 [expr {$axis + 1.2}]
    aw_tap p 40.0 [expr {$axis - 1.2}] 107.0 [expr {$axis + 1.2}]
    aw_rect via1 40.3 [expr {$axis + 0.5}] 106.7 [expr {$axis + 0.9}]
    aw_rect via1 40.3 [expr {$axis - 0.9}] 106.7 [expr {$axis - 0.5}]

    # Down to the ground strap on the east side
    aw_rect m1 105.5 0 107.0 $axis
    aw_rect m2 105.5 0 107.0 $axis
    aw_rect via1 105.8 2.6 106.7 [expr {$axis - 1.5}]

    # SUPPLY STRAPS
    aw_rect m1 0 0 $width 2.4
    aw_rect m2 0 0 $width 2.4
    aw_tap p 0 0 $width 2.4
    aw_rect via1 0.3 1.7 [expr {$width - 0.3}] 2.1
    set vdd_lo [expr {$height - 2.4}]
    aw_rect m1 0 $vdd_lo $width $height
    aw_rect m2 0 $vdd_lo $width $height
    aw_tap n 1.2 $vdd_lo [expr {$width - 1.2}] $height
    aw_rect nwell 0.9 [expr {$vdd_lo - 0.3}] [expr {$width - 0.9}] $height
    aw_rect via1 0.3 [expr {$vdd_lo + 0.3}] [expr {$width - 0.3}] [expr {$vdd_lo + 0.7}]

    # Supply bus from the top strap to both well rings
    aw_rect m4 102.5 [expr {$axis - 27.0}] 104.5 [expr {$height - 0.2}]
    aw_rect via2 102.6 [expr {$height - 2.1}] 104.4 [expr {$height - 0.3}]
    aw_rect via3 102.6 [expr {$height - 2.1}] 104.4 [expr {$height - 0.3}]
    aw_rect m3 102.5 [expr {$height - 2.2}] 104.5 [expr {$height - 0.2}]

    # CONTROL AND BIAS LINES
    set pad_lo [expr {$height - 3.7}]
    set pad_hi [expr {$height - 2.7}]
    foreach {name x lowest} [list vb2 82.6 [expr {$axis - 15.4}] sel_nb 99.8 [expr {$axis - 39.2}] \
                                 sel_n 101.5 [expr {$axis - 39.2}]] {
        aw_rect m4 [expr {$x - 0.3}] $lowest [expr {$x + 0.3}] $pad_hi
        aw_rect via3 [expr {$x - 0.15}] [expr {$pad_lo + 0.35}] [expr {$x + 0.15}] [expr {$pad_hi - 0.35}]
        aw_port $name m3 [expr {$x - 0.5}] $pad_lo [expr {$x + 0.5}] $pad_hi
    }

    # PORTS
    aw_port vss m2 0 0 $width 2.4
    aw_port vdd m2 0 $vdd_lo $width $height
    aw_port n1a m3 0 [expr {$axis + 0.25}] 1.2 [expr {$axis + 1.25}]
    aw_port n1b m3 0 [expr {$axis - 1.25}] 1.2 [expr {$axis - 0.25}]
    aw_port outp m3 [expr {$width - 1.2}] [expr {$axis + 12.55}] $width [expr {$axis + 14.55}]
    aw_port outn m3 [expr {$width - 1.2}] [expr {$axis - 14.55}] $width [expr {$axis - 12.55}]

    units $saved_units
}
