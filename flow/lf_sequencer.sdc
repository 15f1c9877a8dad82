# Sequencer constraints

# reference clock, 160 kHz
create_clock -name clk_ref -period 6250 [get_ports clk_ref]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets, a fifth of the period
set inputs [get_ports {rst_n sleep rezero}]
set outputs [all_outputs]
set_input_delay -clock clk_ref -max 1250 $inputs
set_input_delay -clock clk_ref -min 0 $inputs
set_output_delay -clock clk_ref -max 1250 $outputs
set_output_delay -clock clk_ref -min 0 $outputs

# asynchronous inputs
# sleep and rezero enter two-flop synchronisers and rst_n is released at any
# time, so their hold and removal checks are cut. Every flop that a late
# release can catch either samples sleep or rezero or steps hold_count, which
# only lengthens HOLD.
set_false_path -hold -from $inputs

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
