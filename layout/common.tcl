# Drawing helpers shared by the pieces of aw_core. Coordinates are in um and
# snap to the kit's 5 nm grid.

proc aw_snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc aw_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [aw_snap $x1] [aw_snap $y1] [aw_snap $x2] [aw_snap $y2]
    paint $layer
}

# Implant and contact layers of a p-tap or an n-tap
proc aw_tap_layers {kind} {
    return [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}]
}

# Tap band, contacts along its centre line
proc aw_tap {kind x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    aw_rect m1 $x1 $y1 $x2 $y2
    lassign [aw_tap_layers $kind] diffusion contact
    if {($x2 - $x1) >= ($y2 - $y1)} {
        set yc [expr {($y1 + $y2) / 2.0}]
        aw_rect $diffusion [expr {$x1 + 0.2}] [expr {$yc - 0.3}] [expr {$x2 - 0.2}] [expr {$yc + 0.3}]
        aw_rect $contact [expr {$x1 + 0.3}] [expr {$yc - 0.2}] [expr {$x2 - 0.3}] [expr {$yc + 0.2}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        aw_rect $diffusion [expr {$xc - 0.3}] [expr {$y1 + 0.2}] [expr {$xc + 0.3}] [expr {$y2 - 0.2}]
        aw_rect $contact [expr {$xc - 0.2}] [expr {$y1 + 0.3}] [expr {$xc + 0.2}] [expr {$y2 - 0.3}]
    }
}

# Port pad: a label on metal of the current cell, made a port
proc aw_port {name layer x1 y1 x2 y2} {
    aw_rect $layer $x1 $y1 $x2 $y2
    box values [aw_snap $x1] [aw_snap $y1] [aw_snap $x2] [aw_snap $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc aw_place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}
