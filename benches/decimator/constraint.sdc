# Decimator constraints

current_design sulcus_sinc3

set clk_period 10.417
create_clock -name clk -period $clk_period [get_ports clk]

# derate cells and nets at both ends
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# model the modulator's drive and the reader's load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budget ports against the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
