* ch_loop_wide: differential and CM loop gain of both cores in the channel, wide mode, every gain step, Tian probes
.control
set mode = wide
.endc
.include $ROOT/benches/ch_loop_common.sp
.end
