# ------------------------------------------------------------------------------
# odepot_seq.sdc: timing constraints of the sequencer
# ------------------------------------------------------------------------------
# 1 MHz clock from the bench, en and rst_n asynchronous (each enters a two-stage
# synchroniser), outputs to the level shifters of odepot_ctl.
current_design odepot_seq

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# a level shifter's input and wire, about 10 fF (pF units)
set_load 0.010 [all_outputs]

# en and rst_n come from outside the clock domain: their paths keep a bound of 20% of the
# period (setup, recovery); hold is meaningless for an asynchronous input into a synchroniser.
set_input_delay -clock clk -max [expr $clk_period * 0.2] [get_ports {en rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {en rst_n}]
# asynchronous inputs into synchronisers: no hold or removal check from the pins
set_false_path -hold -from [get_ports {en rst_n}]

set_output_delay -clock clk -max [expr $clk_period * 0.2] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
