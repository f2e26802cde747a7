source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# cmp comes from the comparator's minimum nand latch, the other inputs from the chip's digital side.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk rst_n cal_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 [get_ports cmp]

# one sky130_fd_sc_hd__buf_2 input at each analog pin, with its wire
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# cmp settles within the comparator's 10 ns once cmp_clk has passed its buf_2, so it gets 15 ns.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 [get_ports {rst_n cal_en}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n cal_en}]
set_input_delay {*}$outside -max 15 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]
set_output_delay {*}$outside -max 5 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
