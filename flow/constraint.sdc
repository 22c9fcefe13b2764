# Sequencer constraints for the stock flow, read again after the clock tree (post_cts.tcl)

source /opt/signoff/sdc.tcl

# 10 MHz, ten times the fastest product clock of 1 MHz
create_clock -name clk -period 100 [get_ports clk]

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
# reaches only the flops' asynchronous clears, so its budget bounds the recovery and removal checks. comp and
# range_b are synchronised inside, so theirs only bounds the wire to the first stage.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
