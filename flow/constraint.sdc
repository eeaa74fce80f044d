# ==============================================================================
# constraint.sdc        timing constraints of the thermometer decoder
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set inputs  [get_ports {range[*] code[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 $outputs

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Before the tree is built the input delays count from the clock port, and
# after it from the register nearest the mean clock arrival (signoff's
# sdc.tcl).

set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 30.0 $inputs
set_input_delay  {*}$outside -min  0.0 $inputs

# The switch driver latches open on the falling edge and close on the rising
# edge. They take clk from the pin, not from this block's tree, so these
# count from the clock port. From the latch timing bench at ss_cold and
# ff_hot, the worse corner of each: setup 0.228 ns and hold 0.238 ns, each
# plus 0.028 ns of clk wire, rounded up.
set_output_delay -clock clk -clock_fall -max 0.26 $outputs
set_output_delay -clock clk -min -0.27 -add_delay $outputs

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# rst_n is asynchronous to clk. It gets a clock only so that every input is
# constrained, and the bound below replaces its recovery check.
set_input_delay  {*}$outside 0.0 [get_ports rst_n]

# The reset path to the register reset pins is bounded instead of timed
# against clk, and its removal check is dropped.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
