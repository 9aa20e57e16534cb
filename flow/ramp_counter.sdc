# CLK_TEST stays first: ORFS gives synthesis the period of the first create_clock.
# tester clock, 50 MHz at most
create_clock -name CLK_TEST -period 20.0 [get_ports CLK_TEST]
# SQ is at most 4.5 MHz (222 ns) at any corner; 200 ns leaves 10%
create_clock -name SQ -period 200.0 [get_ports SQ]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set test_inputs [get_ports {RST_N START WINDOW[*]}]
set_input_delay -clock CLK_TEST -max 4.0 $test_inputs
set_input_delay -clock CLK_TEST -min 0.2 $test_inputs
set_output_delay -clock CLK_TEST -max 4.0 [all_outputs]
set_output_delay -clock CLK_TEST -min 0.0 [all_outputs]

# gray word into the first synchroniser flop: bounded to one CLK_TEST period so the bits keep
# their order, no hold check; the other way only RST_N reaches the SQ reset synchroniser
set_max_delay -ignore_clock_latency 20.0 -from [get_clocks SQ] -to [get_clocks CLK_TEST]
set_false_path -hold -from [get_clocks SQ] -to [get_clocks CLK_TEST]
set_max_delay -ignore_clock_latency 20.0 -from [get_clocks CLK_TEST] -to [get_clocks SQ]
set_false_path -hold -from [get_clocks CLK_TEST] -to [get_clocks SQ]

# 5% derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
