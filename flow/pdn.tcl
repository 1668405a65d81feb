# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# GRID
# The stock grid's TopMetal stripes need a core over 50 um wide. This one
# keeps the rails on Metal1, ties them to Metal4 straps, and brings both
# supplies out on a Metal4 and Metal5 ring for the analog layout to reach.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {1.0} -spacings {0.6} \
  -core_offsets {0.6}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {10.08} -offset {4.8} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
