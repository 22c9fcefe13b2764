# jujrad datasheet

jujrad is a current-input dual-slope converter for one channel of a diamond
dosimeter readout. The sensor current is integrated on a MIM capacitor for 256
counts and then removed by a bench reference current of the same full scale while
a 9-bit counter runs. A zero cycle runs first in each range, and its count N0
(pedestal, offsets and the constant part of the leakage) is subtracted from every
conversion that follows. The zero cycle normally runs with the sensor disconnected;
a dark zero keeps it connected, so that N0 also holds the sensor's dark current. The
sensor reaches the channel through input_esd, an input protection whose junctions on
IN sit at zero bias. input_esd, the OTA, the capacitor bank, the switches and the
sink are drawn, and the channel simulates them extracted (C only); the comparator,
the level shifters and the wiring between blocks stay schematic with estimated loads.
The sequencer is synthesisable SystemVerilog, simulated inside ngspice with the
transistors and taken through the kit's OpenROAD flow, and a real-number model of the
channel takes its parameters from the block benches at each corner. Every figure
below names the view and the run that made it.

## Operation

| range | full scale | clock | feedback | LSB | ideal code |
|---|---|---|---|---|---|
| A | 200 pA | 1 MHz | 50 fF | 0.781 pA | 256 Iin / 200 pA |
| B | 10 pA | 20 kHz | 130 fF | 0.039 pA | 256 Iin / 10 pA |

A start pulse runs the sequence below. The range is latched at start. When the
range has no valid N0, or the zero pin is high, the zero cycle runs first and the
conversion follows at once. With the dark pin high the zero cycle is a dark zero,
whose input stays on through its reset and integration exactly as in a conversion.

| phase | counts | reset switch | input switch | sink to |
|---|---|---|---|---|
| idle | any | closed | on | dump |
| zero reset | 32 | closed | off (on in a dark zero) | dump |
| zero integrate | 256 | open | off (on in a dark zero) | dump |
| zero gap | 1 | open | off | dump |
| zero de-integrate | N0, up to 511 | open | off | SUM |
| reset | 32 | closed | on | dump |
| integrate | 256 | open | on | dump |
| gap | 1 | open | off | dump |
| de-integrate | N1, up to 511 | open | off | SUM |

The code is N1 less N0, clamped to 0 to 255. A count N runs from the first
de-integration cycle to the cycle in which the twice-synchronised comparator is
first seen high, so N = ceil(t/T) + 2 for a crossing t after the sink steers.
The latency cancels in the code. The gap opens the input one count before the sink
steers, so no steering charge can reach the 10 pF sensor, and the zero cycle holds
the same gap so both cycles integrate leakage for 257 counts.

| output | meaning |
|---|---|
| code[7:0] | N1 less N0, clamped to 0 to 255, valid with valid |
| n1[8:0] | N1 of the last conversion |
| n0[8:0] | N0 of the latched range |
| valid | a conversion has finished since the last start |
| over | N1 reached 511, N0 was 511, or the difference passed 255 |
| under | the difference was negative, or the comparator was already high when the de-integration began (N1 = 1); the code is then 0 |
| zero_bad | the zero cycle found the comparator already high; that N0 is not marked valid |
| n0_dark | the latched range's N0 comes from a dark zero |
| busy | a sequence runs, or a start waits for the settle time |

under and n1 serve a dose sum. Noise spreads the codes of a small or zero input
around N1 = N0, and clamping the negative ones at 0 would bias a sum upward (by
0.84 LSB a code at zero input with 2.1 LSB rms of noise). A host that sums doses
should therefore take the signed N1 less N0 from n1 and n0, and read under as a
sign that the input went negative, for example a pad or a dark current larger than
the signal. A range A conversion of -20 pA ends at once with under set, code 0 and
N1 = 1, and the next conversion of 100 pA reads 128 (rows negative_input_*).

A dark zero is taken with the beam off. It applies once, to the start it comes
with, and forces a zero cycle even when the range holds a valid N0. Later starts
use that N0 until rst_n or a range change drops it; the next zero cycle is then a
normal one unless dark is high again, and n0_dark falls, so the host can tell. A
dark zero pays in range B, where a dark current of 1 pA is 25 LSB. In range A a dark
current well below 1 pA is less than a count, while a dark N0 samples the 10 pF
input as a conversion does and freezes about 2.1 LSB rms of noise into every code
that shares it (0.9 LSB in range B, bench noise). There a normal zero, and a dark
reference that the host averages from the n1 of several dark conversions, is the
better choice.

### Timing of the logic inputs

start passes three flops and zero, dark and range_b two. The sequence begins on
the fourth rising clock edge after start rises (the first edge that samples it
high counts as the first), when no settle wait runs. zero and dark count if any of
the three clocks around the one that first saw start found them high, so a board
may drive them together with start, as pulses of the same width; a pulse that ended
within one clock before start also counts. start must stay high for one clock and
low for one clock between pulses. A start taken during a sequence is dropped, not
queued, and busy shows when that is the case; since start is taken three clocks
after it rises, one that rises in the last three counts of a sequence runs the next.
A start during the settle wait is kept and runs when the wait ends. rst_n clears the
sequencer at once and is released through two flops, so that every flop leaves reset
on the same clock.

After rst_n, and after any change of range_b (idle or busy), both N0 are dropped
and the sequencer waits 1536 counts in range A or 640 in range B, so that the sink
reaches its new operating point. A change during a sequence aborts it. The wait is
counted in the clock of the new range, so at a change to range B the 20 kHz clock
and the 10 pA reference must be running before range_b rises, or the wait runs at
1 MHz and lasts 0.64 ms instead of 32 ms. At a change to range A the order is free,
as a wait counted at 20 kHz only lasts longer.

## Reference sink

The bench reference is drawn straight out of the iref pin through a cascode, and a
steering pair passes it either to SUM or to the dump node at vref, so no mirror
ratio enters the gain. The cascode is regulated: an amplifier of about 38 dB holds
the pin at an internal level of 0.52 to 0.63 V over the corners, so the pin moves
about 1 to 2 mV between the ranges and only the cascode gate moves. The loop keeps
about 90 degrees of phase margin (extracted, every corner) with 0 to 20 pF on the pin
besides the sink's own 2 pF, and a range change with 20 or 100 pF on the pin settles
within the wait. 100 pF is the largest pin capacitance shown by the range-change runs:
`make range-change-100p` at commit b079376 (the sink drawn with segmented resistors,
electrically the same) read -0.2, -0.2 and 0.8 LSB at 190 pA after a change from range
B (tt, ss_cold, ff_hot) and -0.2 LSB at 9.5 pA after a change from range A at all three.

Within the loop bandwidth the pin follows the amplifier's input noise, and every
movement of the pin is charge drawn through SUM. The amplifier is therefore built for
low noise. Its PMOS pair (two 320 by 2 um devices in 16 fingers, interdigitated) runs
at 3 uA a side in weak inversion, the level device XN4 (160 by 8 um) takes 3 uA from
vref through a poly resistor, and the NMOS mirror is 8 by 40 um in strong inversion,
so its transconductance is a fifth of the pair's. A 2.9 Mohm poly resistor across the
amplifier's outputs sets the gain, because the long devices alone gave 65 dB and a
loop five times faster. The sink draws 6.9 uA from VDDA and 2.9 uA from vref.

At power-up a replica of the cascode clamps the gate's upper swing, so a pin that
starts low does not overshoot. A pin that starts high, up to VDDA, is pulled down
within microseconds by a transistor that only conducts while the amplifier holds
the gate near ground, which never happens in regulation. The reference itself
must be a sink of 200 pA or 10 pA with a compliance down to about 0.5 V; its
output resistance must stay above 1e15 ohm, because a lower one is a gain error in
range B.

## Pins

| pin | kind | level | use |
|---|---|---|---|
| in | analog | near vref | sensor, return at vref; through input_esd, under 5 fA at ff_hot |
| vref | analog | 1.8 V | integrator reference, dump node, input_esd's guard and the sink's level (2.9 uA) |
| vth | analog | vref + 60 mV | comparator threshold, sets the pedestal of about 16 counts |
| iref | analog | 0.52 to 0.63 V, held by the sink | bench reference sink, 200 pA or 10 pA, up to 100 pF shown |
| ibias | analog | vdda less one PMOS Vgs | 1 uA drawn from the pin |
| vgoff | analog | 2.8 V | off level of the PMOS gates on SUM |
| vdda, vssa | supply | 3.0 to 3.6 V | sg13_hv MOS |
| vddd, vssd | supply | 1.08 to 1.32 V | kit buffers and level shifter inputs |
| clk, rst_n, start, zero, dark, range_b | logic in | vddd | start, zero, dark and range_b synchronised inside |
| code[7:0], n0[8:0], n1[8:0], valid, over, under, zero_bad, n0_dark, busy | logic out | vddd | |

## Input protection

A chip puts a bond pad and its ESD protection on the in pin. The kit's analog pad
(sg13g2_IOPadAnalog) puts n+ to substrate diodes there, which at 1.8 V draw 427 pA
out of IN at tt and 629 pA at ff_hot (the contrast run below), more than range A's
full scale. The zero cycle opens the input and never sees that current, so every
range A code reads 0 (with under set). input_esd protects the pin without that leak.
The only junction on IN is the p+ of XD1 (400 um2) in an n-well tied to vref, the
guard, so XD1 sees only the millivolts by which IN floats while the input is off. A
1 kohm poly resistor over the guard well leads on to the input switch. XD3 clamps the
guard to vdda and XD4 to vssa, and their leakage comes from the vref pin. The table
is from the CI run of the results below, on the extracted block.

| figure | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| current into IN, IN at vref or 15 mV either side (row input_esd_leakage, at most 5 fA) | 0.26 fA | 0.025 fA | 1.85 fA | extracted |
| IN with 10 mA forced in, supplies at 0 V (row input_esd_path_up, 0.5 to 7 V) | 6.16 V | 6.18 V | 6.13 V | extracted |
| IN with 10 mA drawn out, supplies at 0 V (row input_esd_path_down, -25 to -12 V) | -20.2 V | -20.0 V | -20.4 V | extracted |

The last two rows are a DC path check, not an ESD qualification. Current into IN
flows through XD1 into the guard and on to vdda and the vref pin, and IN rises by
XD1's forward drop, about 5.2 V at 10 mA in the kit's model, which gives the antenna
diode a large series resistance. Current drawn out of IN finds no junction that
conducts forward, so IN falls until XD1 breaks down (12.1 V in the model). The
negative direction is left to the chip's pad ring.

The contrast run (`make pad-contrast`, review/jujrad.pad.toml) puts the kit's pad in
input_esd's place and runs range A at tt and ff_hot (core view, the pad as the kit's
schematic). At commit ebc135d (2026-12-23, about 6 minutes on one core) it read the
first two rows below; the input_esd rows are from the CI run of the results below
(input_esd bench, i_mid_fa, and range_a).

| input | corner | current at IN = vref | codes at 10, 100, 190 pA | under |
|---|---|---|---|---|
| kit's analog pad | tt | 427.5 pA out of IN | 0, 0, 0 | 1, 1, 1 |
| kit's analog pad | ff_hot | 629.3 pA out of IN | 0, 0, 0 | 1, 1, 1 |
| input_esd | tt | 0.007 fA into IN | 13, 128, 243 | 0, 0, 0 |
| input_esd | ff_hot | 0.0009 fA into IN | 13, 128, 243 | 0, 0, 0 |

## Blocks

The figures of the four drawn blocks and the comparator's delay and offset are from
the CI run of the results below (the model bench at tt), the drawn blocks extracted.
The comparator's current and the level shifter figures are from `signoff sim
signoff/jujrad.toml BENCH --corner tt` of the comparator and level_shift benches on
2026-12-23 (schematic; these blocks did not change since). The OTA's 20 uA and the
sink's currents were read from scratch operating-point decks that are not in the project.

| block | content | figure at tt |
|---|---|---|
| input_esd | 400 um2 p+ diode from IN to a guard well at vref, 1 kohm poly resistor to the input switch, guard clamps to vdda and vssa | 1.85 fA into IN at 15 mV from vref at ff_hot (input_esd_leakage, extracted) |
| ota | NMOS-input folded cascode, both cascodes gain-boosted, 1 pF across the inputs | 20 uA, A0 119.7 dB (119.2 to 119.8 over the corners) |
| cap_bank | cap_cmim 50 fF SUM to OUT, 80 fF SUM to x | 50.8 fF and 131 fF (45.9 and 119 fF at ff_hot, cap bcs) |
| switches | reset T-switch with mid node at vref, PMOS input switch with dummy, range switches | input-off charge behind input_esd -0.0013 fC, reset kick 0.55 fC, 0.76 fA off at SUM at ff_hot |
| sink | steering NMOS pair, cascode regulated by a low-noise amplifier with gate clamp and pull-down, 2 pF on the pin | 6.9 uA from VDDA and 2.9 uA from vref (operating point, schematic); lost current and Rout under Results |
| comparator | NMOS pair, PMOS second stage, output inverter | 2.6 uA, 305 ns from the crossing to the logic input at 4 mV/us, 0.05 mV systematic offset |
| level_up | cross-coupled HV latch with output inverters | 0.7 ns rise, 1.3 ns fall, 0.06 ns skew |
| level_down | two HV inverters on vddd | 0.3 ns |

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

## Transfer curve and linearity

![Range A transfer curve of the model with the transistor codes](plots/transfer.png)

![Range A INL of the model](plots/inl.png)

The model bench sweeps range A at 16 points per LSB on the N0 of its zero cycle and
places each code edge midway between the points around it. Against the line through
the first and last edge, the INL is within 0.04 LSB at every corner and the DNL within
0.07 LSB, which is the sweep's own resolution. The only term of the model that bends
the curve within full scale, the sink's output resistance, moves it by far less.
At 10, 100 and 190 pA the transistors give 13, 128 and 243, as the model does. Both plots were drawn by `make plots` at commit a15af8b (tt; the working tree differed from it only in this datasheet).

## Integrator loop gain

![Loop gain with either feedback capacitor](plots/loop_gain.png)

The loop gain of the integrate phase, by Tian's method on the extracted OTA, bank and
switches at tt (`make plots` at commit a15af8b), crosses 0 dB at 6.2 MHz with 85 degrees
of margin in range A and at 9.1 MHz with 83 degrees in range B, with nothing at the
input. 10 pF at the input moves the crossing down to 0.9 and 1.5 MHz, with more margin.
The reset loop, where the T-switch closes the OTA at unity, is the tighter case, with
at least 74.6 degrees over the corners (reset_phase_margin).

## Zero cycle over temperature

![Range B zero-cycle figure over 0 to 50 C](plots/zero_cycle.png)

The range B zero-cycle figure (N0 less the pedestal and the synchroniser latency, as
an input current) stays between 0.026 and 0.047 pA from 0 to 50 C at the three corners'
process and supply (`make plots` at commit a15af8b, core view). N0 moves by whole counts
of 0.039 pA, so the figure shows the pedestal's fraction of a count, and the leakage at
SUM stays below one count over the whole range.

## Real-number model

model/channel.sv models the analog channel for the unchanged sequencer in Icarus. Every
current is constant between switch events, so OUT moves on a straight line in each
phase and the comparator edge is scheduled at the computed crossing plus its delay.

| term | equation | parameter from |
|---|---|---|
| integrator | dVout/dt = -(Iin s_in + Ileak + Idump (1 - s_steer) - Isink s_steer) / Cf, within 0.6 to 2.0 V | cap_bank bench (Cf), switches_off (Ileak), sink_dc (Idump) |
| reset | Vout = Vref + Vos_ota while closed, then -Qkick / Cf at release | switches bench |
| SUM | Vsum = Vref + Vos_ota + (Iin + Idark) / gm in reset with the input on, Vref + Vos_ota - (Vout - Vref - Vos_ota) / A0 - (dVout/dt) / (2 pi fu) after release | loop bench (A0 and gm open loop, fu in the integrate copy with 10 pF at the input, each range) |
| input-off | +(Cin (Vsum at input-off - Vsum at release) - Qinput_off) / Cf | loop bench, switches bench |
| steering | -Qsteer / Cf as the sink turns to SUM | sink bench |
| sink | Isink = Iref - Ilost + (Vsum - Vref) / Rout | sink_dc bench, operating point and .tf |
| comparator | trips at Vth + Vos_comp, td later | comparator bench at each range's ramp |
| dark current | Idark flows with Iin while the input is on | a parameter, 0 in the model bench; the logic bench's dark run sets 0.5 LSB of range B |

Idump is the sink's leakage into SUM while it is steered to the dump. Steered to SUM,
its leakage there is part of Ilost, so the model counts it in that phase only. The
input-off term is the charge the 10 pF sensor keeps when the input opens. In reset the
OTA sinks the input current through the closed switch, which lifts SUM by Iin/gm. After
release SUM lags OUT's ramp by (dVout/dt)/(2 pi fu), where fu is the OTA's unity-gain
frequency as the integrator loads it (178 MHz in range A and 96 MHz in range B at tt),
not the loop's crossover. At 100 pA in range A the lag is worth 0.09 count and the
reset lift 0.04 count, the other way.

The model bench (`python3 -m measure.model_bench`, a command bench of the channel's
configuration) runs these block decks at its own corner on the same extracted netlists
as the channel, a transistor zero cycle and conversion in each range beside them (100 pA
in range A, 9.5 pA in range B after a range B zero cycle), and the model with the
parameters it read. Codes at 100 pA in range A agree even for a model left at its
defaults, so the bench also compares the fractional counts before the counters round
them: the comparator edge less the steering edge in counts, less the zero cycle's, less
the ideal count, which on transistors is the conversion decks' frac_err. The rows
model_fraction_agreement and model_fraction_agreement_b bound the difference within 0.1
count, and model_agreement_b the range B codes within one. The rows on the model's
parameters, and the fault that moves one, read a second command bench, model_blocks
(`python3 -m measure.model_bench --blocks`): the same block decks and the model, without
the transistor conversions. The transistor fraction moves
with the simulator's time step by a few hundredths of a count in range A and up to about
0.05 count in range B, so these two decks take 20 ns and 0.5 us steps, five and ten
times finer than the range benches.

The model bench in the `.ci/run` of commit ad0aade (the Results below) gave these
figures. Fractions are in counts.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_frac_100 | -0.081 | -0.077 | -0.097 |
| transistor_frac_100 | -0.053 | -0.054 | -0.076 |
| frac_diff_a (within 0.1) | -0.028 | -0.023 | -0.021 |
| model_code_9p5, transistor_code_9p5 | 243, 244 | 243, 243 | 243, 243 |
| model_n0_b, transistor_n0_b | 20, 19 | 21, 21 | 18, 18 |
| model_frac_9p5 | -0.112 | -0.074 | -0.337 |
| transistor_frac_9p5 | -0.108 | -0.070 | -0.331 |
| frac_diff_b (within 0.1) | -0.004 | -0.004 | -0.006 |
| fu_a_mhz, fu_b_mhz | 178, 96 | 177, 94 | 181, 99 |
| ilost_fa | -3.4 | -2.0 | -12.1 |

The ff_hot fraction in range B is mostly the sink's lost current, 12.1 fA, which the
model carries as measured at 200 pA (12.0 fA at 10 pA in a scratch copy of sink_dc). An
earlier run read the transistors' range B fraction 0.05 to 0.12 count away from the
model's: the pin capacitor's top plate then sat on the pin, and the kit's 55 mohm in
series with it turned round-off into a few fA at the pin in every transient
(doc/design_notes.md). In range A the model's code and N0 equal the transistors' at
every corner (128, and N0 of 21, 22 and 20). In range B at tt the model's N0 is one
count higher (20 against 19), so its code is one lower, within the row's one count.

The steering charge cancels in the code, like the kick. A first model without it, and
with the kick taken from ideal reset edges, read N0 2 to 5 counts low while its codes
agreed. The output swing of 0.6 to 2.0 V is the OTA's design figure at ss_cold, not a
measured one, and binds only above full scale.

The model's INL holds only two terms that are not linear in the input: the sink's
output resistance, through which the sink current follows SUM as OUT moves it over A0,
and the output swing limits. Every other term is an offset (leakage, charge steps,
offsets and delays) or scales with the input current (lost current, finite gain, lag
and the reset lift), so the model's transfer curve is otherwise linear by construction,
and its inl_lsb reads the sweep's resolution. It does not follow the OTA's gain as it
changes with OUT, about 119 dB at 1.8 V and 123 dB at 1.0 V at tt.

## Sequencer and flow

The sequencer is checked in Icarus by the logic bench, around the channel model with
its ideal parameters and a comparator delay of 0.3 count (1865 checks, 0 failures
in three runs): codes in both ranges within one count of 256 Iin/Iref from zero to full
scale, over, under and zero_bad, n1 against the de-integration count, the window and
gap counts, the settle wait after rst_n and after every change of range_b (idle, busy
and toggled back), one N0 for each range, and starts while busy. A third run puts
0.5 LSB of range B dark current at IN: a dark zero removes it from the codes that
follow, a normal zero after it does not, a dark zero runs with zero low and a valid
N0, a range change and back after a dark zero brings a normal zero and drops
n0_dark, and dark raised in the same clock as start, or a fraction of a clock before
or after it, still gives a dark zero. The reset test starts every flop at x and finds
no output bit unknown after two clocks of rst_n, and the reset switch closed, the
input on and the sink at the dump from the moment rst_n falls.

The kit's stock OpenROAD flow (flow/run.py, also `make flow`) takes the sequencer to
a routed block of 550 cells, 9996 um2 of cells in a core of 21936 um2, with no
routing violation. With a 10 MHz clock, ten
times the fastest product clock, a 5 % derate and 0.1 ns of clock uncertainty for
setup and hold, the worst setup slack is 78.3 ns (slow corner) and the worst hold
slack 0.059 ns (fast corner). comp, range_b, start, zero and dark are declared
asynchronous to their first flop, which their synchronisers make true.

## Supply

The supply_current row, 28.6 uA at tt (the .ci/run of commit ad0aade), is the current from VDDA and VDDD over a range A
conversion on transistors, with the bench reference excluded. The sequencer runs inside
ngspice through d_cosim and draws nothing there. OpenROAD's power report of the routed
sequencer at a 1 MHz clock, with the typical Liberty and the tool's default switching
activity, estimates 8.6 uA from VDDD at 1.2 V (the flow bench's sequencer_ua). With that
estimate the channel draws about 37 uA. The sink's level takes a further 2.9 uA from
the vref pin, which the row does not count.

## Noise estimate

Transient runs are noiseless, so the noise of a code is an estimate from .noise. The
noise bench writes the spectra and measure/noise.py weights each window as a charge
difference, 2 C^2 times the integral of S(f) (1 - cos 2 pi f T). A code holds these
terms:

- the 10 pF input, sampled at reset release and at input-off 256 counts later;
- the charge the sink draws out of SUM while the pin moves, over a full-scale
  de-integration (256 + N0 counts) and over the zero cycle's (N0 counts, frozen into
  every code until the next zero);
- the shot noise of the reference over both de-integrations and of the sensor over
  the integration.

The sink's terms are read from the spectrum of its current into a held SUM. For a pin
capacitance to ground that equals C times the pin's movement, which the bench also
prints (pin_voltage_lsb). With the rebuilt sink the pin voltage also carries charge
that the amplifier's output couples through its input device's gate capacitance,
which never passes the cascode, so C times the pin voltage reads higher. The
comparator's noise is not included.

Figures in LSB rms from the .ci/run of commit ad0aade on a clean clone (extracted
core, 20 pF on the iref pin, after a normal zero), the run of the Results above.

| term | A tt | A ss_cold | A ff_hot | B tt | B ss_cold | B ff_hot |
|---|---|---|---|---|---|---|
| input samples (and a dark N0's frozen term) | 2.08 | 1.99 | 2.14 | 0.92 | 0.88 | 0.95 |
| sink, de-integration | 0.44 | 0.49 | 0.41 | 0.16 | 0.16 | 0.16 |
| sink, zero cycle | 0.24 | 0.31 | 0.19 | 0.09 | 0.10 | 0.09 |
| sink share (row sink_noise, range A, at most 1) | 0.51 | 0.57 | 0.45 | 0.18 | 0.18 | 0.18 |
| reference shot, de-integration and zero | 0.47, 0.13 | 0.47, 0.13 | 0.47, 0.13 | 0.30, 0.08 | 0.30, 0.08 | 0.30, 0.08 |
| sensor shot, full scale | 0.45 | 0.45 | 0.45 | 0.29 | 0.29 | 0.29 |
| whole code (rows at most 2.5 and 1.2) | 2.24 | 2.18 | 2.29 | 1.03 | 0.99 | 1.05 |
| with 100 pF on the pin: sink share, whole code | 1.06, 2.42 | 1.26, 2.45 | 0.86, 2.40 | 0.52, 1.14 | 0.56, 1.13 | 0.48, 1.14 |

The input samples dominate. The OTA raises them above the kT/C floor of 0.29 fC (1.44
LSB in range A), and its share stays above the aim of half the floor (R9, in
signoff/pending). The first regulated sink gave 6.3 LSB over the de-integration and
2.8 LSB over the zero cycle in range A, 80 % of it the flicker of its small mirror;
the rebuilt one spends 9.8 uA on a large weak-inversion pair and level device. By
device (`make noise-devices`, schematic, tt) the level device XN4, the pair halves XP3
and XP4 and the cascode XN3 each make about a fifth of the sink's share in range A. A
dark zero freezes the input term into every code that shares it (dark_n0_lsb, as in
the first row), so dark zeros pay off in range B, where a dark current is worth up to
25 LSB.

## Layout

input_esd, the OTA, the capacitor bank, the switches and the sink are drawn by
layout/draw.py and one script a block, with the kit's PCells, every wire at
coordinates written in the script. Each block
passes the kit's KLayout DRC deck and the LVS match in a configuration of its own
(signoff/CELL.toml), and the channel simulates the C-only extraction. The comparator,
the level shifters and the wiring between the blocks are not drawn, so the channel
keeps its estimated loads of 20 fF on SUM and on OUT.

| block | size | placement |
|---|---|---|
| ota | 89.7 by 51.1 um | input pair in one row, fingers ABBAABBAAB with a dummy at each end; mirrors and folding sources ABBA; each booster beside the cascode it drives; 1 pF MIM beside the pair |
| cap_bank | 20.5 by 12.9 um | 50 fF and 80 fF MIM side by side, top plates on SUM |
| switches | 17.7 by 13.7 um | XP4, XP5 and XP1 side by side in one n-well at vref; VDDA PMOS in a well of their own; SUM on Metal1 with vref beside it and every gate pad facing away |
| sink | 93.3 by 105.4 um | pair XP3/XP4 in one row ABBAABBAABBAABBA with an end dummy each side, in one n-well with the tail; mirror side by side below, then XN4; XR1 and XR2 as rhigh serpentines of 4 and 26 segments beside the 2 pF MIM, its bottom plate on the pin and its top plate on the ring; steering pair sharing c with the cascode in the bottom corner |
| input_esd | 85.2 by 33.7 um | XD1 (p+ on IN) and XD4 in one guard well at vref with the poly resistor over it; XD3 in a separate vdda well 3 um away; diode areas covered in Metal1 and tied to Metal2 buses; substrate ring |

The extracted switches couple 34 aF from ing, 25 aF from rst and rstgb and 15 aF from
ingb to SUM, so the 2.8 V step of rstgb at reset release moves 0.07 fC. The input
switch was trimmed on the extracted netlist, with input_esd's 1 kohm in front of it,
to 0.68 um. The pictures below were drawn
from build/gds by `make plots` at commit a15af8b, the sink as rebuilt for noise with its
pin capacitor's bottom plate on the pin.

![OTA](plots/layout_ota.png)

![Capacitor bank](plots/layout_cap_bank.png)

![Switches](plots/layout_switches.png)

![Sink](plots/layout_sink.png)

![Input protection](plots/layout_input_esd.png)

## Limitations

- The noise estimate misses the OTA's aim of half the kT/C floor (R9). A full-scale range A
  code carries about 2.2 to 2.3 LSB rms with 20 pF on the iref pin, and about 2.4 LSB
  with 100 pF.
- The comparator and the level shifters are not drawn, and the wiring between the
  blocks is an estimate.
- input_esd gives IN no forward path for a negative zap; IN falls to XD1's reverse
  breakdown. The path check is a DC check of the paths, not an ESD qualification.
- The sequencer's supply current is an estimate from the flow's power report.
- The model's output swing is the OTA's design figure, not a measured one.
- The transistor fractions that the model is judged against move with the simulator's
  time step by up to about 0.05 count in range B, half of the model rows' 0.1 count.
