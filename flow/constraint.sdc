# Sequencer constraints for the stock flow, read again after the clock tree (post_cts.tcl)

source /opt/signoff/sdc.tcl

# 10 MHz, ten times the fastest product clock of 1 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# Inputs arrive up to 20 ns after the clock edge, and outputs must be valid 20 ns before the next one. rst_n
# clears every flop directly only as it falls; it rises into the clears of the two flops that release the
# others on a clock, so its budget bounds just their recovery and removal checks.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Asynchronous inputs
# comp, range_b, start, zero and dark may change at any time, and each first flop is a synchroniser stage.
set_false_path -from [get_ports {comp range_b start zero dark}]
