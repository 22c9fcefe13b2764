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
removed digitally.

```
 sensor                        +------ cap_bank: 50 fF, +80 fF in range B -------+
 I || 1.15e13 || 10 pF         +------ reset T-switch, mid node held at vref ----+
   |                           |                                                  |
  in --[input switch]-- sum ---+--(-) ota, folded cascode ------------- out ------+--(+) comparator -- level_down -- comp
                               |   (+) vref                                          (-) vth = vref + 60 mV
                               +--[steering sink]-- iref pin (bench 200 pA or 10 pA)
                                        dump -> vref
 sequencer (SystemVerilog in d_cosim) -- kit buffers -- level_up -- reset, input, steer, range
```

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

## Using it

Two commands do the set-up and the checks on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the sequencer library and runs a range A conversion at tt, printing the codes |
| `make test` | what CI runs: builds everything, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending and runs the project's own tests |

Longer runs stay outside CI and their results are recorded in the docs:

| command | what it does | recorded in |
|---|---|---|
| `make layout` | draws the OTA, capacitor bank, switches and sink into build/gds/ with KLayout | |
| `make crossings` | each block's shortest bench at the crossings of the corner ranges | doc/crossings.md |
| `make gmin-rerun` | the off-state currents into SUM at gmin 1e-18 and 1e-20 | doc/design_review.rst (R11) |
| `make review-runs` | a zero cycle and a conversion in range B, then range A, at ff_hot | doc/design_review.rst (R4) |

The project needs `signoff`, the project's sign-off command, installed on the
machine with ngspice 45, Verilator, Icarus Verilog, KLayout and the IHP SG13G2 kit
under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed
off. `SIGNOFF OPEN` means every miss is listed in signoff/pending, which CI
prints.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/channel.spice wires them |
| layout/ | layout/draw.py, run by KLayout, and one drawing script for each drawn block |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks run by signoff |
| signoff/ | the channel's configuration, one analog configuration for each drawn block, the locked limits (an unchanged copy) and the pending list |
| crossings/, review/ | configurations of the runs outside CI |
| tests/ | the project's own tests, cases/ for inputs written here and faults/ for planted bugs |
| doc/ | design review findings, design notes, the crossings table and the datasheet |
