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
# The CMFB sits under the first stage, and the second stage beside the first
# with its n1a and n1b pads level with the first stage's.
set gap 4.0
set y_stage [expr {61.6 + $gap}]
set x_stage2 [expr {59.32 + $gap}]

load aw_core
units microns
aw_place aw_core_cmfb xcmfb 0 0
aw_place aw_core_stage1 xstage1 0 $y_stage
aw_place aw_core_stage2 xstage2 $x_stage2 $y_stage

# FIRST-STAGE OUTPUTS
aw_rect m3 58.12 [expr {$y_stage + 52.45}] [expr {$x_stage2 + 1.2}] [expr {$y_stage + 53.45}]
aw_rect m3 58.12 [expr {$y_stage + 50.95}] [expr {$x_stage2 + 1.2}] [expr {$y_stage + 51.95}]

# VCMC
# Up from the CMFB pad into the gap, across, and up to the first stage's pad.
set jog [expr {61.6 + $gap / 2.0}]
aw_rect m3 54.45 57.5 54.95 [expr {$jog + 0.25}]
aw_rect m3 29.41 [expr {$jog - 0.25}] 54.95 [expr {$jog + 0.25}]
aw_rect m3 29.41 [expr {$jog - 0.25}] 29.91 [expr {$y_stage + 3.8}]

# GROUND
# Both stages' straps are level; the CMFB's joins them by a rail on the west side.
aw_rect m2 59.32 $y_stage $x_stage2 [expr {$y_stage + 2.4}]
aw_rect m1 59.32 $y_stage $x_stage2 [expr {$y_stage + 2.4}]
aw_rect m2 -3.0 0 0 2.5
aw_rect m2 -3.0 $y_stage 0 [expr {$y_stage + 2.4}]
aw_rect m3 -3.0 0 -1.5 [expr {$y_stage + 2.4}]
aw_rect via2 -2.9 0.1 -1.6 2.4
aw_rect via2 -2.9 [expr {$y_stage + 0.1}] -1.6 [expr {$y_stage + 2.3}]

# SUPPLY
# The second stage's strap is higher than the first stage's; a rail in the gap
# joins them, and a rail on the west side brings the CMFB's strap up.
set vdd1 [expr {$y_stage + 73.0}]
set vdd2 [expr {$y_stage + 102.0}]
aw_rect m2 59.32 $vdd1 62.3 [expr {$vdd1 + 2.4}]
aw_rect m2 60.3 $vdd2 $x_stage2 [expr {$vdd2 + 2.4}]
aw_rect m3 60.3 $vdd1 62.3 [expr {$vdd2 + 2.4}]
aw_rect via2 60.4 [expr {$vdd1 + 0.1}] 62.2 [expr {$vdd1 + 2.3}]
aw_rect via2 60.4 [expr {$vdd2 + 0.1}] 62.2 [expr {$vdd2 + 2.3}]
aw_rect m2 -6.0 59.1 0 61.6
aw_rect m2 -6.0 $vdd1 0 [expr {$vdd1 + 2.4}]
aw_rect m3 -6.0 59.1 -4.0 [expr {$vdd1 + 2.4}]
aw_rect via2 -5.9 59.2 -4.1 61.5
aw_rect via2 -5.9 [expr {$vdd1 + 0.1}] -4.1 [expr {$vdd1 + 2.3}]

# PORTS
# Labels on metal of the top cell, over the pieces' pads.
aw_port vdd m2 10.0 [expr {$vdd1 + 0.4}] 12.0 [expr {$vdd1 + 2.0}]
aw_port vss m2 10.0 [expr {$y_stage + 0.4}] 12.0 [expr {$y_stage + 2.0}]
foreach {name low high} {vgp 18.35 19.35 vgn 22.35 23.35 vbn 40.55 41.55 vcn 49.95 50.95 \
                         vcp 68.55 69.55 vbt 70.05 71.05 vbp 71.55 72.55} {
    aw_port $name m3 0 [expr {$y_stage + $low}] 1.2 [expr {$y_stage + $high}]
}
aw_port outp m3 [expr {$x_stage2 + 113.2}] [expr {$y_stage + 64.75}] [expr {$x_stage2 + 114.4}] [expr {$y_stage + 66.75}]
aw_port outn m3 [expr {$x_stage2 + 113.2}] [expr {$y_stage + 37.65}] [expr {$x_stage2 + 114.4}] [expr {$y_stage + 39.65}]
foreach {name low} {vb2 82.1 sel_nb 99.3 sel_n 101.0} {
    aw_port $name m3 [expr {$x_stage2 + $low}] [expr {$y_stage + 100.7}] [expr {$x_stage2 + $low + 1.0}] [expr {$y_stage + 101.7}]
}
aw_port senp m3 79.3 11.3 80.5 12.5
aw_port senn m3 79.3 26.7 80.5 27.9
aw_port vocm m2 0 4.6 1.2 5.8
aw_port vbcm m2 0 43.475 1.2 44.675

# OUTPUT
select top cell
puts "aw_core: [box values]"
gds write build/layout/aw_core.gds
quit -noprompt
