current_design testmode

# CLOCK
create_clock -name clk -period 15.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# up and dn come from comparators clocked by the same pin, so their delay
# counts from the clock port rather than from the registers' clock tree.
set_input_delay -clock clk -min 0.1 [get_ports {up dn}]
set_input_delay -clock clk -max 2.0 [get_ports {up dn}]

set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]

# test and rst_n are asynchronous and each enters through two flops. They keep
# a one-period bound and lose their hold check.
set_input_delay -clock clk 0.0 [get_ports {test rst_n}]
set_max_delay -ignore_clock_latency 15.625 -from [get_ports {test rst_n}]
set_false_path -hold -from [get_ports {test rst_n}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
