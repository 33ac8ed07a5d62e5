current_design sinc3_decimator
source /opt/signoff/sdc.tcl

# 1.024 MHz
set period 976.5625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bit_in is the modulator's dout, which changes once a period after p2 falls, and p2 falls at
# least 4.01 ns after clk rises at the modulator's pin, which shares the net of this block's clk
# port (ff_hot at -40 C). The floor lies below that lag alone, so it holds whatever the comparator's
# own delay after p2.
set dout_earliest 1.0
set_input_delay -min $dout_earliest -clock clk [get_ports bit_in]
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports bit_in]

# rst and bit_valid come from registers on the same clock tree, so they count from the mean
# arrival of the clock at this block's registers
set outside [at_mean_arrival clk]
set controls [get_ports {rst bit_valid}]
set_input_delay {*}$outside -min 0 $controls
set_input_delay {*}$outside -max [expr {0.2 * $period}] $controls
set_output_delay {*}$outside -min 0 [all_outputs]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
