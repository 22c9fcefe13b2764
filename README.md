# jujrad

jujrad is one channel of a diamond dosimeter readout on IHP SG13G2. It turns a
sensor current into an 8-bit code by dual-slope conversion, in two ranges:

| range | full scale | clock | feedback | integration | LSB |
|---|---|---|---|---|---|
| A | 200 pA | 1 MHz | 50 fF | 256 counts | 0.781 pA |
| B | 10 pA | 20 kHz | 130 fF | 256 counts | 0.039 pA |

The sensor current is integrated on a MIM capacitor for exactly 256 counts, then
a bench reference current of the same full scale pulls the charge back out while
a 9-bit counter runs. The count is 256 times the ratio of the two currents, so
neither the capacitor nor the clock enters the code. Before the first conversion
in a range, a zero cycle runs with the sensor disconnected. Its count N0 holds
the comparator pedestal (the threshold sits 60 mV above the reset level, about
16 counts), the offsets and the constant part of the leakage, and it is
subtracted from every later conversion in that range. The idea follows the
dual-slope channel of the doctoral thesis on the DIARAD integrated diamond
dosimeter readout ASIC (section 9.1, Design), with the offset and leakage
removed digitally. A dark zero, run with the sensor connected and the beam off,
also takes the sensor's dark current into N0. The signed N1 less N0 is available
from the n1 and n0 outputs, and under flags a negative difference.

The sensor reaches the channel through input_esd, whose only junction on IN is a
p+ diode in an n-well held at vref, so it leaks femtoamperes where the kit's analog
pad draws 0.4 to 0.6 nA out of the pin, more than range A's full scale. The same
thesis records that failure in silicon (section 13, Revision 2 of the ASIC).

```
 sensor                                       +---- cap_bank: 50 fF, +80 fF in range B ----+
 I || 1.15e13 || 10 pF                        +---- reset T-switch, mid node held at vref -+
   |                                          |                                             |
  in --[input_esd]--[input switch]-- sum -----+--(-) ota, folded cascode ------- out -------+--(+) comparator -- level_down -- comp
         guard at vref                        |   (+) vref                                     (-) vth = vref + 60 mV
                                              +--[steering sink]-- iref pin (bench 200 pA or 10 pA)
                                                       dump -> vref
 sequencer (SystemVerilog in d_cosim) -- kit buffers -- level_up -- reset, input, steer, range
 in: start, zero, dark, range_b; out: code, n0, n1, valid, over, under, zero_bad, n0_dark, busy
```

## Results

All figures are from the `.ci/run` of commit ad0aade on a clean clone on 2026-12-24
(`signoff run` on each configuration in signoff/, 26.4 minutes on 8 cores), read from
build/signoff/jujrad/spec/values.csv and build/signoff/input_esd/spec/values.csv. "core"
means the channel with input_esd, the OTA, capacitor bank, switches and sink extracted
(C only) and the comparator, level shifters and kit buffers as schematics; "extracted" means the figure's own blocks are all extracted;
"model" is the real-number model with its parameters from core block benches at the
same corner; "RTL" is the sequencer in Icarus; "routed" is the sequencer after the
kit's OpenROAD flow. Where a row runs at several points or samples, the worst is
given, or the range. Rows marked (project) are the project's own, beside the
specification's.

| row | figure | limit | view | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| range_a_10pa | range_a.err_10 | within 2 LSB | core | 0.2 | 0.2 | 0.2 |
| range_a_100pa, conversion_typical | range_a.err_100 | within 2 LSB | core | 0 | 0 | 0 |
| range_a_190pa | range_a.err_190 | within 2 LSB | core | -0.2 | -0.2 | -0.2 |
| range_b_0p5pa | range_b.err_0p5 | within 2 LSB | core | -0.8 | 0.2 | 0.2 |
| range_b_5pa | range_b.err_5 | within 2 LSB | core | -1 | 0 | 0 |
| range_b_9p5pa | range_b.err_9p5 | within 2 LSB | core | -0.2 | -0.2 | -0.2 |
| zero_cycle_leakage (stretch 0.1 pA met) | zero_b.leak_pa | within 0.5 pA | core | | | 0.047 |
| sink_accuracy, 20 mismatch samples | sink.error_pct | within 0.5 % | core | -0.010 to 0.008 | | |
| integrator_phase_margin, cin 0 to 10 pF, both ranges | loop.pm_deg | at least 60 deg | extracted | 82.8 | 82.9 | 82.5 |
| supply_current | range_a.supply_ua | at most 50 uA | core | 28.6 | | |
| model_agreement | model.code_diff | within 1 LSB | model and core | 0 | 0 | 0 |
| model_inl (stretch) | model.inl_lsb | at most 1 LSB | model | 0.053 | 0.059 | 0.043 |
| logic_bench | logic.failures | 0 | RTL and model | 0 | | |
| logic_reset | logic.reset_unknowns | 0 | RTL | 0 | | |
| flow_setup_slack, slow and fast, 10 MHz, 5 % derate, 0.1 ns uncertainty | flow.setup_slack_ns | at least 0 ns | routed | 78.30 | | |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | routed | 0.059 | | |
| flow_route_violations | flow.route_violations | 0 | routed | 0 | | |
| model_n0_agreement (project) | model.n0_diff | within 1 count | model and core | 0 | 0 | 0 |
| model_fraction_agreement, 100 pA (project) | model.frac_diff_a | within 0.1 count | model and core | -0.028 | -0.023 | -0.021 |
| model_agreement_b, 9.5 pA (project) | model.code_diff_b | within 1 LSB | model and core | -1 | 0 | 0 |
| model_fraction_agreement_b, 9.5 pA (project) | model.frac_diff_b | within 0.1 count | model and core | -0.004 | -0.004 | -0.006 |
| model_sum_leakage (project) | model_blocks.ileak_fa | within 20 fA | extracted | -0.65 | -0.24 | -1.51 |
| model_sink_lost (project) | model_blocks.ilost_fa | within 20 fA | extracted | -3.4 | -2.0 | -12.1 |
| model_sink_rout (project) | model_blocks.rout_ohm | at least 5e12 ohm | extracted | 4.0e14 | 5.8e14 | 2.6e14 |
| model_comparator_delay_a (project) | model_blocks.td_a_ns | at most 1000 ns | schematic | 305 | 283 | 321 |
| model_comparator_delay_b (project) | model_blocks.td_b_us | at most 50 us | schematic | 0.66 | 0.60 | 0.71 |
| model_reset_kick (project) | model_blocks.q_kick_fc | within 1 fC | core | 0.55 | 0.52 | 0.49 |
| model_steer_charge (project) | model_blocks.q_steer_fc | within 1 fC | core | 0.082 | 0.024 | 0.167 |
| model_ota_offset (project) | model_blocks.vos_ota_mv | within 10 mV | core | 0.03 | 0.03 | 0.03 |
| model_comparator_offset (project) | model_blocks.vos_comp_mv | within 10 mV | schematic | 0.05 | 0.05 | 0.05 |
| model_open_loop_gain (project) | model_blocks.a0_db | at least 110 dB | extracted | 119.7 | 119.2 | 119.8 |
| reset_phase_margin (project) | loop.pm_reset_deg | at least 60 deg | extracted | 75.9 | 74.6 | 75.7 |
| input_off_charge, behind input_esd (project) | switches.q_input_off_fc | within 0.06 fC | core | -0.0013 | -0.0020 | -0.0017 |
| input_off_charge_mismatch, 20 samples (project) | switches.q_input_off_fc | within 0.06 fC | core | -0.020 to 0.016 | | |
| sum_off_current, total (project) | switches_off.i_sum_off_fa, i_sum_total_fa | 5 fA, 20 fA | extracted | | | 0.76, 0.75 |
| sink_loop_margin, 10 and 200 pA, 0 to 20 pF (project) | sink_loop.pm_deg | at least 60 deg | extracted | 90.2 | 89.7 | 90.8 |
| sink_startup, pin at -0.5 V, 0 or VDDA, gate at 0 or VDDA (project) | sink_startup.err_lsb | within 0.5 LSB | core | -0.0006 to 0.0026 | -0.0012 to 0.0018 | -0.0010 to 0.0012 |
| range_change_b_to_a, 1 and 20 pF (project) | range_b_to_a.err_190 | within 2 LSB | core | -0.2 | -0.2, 0.8 | -0.2 |
| range_change_a_to_b, 1 and 20 pF (project) | range_a_to_b.err_9p5 | within 2 LSB | core | 0.8 | -0.2 | -0.2 |
| back_to_back, 190 pA twice (project) | back_to_back.code_step | within 0.5 LSB | core | | 0 | |
| back_to_back_fraction (project) | back_to_back.frac_step | within 0.25 LSB | core | | 0 | |
| range_a_small_input, 0.1 pF (project) | range_a.err_190 | within 2 LSB | core | 0.8 | -0.2 | -0.2 |
| range_b_added_leakage, 50 fA (project) | range_b.frac_err_9p5 | within 2 LSB | core | | | -1.51 |
| range_a_mismatch, 8 samples (project) | range_a.err_190 | within 2 LSB | core | -0.2 to 0.8 | | |
| zero_cycle_mismatch, 8 samples (project) | zero_b.leak_pa | within 0.5 pA | core | 0.026 to 0.105 | | |
| range_b_0p1pa, 2pa, 8pa (project) | range_b_low.err_* | within 2 LSB | core | 0.44, 0.8, 0.2 | -0.56, -0.2, 0.2 | -0.56, -0.2, -0.8 |
| input_esd_leakage, IN at vref and 15 mV either side (project) | input_esd.i_in_fa | at most 5 fA | extracted | 0.26 | 0.025 | 1.85 |
| input_esd_path_up, input_esd_path_down, 10 mA, supplies at 0 V (project) | input_esd.v_path_up, v_path_down | 0.5 to 7 V, -25 to -12 V | extracted | 6.16, -20.2 | 6.18, -20.0 | 6.13, -20.4 |
| dark_zero_0p5pa, 5pa, 9p5pa, 0.3 pA more at IN (project) | range_b_dark.err_* | within 2 LSB | core | | | -0.8, -1, -0.2 |
| dark_zero_flag (project) | range_b_dark.n0_dark | high | core | | | 1 |
| negative_input_code, under, recovery, -20 pA then 100 pA (project) | range_a_negative.code_minus20, under_minus20, err_100 | 0, high, within 2 LSB | core | 0, 1, 0 | | |
| logic_reset_idle (project) | logic.reset_not_idle | 0 | RTL | 0 | | |
| sink_noise, range A, 20 pF on iref (project, estimate) | noise.sink_lsb | at most 1 LSB | extracted | 0.51 | 0.57 | 0.45 |
| conversion_noise_a, conversion_noise_b, 20 pF on iref (project, estimate) | noise.conversion_lsb | at most 2.5 LSB (A), 1.2 LSB (B) | extracted | 2.24, 1.03 | 2.18, 0.99 | 2.29, 1.05 |
| ota_noise_share (stretch, estimate) | noise.ota_uv | at most 10.2 uV | extracted | 25.5 to 28.2 | 24.2 to 27.0 | 26.5 to 29.1 |
| conversion_noise, 20 pF on iref (stretch, estimate) | noise.conversion_lsb | at most 2 LSB | extracted | 2.24 (A), 1.03 (B) | 2.18, 0.99 | 2.29, 1.05 |

Every row is met. The stretch rows ota_noise_share and conversion_noise (2 LSB a code)
are missed and stand in signoff/pending with R20 (the core is not drawn). The range
errors move by whole counts because N1 and N0 are both counted: the code error is the
ideal fraction (12.8, 128, 243.2, or 2.56, 51.2, 204.8 in range_b_low) plus up to one
count either way. The conversion benches also print the error before the counters round
it (frac_err_*), from the comparator edges: -0.12 LSB at 190 pA and -0.14 LSB at 9.5 pA
at tt. In range B at tt the model's N0 is one count above the transistors' (20 against
19), so its code is one lower, while the fractions agree within 0.004 count: the count
boundary falls between them, and the benches' clock bridge can see a rising edge up to
one time step late (doc/design_notes.md, Channel simulation). N0 was 20 to 22 in range A
and 18 to 21 in range B. The dark zero with 0.3 pA at IN read N0 = 26 at ff_hot, 8
counts above the normal zero of range_b there, as 0.3 pA is 7.7 counts. Each drawn block
also passes its own configuration (signoff/input_esd.toml, ota.toml, cap_bank.toml,
switches.toml, sink.toml): DRC, LVS and its rows on the extracted block. The same run
planted five faults, and each was caught by the row it aims at: a slipped letter in the
OTA pair order (LVS of signoff/ota.toml), the sink's dump steered by the wrong gate
(sink_accuracy), a comparator bias device drawn ten times too long
(model_comparator_delay_a on model_blocks, 1.8 to 2.2 us), an idle range change that
keeps N0 (logic_bench) and a dark zero that opens the input at its reset release
(logic_bench).

The datasheet, doc/datasheet.md, describes the design and shows the plots.

## Using it

Two commands do the set-up and the checks on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the sequencer library and runs a range A conversion at tt, printing the codes |
| `make test` | what CI runs: builds everything, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending and runs the project's own tests |

Longer runs stay outside CI and their results are recorded in the docs:

| command | what it does | recorded in |
|---|---|---|
| `make layout` | draws input_esd, the OTA, capacitor bank, switches and sink into build/gds/ with KLayout | |
| `make flow` | takes the sequencer through the kit's OpenROAD flow and prints its slack, violations and current | doc/datasheet.md |
| `make plots` | runs the model, range_a, loop and zero_b benches and draws the datasheet's plots into doc/plots/ (installs matplotlib) | doc/datasheet.md |
| `make crossings` | each block's shortest bench at the crossings of the corner ranges | doc/crossings.md |
| `make gmin-rerun` | the off-state currents into SUM at gmin 1e-18 and 1e-20 | doc/design_review.rst (R11) |
| `make review-runs` | a zero cycle and a conversion in range B, then range A, at ff_hot | doc/design_review.rst (R4) |
| `make pad-contrast` | the kit's analog pad (sg13g2_IOPadAnalog) in input_esd's place (review/jujrad.pad.toml): its current out of IN at vref, and range A at 10, 100 and 190 pA at tt and ff_hot, about 6 minutes on one core | doc/datasheet.md |

The project needs `signoff`, the project's sign-off command, installed on the
machine with ngspice 45, Verilator, Icarus Verilog, KLayout, Python 3, the IHP SG13G2
kit under `$PDK_ROOT` and the OpenROAD flow scripts with OpenROAD and Yosys under
`$FLOW_HOME`. CI puts pytest into a virtual environment in build/venv. Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed
off. `SIGNOFF OPEN` means every miss is listed in signoff/pending, which CI
prints.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/channel.spice wires them |
| layout/ | layout/draw.py, run by KLayout, and one drawing script for each drawn block |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the channel |
| benches/ | ngspice decks and Icarus testbenches run by signoff |
| measure/ | the measurement scripts: the model bench, the logic bench runner, INL and the plots |
| flow/ | the sequencer's OpenROAD configuration, constraints and flow script |
| signoff/ | the channel's configuration, one analog configuration for each drawn block, the locked limits (an unchanged copy) and the pending list |
| crossings/, review/ | configurations of the runs outside CI |
| tests/ | the project's own tests, cases/ for inputs written here and faults/ for planted bugs |
| doc/ | design review findings, design notes, the crossings table, the datasheet and its plots (doc/plots/, made by `make plots`) |
