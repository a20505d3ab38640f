# Control logic timing

current_design bourx_ctrl

# tester clock, 10 MHz
set period 100.0
create_clock -name test_clk -period $period [get_ports test_clk]
set_clock_uncertainty 0.5 [get_clocks test_clk]

# tester inputs and analog loads, a fifth of the period each side
set_input_delay 20.0 -clock test_clk [delete_from_list [all_inputs] [get_ports test_clk]]
set_output_delay 20.0 -clock test_clk [all_outputs]
set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports test_clk]]

# on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
