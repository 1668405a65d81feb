* ch_loop_narrow: differential and CM loop gain of both cores in the channel, narrow mode, every gain step, Tian probes
.control
set mode = narrow
.endc
.include $ROOT/benches/ch_loop_common.sp
.end
