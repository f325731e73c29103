set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# static pins
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports wake_cycles*]
set_input_delay {*}$outside -min 0 [get_ports wake_cycles*]

# level shifter inputs and ready
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous inputs
set_input_delay {*}$outside 0 [get_ports {rst_n enable}]
# rst_n and enable change at any time against clk, so only their delay inside the block is bound
set_max_delay -ignore_clock_latency 10 -from [get_ports {rst_n enable}]
# the clear is asserted without a clock and has no hold relation to clk
set_false_path -hold -from [get_ports {rst_n enable}]
