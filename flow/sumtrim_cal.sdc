# sumtrim_cal constraints

source /opt/signoff/sdc.tcl

# modulator clock, 8 MHz
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# time ports from the registers' mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 25 [get_ports bit_in]
set_input_delay {*}$outside -min 0 [get_ports bit_in]
set_output_delay {*}$outside -max 25 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The reset input is asynchronous and passes a two-stage synchroniser, so it only gets a bound on its delay.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
