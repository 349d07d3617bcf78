create_clock -name CLK -period 500 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester, the comparator and the analog switches see the clock as the
# registers do, so port delays count from the tree's mean arrival once it is
# built (a register near the mean is the reference pin).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 100 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
