# Power of the finished sequencer at the typical corner and the product clock

read_db $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIB)
read_spef $::env(SEQUENCER_SPEF)

create_clock -name clk -period $::env(SEQUENCER_PERIOD_NS) [get_ports clk]
set_propagated_clock [all_clocks]

report_power -digits 4
