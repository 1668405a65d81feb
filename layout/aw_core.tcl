# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/aw_core.tcl
# Paths stay relative, so a copy of the project builds its own GDS.

source layout/common.tcl
source layout/part_stage1.tcl
source layout/part_stage2.tcl
source layout/part_cmfb.tcl

units microns
drc off

# PIECES
draw_stage1
draw_stage2
draw_cmfb

# FLOORPLAN
# The two stages stand on one ground strap, the second beside the first with
# its n1a and n1b pads level with the first stage's. The CMFB is turned by 90
# degrees beside the second stage, its strings' axis on that stage's axis and
# its sense pads 1 um from the output pads.
set gap 4.0
set x_stage2 [expr {59.32 + $gap}]
set stage2_axis 52.2
set stage2_east [expr {$x_stage2 + 114.4}]
set cmfb_x [expr {$stage2_east + 1.0}]
set cmfb_y [expr {$stage2_axis + 29.0}]
set cmfb_low -17.0                      ;# the CMFB's own x range
set cmfb_high 75.0
set cmfb_height 61.6                    ;# out to the CMFB's supply strap
set cmfb_band 92.1                      ;# out to the integrating path's ground strap

# A point of the turned CMFB, from its own coordinates
proc cmfb_at {x y} {
    global cmfb_x cmfb_y
    return [list [expr {$cmfb_x + $y}] [expr {$cmfb_y - $x}]]
}

load aw_core
units microns
aw_place aw_core_stage1 xstage1 0 0
aw_place aw_core_stage2 xstage2 $x_stage2 0
box values 0 0 0 0
getcell aw_core_cmfb 90 child 0 0 parent $cmfb_x $cmfb_y
identify xcmfb

# FIRST-STAGE OUTPUTS
aw_rect m3 58.12 52.45 [expr {$x_stage2 + 1.2}] 53.45
aw_rect m3 58.12 50.95 [expr {$x_stage2 + 1.2}] 51.95

# VCMC
# Out of the CMFB's east end, back along the ground strap on Metal3 and up
# into the first stage's pad.
lassign [cmfb_at 54.7 58.1] vcmc_x vcmc_y
set track 0.9
aw_rect m3 [expr {$vcmc_x - 0.25}] [expr {$track - 0.25}] [expr {$vcmc_x + 0.25}] $vcmc_y
aw_rect m3 29.41 [expr {$track - 0.25}] [expr {$vcmc_x + 0.25}] [expr {$track + 0.25}]
aw_rect m3 29.41 [expr {$track - 0.25}] 29.91 3.3

# GROUND
# Both stages' straps are level; the CMFB's strap runs down the core beside
# the second stage and meets them at the bottom.
set cmfb_bottom [expr {$cmfb_y - $cmfb_high}]
set cmfb_top [expr {$cmfb_y - $cmfb_low}]
set band_east [expr {$cmfb_x + $cmfb_band}]
foreach layer {m1 m2} {
    aw_rect $layer 59.32 0 $x_stage2 2.4
    aw_rect $layer $stage2_east 0 $band_east 2.4
    aw_rect $layer $cmfb_x 0 [expr {$cmfb_x + 2.5}] $cmfb_bottom
    aw_rect $layer [expr {$band_east - 2.5}] 0 $band_east $cmfb_bottom
}

# SUPPLY
# The second stage's strap is higher than the first stage's; a rail in the gap
# joins them. The CMFB's strap runs up to a strap level with the second stage's.
set vdd1 73.0
set vdd2 102.0
aw_rect m2 59.32 $vdd1 62.3 [expr {$vdd1 + 2.4}]
aw_rect m2 60.3 $vdd2 $x_stage2 [expr {$vdd2 + 2.4}]
aw_rect m3 60.3 $vdd1 62.3 [expr {$vdd2 + 2.4}]
aw_rect via2 60.4 [expr {$vdd1 + 0.1}] 62.2 [expr {$vdd1 + 2.3}]
aw_rect via2 60.4 [expr {$vdd2 + 0.1}] 62.2 [expr {$vdd2 + 2.3}]
set cmfb_vdd [expr {$cmfb_x + $cmfb_height - 2.5}]
set east [expr {$cmfb_x + $cmfb_height}]
foreach layer {m1 m2} {
    aw_rect $layer $stage2_east $vdd2 $east [expr {$vdd2 + 2.4}]
    aw_rect $layer $cmfb_vdd $cmfb_top $east [expr {$vdd2 + 2.4}]
}

# PORTS
# Labels on metal of the top cell, over the pieces' pads.
aw_port vdd m2 10.0 [expr {$vdd1 + 0.4}] 12.0 [expr {$vdd1 + 2.0}]
aw_port vss m2 10.0 0.4 12.0 2.0
foreach {name low high} {vgp 18.35 19.35 vgn 22.35 23.35 vbn 40.55 41.55 vcn 49.95 50.95 \
                         vcp 68.55 69.55 vbt 70.05 71.05 vbp 71.55 72.55} {
    aw_port $name m3 0 $low 1.2 $high
}
aw_port outp m3 [expr {$stage2_east - 1.2}] [expr {$stage2_axis + 12.55}] $stage2_east [expr {$stage2_axis + 14.55}]
aw_port outn m3 [expr {$stage2_east - 1.2}] [expr {$stage2_axis - 14.55}] $stage2_east [expr {$stage2_axis - 12.55}]
foreach {name low} {vb2 82.1 sel_nb 99.3 sel_n 101.0} {
    aw_port $name m3 [expr {$x_stage2 + $low}] 100.7 [expr {$x_stage2 + $low + 1.0}] 101.7
}
aw_port senp m3 $cmfb_x [expr {$stage2_axis + 12.55}] [expr {$cmfb_x + 1.2}] [expr {$stage2_axis + 14.55}]
aw_port senn m3 $cmfb_x [expr {$stage2_axis - 14.55}] [expr {$cmfb_x + 1.2}] [expr {$stage2_axis - 12.55}]
foreach {name y} {vocm 5.2 vbcm 43.625} {
    lassign [cmfb_at [expr {$cmfb_low + 0.6}] $y] x_pad y_pad
    aw_port $name m2 [expr {$x_pad - 0.6}] [expr {$y_pad - 0.6}] [expr {$x_pad + 0.6}] [expr {$y_pad + 0.6}]
}

# OUTPUT
select top cell
puts "aw_core: [box values]"
gds write build/layout/aw_core.gds
quit -noprompt
