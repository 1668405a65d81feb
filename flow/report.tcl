define_corners slow fast
read_liberty -corner slow $::env(AW_SLOW_LIB)
read_liberty -corner fast $::env(AW_FAST_LIB)
read_db $::env(AW_RESULTS)/6_final.odb
read_spef $::env(AW_RESULTS)/6_final.spef
read_sdc $::env(AW_SDC)

# The figures carry a 5% derate whatever the SDC sets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST PATH TO EACH OUTPUT
foreach corner {slow fast} {
  foreach check {max min} {
    foreach output [all_outputs] {
      set port [get_full_name $output]
      set paths [find_timing_paths -to [get_ports $port] -path_delay $check -corner $corner]
      if { [llength $paths] == 0 } {
        puts "unconstrained $check $corner $port"
      } else {
        puts "slack $check $corner $port [get_property [lindex $paths 0] slack]"
      }
    }
  }
}
