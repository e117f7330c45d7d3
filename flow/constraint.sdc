current_design sar_ctrl

set clk_period 8333.333
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers at the interface
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# cmp_clk rises with the falling clk edge. The comparator is assumed to latch its decision
# within 3 us of that edge and to hold it until the next falling edge.
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -max 3000 [get_ports cmp]

set_input_delay -clock clk -min 0 [get_ports {start rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {start rst_n}]

# start and rst_n are asynchronous to clk and each pass two flops, so their hold and
# removal checks are dropped while the setup and recovery bound stays
set_false_path -hold -from [get_ports {start rst_n}]

# The charger holds trip, hyst and average steady over the clk edges that read them
# and has no timing relation with clk, so paths from these settings are not timed.
set_false_path -from [get_ports {trip[*] hyst[*] average}]

set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
