# slicer_ctrl: 800 MHz on clk, 5 % derate. Port budgets count from the mean clock arrival at
# the registers (signoff's sdc.tcl: '-clock clk' before the tree, a reference pin after it, when
# the flow reads this file again with ::clock_tree_built set).
source /opt/signoff/sdc.tcl

# clock
set clk_period 1.25
create_clock -name clk -period $clk_period [get_ports clk]
# jitter and margin
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]

# drivers and loads: the macro's own cells on both sides, 10 fF of wire and gates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derate, cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# dout: the receiver's retiming sg13g2_dfrbpq_1 on the same clock, clock to Q into 8 fF
# 0.32 ns at the slow corner and 0.14 ns at the fast one
set_input_delay {*}$outside -max 0.35 [get_ports dout]
set_input_delay {*}$outside -min 0.10 [get_ports dout]

# outputs, a fifth of the period: the trim DAC's switches settle before the rising edge on
# which the comparator evaluates; code_out and done go to the fuse pins
set_output_delay {*}$outside -max 0.25 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]

# Asynchronous inputs: rst_n asserts at once and is released through two flops, trim_start
# passes two flops, and the fuse code and flag are static once the fuse block has read the
# fuses. Each keeps a bound of one period, to its flops and to the DAC pins, and no hold check.
# Their input delay is at the clock's source, so that the bound counts from the pin.
set asynchronous [get_ports {rst_n trim_start fuse_code[*] fuse_valid}]
set_input_delay -clock clk 0.00 $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
