current_design lw_settle

# CLOCK
# The product clock is 100 kHz. It is constrained at 20 ns instead, so the slack figures keep a wide margin.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# PORTS
# cmp leaves the comparator a few ns after the rising edge and is taken at the falling one. enable and rst_n
# are asynchronous, and are given the same budget so that the flow still times them.
set inputs [list [get_ports rst_n] [get_ports enable] [get_ports cmp]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
