# pulvid sequencer constraints

current_design pulvid_seq

# 4 MHz sequencer clock
set clk_period 250
create_clock -name CLK -period $clk_period [get_ports CLK]

# slow and fast library corners each get 5% on top
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD and BGOOD_N only clear the flops asynchronously and the two-stage synchroniser takes their release, so they get a delay bound and no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_ports {PD BGOOD_N}]
set_false_path -hold -from [get_ports {PD BGOOD_N}]

# level shifter inputs on SWEN and READY
set_output_delay -max 10 -clock CLK [get_ports {SWEN READY}]
set_output_delay -min 0 -clock CLK [get_ports {SWEN READY}]
set_load 0.01 [get_ports {SWEN READY}]
