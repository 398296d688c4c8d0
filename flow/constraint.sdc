current_design cal_sar

# CLOCK
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
# Inputs come from the SoC's registers (sw, rst_n) and from the comparator latch (pass); the
# outputs drive the interface cells ahead of the analog blocks.
set inputs [list [get_ports rst_n] [get_ports sw] [get_ports pass]]
set_input_delay -clock clk -max [expr 0.2 * $period] $inputs
set_input_delay -clock clk -min 0.3 $inputs
set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05
