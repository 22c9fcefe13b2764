# jujrad datasheet

jujrad is a current-input dual-slope converter for one channel of a diamond
dosimeter readout. The sensor current is integrated on a MIM capacitor for 256
counts and then removed by a bench reference current of the same full scale while
a 9-bit counter runs. A zero cycle with the sensor disconnected runs first in each
range, and its count N0 (pedestal, offsets and the constant part of the leakage)
is subtracted from every conversion that follows. The OTA, the capacitor bank, the
switches and the sink are drawn, and the channel simulates them extracted (C only);
the comparator, the level shifters and the wiring between blocks stay schematic with
estimated loads. Every figure below names the view and the run that made it.

## Operation

| range | full scale | clock | feedback | LSB | ideal code |
|---|---|---|---|---|---|
| A | 200 pA | 1 MHz | 50 fF | 0.781 pA | 256 Iin / 200 pA |
| B | 10 pA | 20 kHz | 130 fF | 0.039 pA | 256 Iin / 10 pA |

A start pulse runs the sequence below. The range is latched at start. When the
range has no valid N0, or the zero pin is high, the zero cycle runs first and the
conversion follows at once.

| phase | counts | reset switch | input switch | sink to |
|---|---|---|---|---|
| idle | any | closed | on | dump |
| zero reset | 32 | closed | off | dump |
| zero integrate | 256 | open | off | dump |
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

After rst_n, and after any change of range_b (idle or busy), both N0 are dropped
and the sequencer waits 1536 counts in range A or 640 in range B, so that the sink
reaches its new operating point. A change during a sequence aborts it.

## Reference sink

The bench reference is drawn straight out of the iref pin through a cascode, and a
steering pair passes it either to SUM or to the dump node at vref, so no mirror
ratio enters the gain. The cascode is regulated: an amplifier of about 40 dB holds
the pin at an internal level of about 0.62 V, so the pin moves under 1 mV between
the ranges and only the cascode gate moves. The loop keeps at least 67 degrees of
phase margin (extracted, every corner) with 0 to 20 pF on the pin besides the
sink's own 2 pF, and a range change with 20 pF on the pin settles within the wait.
20 pF is the largest pin capacitance shown by the range-change runs.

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
| in | analog | near vref | sensor, return at vref |
| vref | analog | 1.8 V | integrator reference and dump node |
| vth | analog | vref + 60 mV | comparator threshold, sets the pedestal of about 16 counts |
| iref | analog | about 0.62 V, held by the sink | bench reference sink, 200 pA or 10 pA, up to 20 pF shown |
| ibias | analog | vdda less one PMOS Vgs | 1 uA drawn from the pin |
| vgoff | analog | 2.8 V | off level of the PMOS gates on SUM |
| vdda, vssa | supply | 3.0 to 3.6 V | sg13_hv MOS |
| vddd, vssd | supply | 1.08 to 1.32 V | kit buffers and level shifter inputs |
| clk, rst_n, start, zero, range_b | logic in | vddd | |
| code[7:0], n0[8:0], valid, over, zero_bad, busy | logic out | vddd | |

## Blocks

The block figures come from `signoff sim signoff/jujrad.toml BENCH --corner tt` of
the loop, switches, sink, comparator and level_shift benches on 2026-12-23. The
OTA's 20 uA is the exception: it was read from a scratch operating-point deck that
is not in the project.

| block | content | figure at tt |
|---|---|---|
| ota | NMOS-input folded cascode, both cascodes gain-boosted, 1 pF across the inputs | 20 uA, A0 119.7 dB, gm 116 uS |
| cap_bank | cap_cmim 50 fF SUM to OUT, 80 fF SUM to x | |
| switches | reset T-switch with mid node at vref, PMOS input switch with dummy, range switches | edge charge 0.003 fC, 0.33 fA off at SUM |
| sink | steering NMOS pair into a long cascode on the iref pin | error -0.02 % |
| comparator | NMOS pair, PMOS second stage, output inverter | 2.6 uA, 307 ns delay at 4 mV/us |
| level_up | cross-coupled HV latch with output inverters | 0.7 ns rise, 1.3 ns fall, 0.06 ns skew |
| level_down | two HV inverters on vddd | 0.3 ns |

## Results

All figures are on the schematic (no block is drawn yet), from `signoff sim
signoff/jujrad.toml BENCH` on 2026-12-23 with the configuration of this commit;
`make test` runs the same benches through `signoff run`.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| range_a_10pa | range_a.err_10 | within 2 LSB | 0.2 | 0.2 | 0.2 |
| range_a_100pa, conversion_typical | range_a.err_100 | within 2 LSB | 0 | 0 | 0 |
| range_a_190pa | range_a.err_190 | within 2 LSB | -0.2 | -0.2 | -0.2 |
| range_b_0p5pa | range_b.err_0p5 | within 2 LSB | 0.2 | 0.2 | -0.8 |
| range_b_5pa | range_b.err_5 | within 2 LSB | 0 | 1 | -1 |
| range_b_9p5pa | range_b.err_9p5 | within 2 LSB | -0.2 | 0.8 | -1.2 |
| range_b_0p1pa (project row) | range_b_low.err_0p1 | within 2 LSB | 0.44 | 0.44 | -0.56 |
| range_b_2pa (project row) | range_b_low.err_2 | within 2 LSB | 0.8 | 0.8 | -0.2 |
| range_b_8pa (project row) | range_b_low.err_8 | within 2 LSB | 0.2 | 0.2 | -0.8 |
| zero_cycle_leakage (stretch 0.1 pA) | zero_b.leak_pa | within 0.5 pA | | | 0.093 |
| sink_accuracy, 20 mismatch samples | sink.error_pct | within 0.5 % | -0.021 to -0.002 | | |
| integrator_phase_margin, worst of cin 0 to 10 pF and both ranges | loop.pm_deg | at least 60 deg | 82.3 | 82.4 | 82.0 |
| reset_phase_margin (project row) | loop.pm_reset_deg | at least 60 deg | 75.5 | 74.3 | 75.3 |
| supply_current | range_a.supply_ua | at most 50 uA | 22.9 | | |
| input_off_charge (project row) | switches.q_input_off_fc | within 0.06 fC | 0.003 | 0.008 | -0.004 |
| sum_off_current (project row) | switches.i_sum_off_fa | at most 5 fA | | | 0.76 |
| model_agreement, model_inl, logic and flow rows | | | not built | | |

The range errors move by whole counts between corners because N1 and N0 are both
counted: the code error is the ideal fraction (12.8, 128, 243.2, or 2.56, 51.2,
204.8 in range_b_low) plus up to one count either way. N0 was 22 in range A and
19 to 21 in range B.

## Not yet shown

The layout of the OTA, capacitor bank, switches and sink is not drawn, so no
figure is extracted. The real-number model, the logic bench around it, the
OpenROAD flow of the sequencer, the noise estimate, the range-change and
back-to-back transistor runs and the 50 fA leakage run are not built. Each stands
in signoff/pending.
