current_design aw_modectl

# VIRTUAL CLOCK
# The decode has no clock. The virtual clock only frames a delay budget from
# an edge at a control pin to the switch gates.
create_clock -name mode_budget -period 10

# PIN TO SWITCH GATES
# 3 ns at most from a pin to every switch gate, small against the
# amplifier's own settling after a mode or gain change.
set_input_delay -clock mode_budget -max 0 [get_ports {mode gain1 gain0}]
set_output_delay -clock mode_budget -max 7 [all_outputs]

# A static pin has no hold window. The zero floor keeps a hold check on
# every path, so a path that drops out of timing shows up.
set_input_delay -clock mode_budget -min 0 [get_ports {mode gain1 gain0}]
set_output_delay -clock mode_budget -min 0 [all_outputs]

# PIN DRIVE
# Each control pin is taken as driven like mode in the benches, through
# 1 kohm with 2 ns edges.
set_input_transition 2.0 [get_ports {mode gain1 gain0}]

# SWITCH GATE LOADS
# Gates of the analog switches and their wiring outside the block, in pF.
set_load 0.22 [get_ports sel_w]
set_load 0.22 [get_ports sel_wb]
set_load 0.47 [get_ports sel_n]
set_load 0.45 [get_ports sel_nb]
set_load 0.30 [get_ports sel_a]
set_load 0.60 [get_ports sel_b]

# Switch-gate edges within 2 ns, inside the few ns that the switches need.
set_max_transition 2.0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
