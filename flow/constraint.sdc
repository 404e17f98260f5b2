current_design kowda_ctrl

set period 20.0
set inputs [get_ports {EN TSEL[*]}]

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# transceiver register on the same clock, clock-to-q and route
set_input_delay -clock CLK -max 2.0 $inputs
set_input_delay -clock CLK -min 0.2 $inputs

# RST_N asserts asynchronously and is released through reset_sync, so only its
# route to the synchroniser is bounded and its release is not checked for hold
set_max_delay $period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# MODE is a static pin taken through its own two-flop synchroniser, so it is bounded the same way
set_max_delay $period -ignore_clock_latency -from [get_ports MODE]
set_false_path -hold -from [get_ports MODE]

# the outputs are static enables into analog blocks, so they get a load and no output delay
set_load 0.05 [all_outputs]
