current_design cal_sar

# CLOCK
set clk_period 2000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# cmp is the comparator's latch output and the outputs drive the kit buffers
# of the analog part. Each is given a fifth of the period.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp pd rst_n}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports cmp]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# rst_n and pd are asynchronous, and each enters through a two-flop synchroniser.
set_false_path -from [get_ports {rst_n pd}]
