# Design notes

Each entry is a failure met while building the channel, with its cause and the fix
that was kept.

## Integrator OTA

- **Open-loop gain read 99 dB instead of 113 dB.** The bench set the DC point through
  a 1 GOhm resistor, which loaded OUT. The loop bench now closes DC through a large
  inductor in parallel with the resistor, and moving the resistor to 100 GOhm moves
  the margins by 0.01 degree.
- **A plain folded cascode stopped at 90 dB.** The HV devices' intrinsic gain is only
  100 to 800, and the mirror sat at 0.19 V. Both cascode types are now gain-boosted,
  which gives about 119 dB at every corner.
- **Boosting lost 20 dB.** MP3's gate was first tied to the output-side booster,
  which then steered the left branch through the folding node. MP3 has a matching
  booster of its own.
- **The reset loop was unstable (-15 degrees) with 150 fF of compensation.** The
  T-switch resistance (12 to 20 kOhm) and internal poles near 35 MHz ate the margin
  at unity feedback. A 1 pF MIM capacitor across the inputs and 1 um mirror devices
  give 74 degrees or more in reset.
- **Gain falls above 1.8 V at the output** (109 dB at 2.0 V). Impact ionisation in
  MN6 carries most of the output conductance there. A 2 um MN6 gained 1.5 dB and cost
  2 degrees of margin, so it was left at 1 um.
- **The loop bench's operating point failed at random under gmin 1e-18.** The PSP
  noise node of an off transistor is nearly floating. The loop bench alone uses
  rshunt 1e13, a 1 uA DC pair through the probe and an inductor DC path; the
  figures do not move with rshunt.

## Channel simulation

- **The plan's abstol of 1e-17 A could not run the channel.** Transients stopped with
  'timestep too small' at clock edges next to XSPICE events and ran twenty times
  slower where they did run. At 1e-15 A the range B runs at ff_hot still took 20
  minutes. The benches use abstol 1e-14 A and chgtol 1e-16 C: zero_b at ff_hot read
  0.092844 pA at 1e-15 A and 0.092909 pA at 1e-14 A, 0.07 fA apart, in 48 s instead of
  20 minutes, and the switch bench's edge charge moved by under 0.001 fC.
- **The operating point failed with the integrator open.** d_cosim holds every output
  at 0 until the model first evaluates, and then the sequencer's flops start at 0
  before rst_n acts. Both made the reset switch open and the input off at the
  operating point. The switch flops now hold the open and off senses, and the wrapper
  passes reset and input inverted, so all zeros is the idle state.
- **A kit buffer on the clock pin tripled the run time**, because it switches on every
  edge. The clock pin feeds its bridge directly.
- **A pulse clock caused bursts of nanosecond time steps.** Each of its four
  breakpoints a period restarts the time step from nothing, and during the zero reset
  this piled up to 1,000 steps a microsecond. The bench clock is a clipped sine with
  edges of 0.6 % of a period, which cut the reset phase twentyfold.

- **range_a at ss_cold ran for over 25 minutes** while a tran written out by hand
  took 42 s. The tran arguments were passed from vectors with `$&`, which prints
  them with an upper-case exponent (2E-08), and tran took them for something else,
  so the step control crawled. The decks now give the tran arguments as text.
- **Range B at 0.1 pA ran for over 30 minutes.** The bench drove vref from a
  voltage source behind 100 ohm, and ngspice held that source's branch current of
  about 10 pA to 1.1e-14 A between Newton iterations, which is 1.1 pV on vref.
  Behind the OTA's 1 pF input cap and wide input pair, every step above about 3 ns
  failed that test and was cut by eight, so the run crept at 0.4 to 1.6 ns. vref
  is now a Norton source (18 mA across the same 100 ohm). range_b_low then needs
  under 2 minutes of CPU at every corner, and range_b keeps its codes.

- **The range-change decks stopped before the first code.** From range A to B the zero
  cycle and the conversion take about 865 counts of 50 us after the start, and a stop
  time of 76 ms ended 0.2 ms early. d_cosim printed 'XSPICE time is behind vtime' on
  the way, a warning after a rejected time step, which did not move the codes. The
  stop time is 80 ms.

- **Range B read 0.7 % low once the OTA was extracted**, 2.2 LSB at 9.5 pA, which failed
  range_b_9p5pa at every corner. The fractional codes (from the comparator edges) showed
  a gain error that neither the wiring capacitance, the model's post-layout setting nor
  tighter tolerances moved, while the matrix solver and a 0 V source at SUM moved it by
  over 1 LSB. The kit's cap_cmim puts a 55 mohm resistor in series with the top plate,
  and three MIMs have it on SUM. At 1.8 V the 0.55 pV drop of 10 pA through it is only
  about 1250 steps of double precision, so the solver resolves that current in steps of
  7 fA, and the charge round-off adds up over a range B run. The channel benches put the
  chip's ground 1.8 V below the simulator's, so SUM sits near 0 V, and the extracted and
  schematic OTA then agree within 0.06 LSB. tests/cases/cmim_series_r.sp shows the
  round-off on its own.

- **The clock's bridge sees an edge only at a time point, up to a maximum step late.**
  back_to_back at ss_cold read codes 244 and 243 with the same fraction, -0.044 LSB, in
  a signoff sim run of 2026-12-23 on the e7bd6f0 core. With its waveforms saved, the
  steering edge of the first conversion came 99 ns after the clock's rising edge and
  that of the second 10 ns after; the sequencer launches steer when the bridge sees the
  edge, and the clock is a sine through tanh with no capacitance on its node, so nothing
  holds the time step there. The first comparator edge then came 19 ns after a clock
  edge and the second 70 ns before one, and N1 differed by one. A 1 pF on the clock pin
  made the run over five times as long (stopped unfinished after 13.5 minutes of CPU
  time). The back_to_back deck now adds a saw-tooth source whose corners, 2 ns after
  each rising edge, are breakpoints, so the bridge sees every rising edge within 2 ns.
  On the same core at ss_cold both codes read 243 with fractions of -0.095 LSB, and the
  run took 222 s against 157 s without it (signoff sim, with other runs beside it on the
  machine). The other conversion decks keep 100 ns (range A) and 5 us (range B) steps,
  so their codes can still move by one count where a comparator edge falls just after a
  clock edge; their fractions (comparator edge less steering edge) are read from the
  waveforms and do not. The earlier note on this row (Input protection) took the step
  for simulator noise in the fractions; the fractions of that run differed by 0.1 LSB,
  but the codes differed for this reason.

## Regulated sink

- **The gate clamp latched the loop at 200 pA.** The replica of the cascode first had
  its source on vlevel, the amplifier's reference input. At 200 pA its current moved
  vlevel by about 9 mV for every volt on the gate, a positive loop gain of about 4, and
  the loop gain read 180 degrees at DC. The replica's source has a level of its own
  (XN8, XP5).
- **The sink loop had 56 degrees at 200 pA with nothing on the pin.** The amplifier's
  output pole sat too close to the crossover. A 1.5 um mirror gives about 40 dB of
  gain and a higher pole, and a 2 pF pin capacitor instead of 1 pF halves the
  crossover at the fast end, for at least 71 degrees at every corner.
- **A pin that starts at VDDA would drain only through the reference**, which takes
  seconds at 10 pA with 20 pF. A detector on the cascode gate (XN10, XP6) turns on a
  pull-down (XN9) while the gate sits near ground, which never happens in regulation.
  At l = 1 um the pull-down leaked 34 fA into the pin at ff_hot, which the sink then
  passes to SUM as extra current. At 10 um it leaks about 6 fA.
- **The start-up figure carried a steady offset** of up to 0.9 LSB, the same for every
  start state, because a window of half a count after the steering edge misses a slow
  tail of the edge charge. The start-up bench steers a second, settled sink beside the
  one under test and reads the difference.
- **The pin follows the amplifier's noise within the loop bandwidth.** The first
  amplifier put 52 uV rms on the pin in range A and 63 uV in range B with 20 pF on it.
  Larger level devices (XN4, XP1) and a 4 um mirror brought it to 36 and 39 uV. With
  each window weighted as a charge difference (below) that was 6.3 LSB rms of a
  full-scale range A code over the de-integration and 2.8 LSB over the zero cycle's,
  and the .noise contributions put 80 % of it on the mirror XN5 and XN6 (4 by 1.5 um
  in weak inversion, nearly all flicker), 10 % on the pair and 8 % on the level
  devices, not on the level devices as this note first said.

## Quiet reference pin

We chose an amplifier built for flicker noise over a cascode gate held on a
capacitor. A held gate's step at the hold drains with C/gm, 3.7 ms in range A and
74 ms in range B with 20 pF, far longer than the waits, and a minimum switch would
leave about five times the 0.14 mV step that 0.5 LSB allows. The amplifier needs no
change to the sequence.

The kit's HV devices have a gate-referred flicker of about 5e-10 V^2 um^2/Hz at 1 Hz
in weak inversion, NMOS and PMOS alike (the PMOS is no quieter here), and a long
strong-inversion PMOS about 1.5e-9. So the input pair and the level device get the
area, and the mirror a transconductance well below the pair's, which divides its
noise by that ratio squared.

- **The first try had 65 dB of gain.** XP3 and XP4 at 160 by 4 um on 4 uA, a 4 by
  40 um mirror and XN4 at 80 by 16 um on 2 uA from vref removed the flicker, but the
  long mirror raised the gain from 40 dB to 65 dB and the loop crossed at 25 kHz at
  200 pA with 20 pF, against 5.3 kHz before. White noise then filled the zero cycle's
  window: 2.2 LSB on the pin voltage. XR2 across the amplifier's outputs sets the
  gain back to 38 dB; the crossing is 3.5 kHz and the phase margin 90 degrees.
- **C times the pin voltage overstated the sink's share.** With the large pair the
  pin voltage carries a white floor above the loop bandwidth, 35 to 44 % of its
  window variance from above 100 MHz: the amplifier's output couples through XP4's
  gate capacitance into the pin, and XP4's induced gate noise flows into it. That
  charge moves between the pin capacitance and XP4's gate and never passes the
  cascode. The noise bench therefore reads the pin terms from the current the sink
  draws out of a held SUM, which is what a code integrates. On the first sink the two
  methods agree to 0.1 % (6.28 LSB); on the rebuilt one C times the pin voltage reads
  0.70 and 0.61 LSB with a 1 pF capacitor on vcas and 1.07 and 1.01 LSB without,
  while the charge is 0.43 and 0.22 LSB either way.
- **A single 320 um finger put gate resistance noise on the pin.** XP3 and XP4 are
  16 fingers of 20 um.
- **The sink stuck in a limit cycle at start-up with a 1 pF capacitor on vcas.** The
  pin overshot its level by 40 mV, the amplifier drove vcas under 0.5 V, the pull-down
  XN9 pulled the pin under the level and the cycle repeated, so the sink passed 350 nA
  through SUM after the wait. The capacitor slowed the loop against the cascode's
  charging of the pin and was there only for the voltage method. Without it every
  start-up case reads within 0.05 LSB at tt.
- **The level moved to vref.** A PMOS source from ibias carries the bias line's
  flicker into the level, (gm_p/gm_n)^2 of it. By hand that is about 6e-12 V^2 at
  1 Hz for a 2 uA source, more than the 4e-12 V^2 we gave the whole amplifier. XR1
  draws the level's 3 uA from the dump node at vref, so VDDA ripple does not reach the
  pin (a resistor from VDDA would pass 1.2 % of it).

- **Thirty resistor segments broke the channel's operating point.** Drawn as 4 and 26
  separate rhigh segments in series, XR1 and XR2 made gmin and source stepping fail in
  range B at ss_cold, and ngspice fell back to a transient operating point (range_b and
  the model bench's range B conversion). With ideal resistors, or with either resistor
  as one device, it converged, and with XR2 in four segments it failed again. Each
  resistor is now one serpentine of the kit's PCell with its bends parameter (3 and 25
  bends), which the match extracts as one device.

- **The range B operating point ran out of Newton iterations, not of solutions.** In the
  .ci/run of commit e7bd6f0 (46 minutes on 8 cores, clean clone) the range_b deck at
  tt stopped with 'Too many iterations without convergence', so range_b_0p5pa,
  range_b_5pa and range_b_9p5pa gave no value at tt, and range_b_low converged only by
  the transient fallback at tt and ss_cold. Tying the resistors' body to the dump
  node, nodesets on vlevel, vcas, mirror, tail and iref, and 200 gmin and source steps
  did not help. The log of that run names the last failure: 'Too many analog/event-driven
  solution alternations' at the comparator's bridge. Every gmin and source stepping
  failed, the transient fallback (10 us) left the long time constants unsettled, the
  next Newton run from there failed again, and the loop repeated 44 times in 9 minutes.
  In scratch copies of the deck (extracted core, tt, 10 us) an ideal resistor in place
  of input_esd's rppd, or of the sink's two rhigh, let dynamic gmin stepping complete;
  gmin 1e-15, nodesets on IN's side, gshunt 1e-18 and vntol 1e-5 did not, and itl1
  1000 alone did not. itl2 500 (50 by default), the Newton limit of each gmin step,
  let dynamic gmin stepping complete at tt, ss_cold and ff_hot in 8 to 13 s. The pair
  and cascode in weak inversion at 10 pA behind about 38 dB of gain converge slowly,
  not wrongly: the same solution is reached with ideal resistors. The channel
  configurations now run with itl1 1000 and itl2 500, which only the operating point
  uses. The resistors stay as drawn.
- **Two project rows missed in the same run.** back_to_back at ss_cold read a code step
  of -1 with fractional errors of -0.043 and -0.139 LSB, and model_fraction_agreement_b
  read -0.124 count at ff_hot against 0.1. Both are taken up below (Channel simulation,
  Model).
- **The pin capacitor's top plate sat on the pin, and the kit's 55 mohm in series with
  it made fA of current out of round-off.** The model's lost current at ff_hot was -12.3
  fA from the sink's operating point (sink_dc), and range B's transistor fraction read
  as if it were -7.9 fA. A sense source on XN1's SUM side in a scratch copy of the model
  bench's range B deck (extracted core, ff_hot) read iref plus 7.4 fA over the
  conversion's de-integration less the zero cycle's. The sink alone read -11.5 fA at its
  operating point with abstol down to 1e-17, but -14.6 fA in a transient and -6.0 fA in
  a transient with its ground 1.8 V below the simulator's, as the channel benches run
  it. With an ideal 2 pF in place of XC1 the transient read the operating point's figure
  in both frames (tests/cases/cmim_series_r.sp shows the same round-off on its own).
  cap_cmim is a 55 mohm resistor into the top plate, and on the high-impedance pin the
  round-off of its current is a few fA a time point, which a steady transient
  integrates. XC1 now has its bottom plate on the pin and its top plate on vssa, a stiff
  node. The same scratch deck then read a transistor fraction of -0.331 at ff_hot
  against the model's -0.342 (top plate on the dump: -0.328). The pin takes the bottom
  plate's parasitic to the substrate as well, which adds to the 2 pF and the bench's 20
  pF. The sink was redrawn (Metal5 from the pin to the bottom plate, TopMetal1 from the
  ring to the top plate), DRC and LVS clean. sink_startup, whose starts read -0.041 to
  +0.049 LSB against a settled sink in the .ci/run of e7bd6f0, read -0.0012 to +0.0026
  LSB in that of ad0aade, and model_fraction_agreement_b -0.006 to -0.004 count.

With 20 pF on the pin the sink's share is 0.49 LSB rms in range A and 0.18 LSB in
range B at tt on the schematic (noise bench). By device (`make noise-devices`,
schematic, tt, charge over both windows) range A is XN4 26 %, the cascode XN3 21 %
(its own noise above the loop bandwidth), XP4 21 %, XP3 20 %, the mirror 7 % and XR1
3 %; range B is XN3 32 %, XP3 and XP4 21 % each, XN4 18 % and the mirror 5 %. The
amplifier and level draw 9.8 uA, 6.9 uA from VDDA and 2.9 uA from vref.

## Mismatch

- **The offsets of the OTA and comparator move N0 by about one count either way.** Over
  the 8 mismatch samples of zero_b at tt (CI run of commit bcea025) N0 read 19 to 21
  against a measured pedestal of 15.7 to 15.8 counts, so leak_pa, which keeps the
  offsets in it, read 0.028 to 0.109 pA against 0.5 pA. One count is 3.8 mV at OUT in
  range B. At the worst sample for zero_bad (N0 of 19) the comparator still trips about
  16.5 counts, some 63 mV, after the sink steers, so the 60 mV pedestal keeps about
  sixteen counts from a zero cycle that finds the comparator already high. Range A at
  190 pA read -0.2 LSB in seven of the 8 samples and 0.8 in one, with the fractional
  error between -0.18 and -0.02 LSB.

## Benches

- **ngspice's .param knows neither pi nor temper.** The noise bench writes 2 pi as a
  number and reads the temperature from a behavioural source.
- **Every .noise analysis opens plots of its own**, so a vector made after one analysis
  is gone after the next. The noise bench keeps each total as a variable.
- **CI ran 46 minutes against its aim of 30** (commit e7bd6f0). Summed over its runs the
  spec check was about 14,000 s of ngspice on 8 workers: the model bench took 830 s a
  corner (its range B conversion alone 805 s), range_a 2,700 s, sink_startup 2,200 s in
  72 runs of about 30 s, and range_b at tt 860 s of failed operating points. The faults
  took 980 s, nearly all of it the comparator fault rerunning the model bench with its
  two transistor conversions at three corners. Now the rows on the model's parameters,
  and that fault, use a second command bench, model_blocks (the same block decks and
  the model, without the transistor conversions, about two minutes a corner), and
  sink_startup runs its six starts beside one settled sink in one deck, four runs a
  corner of 60 to 110 s at tt instead of 24. The .ci/run of d530379 on a clean clone
  then took 33 minutes and passed: the spec check 1,664 s for about 12,450 s of runs
  (the model bench 2,480 s, range_a 2,560 s, sink_startup 1,470 s, model_blocks 770 s)
  and the faults 243 s, nearly all of it model_blocks, whose block decks ran one after
  another (255 s a corner, three loop decks of about a minute each). model_blocks now
  runs up to four block decks at once, 50 s at tt. signoff starts the runs in the order
  of the rows, and range_b_low, listed last, started 1,500 s in and ran alone for the
  last 160 s; the long rows (range_a and zero_b mismatch, range_b_low) are now listed
  before the short ones. The .ci/run of ad0aade on a clean clone took 26.4 minutes on 8
  cores (spec check 1,407 s, faults 98 s) with every figure equal to that of d530379.

## Sequencer build

- **vlnggen names its library after the first source ending in .v**, and with .sv
  sources it wrote a hidden file named `.so`. The build links the wrapper in as
  `sequencer_cosim.v`.
- **ngspice exits 0 when Verilator fails inside vlnggen**, so the build checks that
  the library exists.
- **A 36-bit output vector came back scrambled.** With dark, under, n0_dark and n1 the
  wrapper's output vector grew to 36 bits, and the first range A run read busy where
  valid should be and no codes at all. ngspice's Verilator shim tests each output bit
  with `1 << i` in a plain int, which for i of 32 or more reads bit i - 32. The
  outputs now leave in two vectors of 18 bits. vlnggen lists them in the order Verilator
  declares them, and the build checks that order in the generated outputs.h, since the
  channel's node list depends on it.

## Comparator and level shifters

- **The first comparator sizing had too much offset** (sigma 7.5 mV with a 4/1 um
  pair). An 8/1 um pair with 2/4 um loads gives sigma 5.0 mV and 11.5 fF at its
  input. The offset only moves the pedestal, which N0 removes.
- **level_up outputs crossed near the top of the swing** (98 % of vhi, 0.6 ns skew)
  with strong output PMOS. Weak 0.3/0.8 um output PMOS bring the crossing to 41 to 51 %
  and the skew under 0.1 ns.
- **DC sweeps of the HV PMOS do not converge at gmin 1e-18**, so offsets and trip
  points are taken from slow transients.
- **Bench sources that carry only leakage stalled the level-shift bench** at the
  plan's abstol. Its leakage is read as the drop over 1 kOhm against an unloaded copy.

## Switches

- **The input-off charge missed at ff_hot** (-0.063 fC against 0.06 fC) with a 0.6 um
  input switch. The dummy is already at the minimum HV PMOS width, so the switch was
  widened to 0.64 um, which nulls the edge within 0.01 fC at every corner. The
  trim moves by about 0.013 fC per 10 nm and is the knob for the extracted layout.
- **The leakage copies in the switches bench broke the operating point** at ff_hot
  while they shared vref and vgoff with the integrator loop. They have sources of
  their own.

## Input protection

- **The kit's own analog pad would blind the channel.** Its n+ to substrate diodes draw
  0.2 to 0.64 nA out of a pad at 1.8 V, more than range A's full scale, and the zero
  cycle never sees it because the input is off. input_esd therefore puts only p+ in
  an n-well on IN (XD1, 20 by 20 um), with the well tied to vref as a guard, so that
  XD1 sees just the millivolts by which IN floats. Its current is 0.0009 fA at IN =
  vref and 1.85 fA at 15 mV above vref at ff_hot, extracted.
- **The positive path exists, the negative one does not.** A positive zap on IN
  forward-biases XD1 into the guard, which XD3 (p+ at the guard in a vdda well) clamps
  to vdda, and the vref pin takes the rest. A guard driven below vssa is caught by XD4
  (p+ at vssa in the guard well). No junction on IN conducts when IN falls, so a
  negative zap reaches the guard only through XD1's reverse breakdown, about 12 V in
  the kit's model, and the path check reads -20 V at 10 mA. An n+ diode on IN in an
  isolated p-well would close that gap, but Magic extracts n+ in a p-well as the kit's
  dantenna, whose model jumps from about 2 fA to 72 pA between 65 and 85 mV of reverse
  bias (a DC sweep of a 10 by 10 um dantenna at 50 C, tt). We did not try whether the
  match would give such a diode its own p-well net. The negative direction is left to
  the pad ring's own protection of the chip.
- **The antenna diodes are not ESD diodes in the kit's models.** dpantenna carries
  172 kohm um2 of series resistance and a high-injection knee, so XD1 drops about
  5.2 V at 10 mA. The kit's diodevdd_2kv has 8 ohm, but its recombination term gives
  about 48 fA at 15 mV, ten times the budget, and Magic does not extract it.
  The path check bounds are taken from the dpantenna model.
- **The channel's operating point failed at ss_cold in range B** once input_esd was in
  place: gmin and source stepping both failed, every node ended at nan and ngspice
  named XD1's area diode as the trouble. Without XD1 it converged, and a smaller XD1
  did not help. The harness now gives IN a nodeset at vref, where it sits in the idle
  state, and the operating point converges schematic and extracted.
- **input_esd's resistor moved the input-off charge** from 0.002 to 0.023 fC at tt: with
  1 kohm between the sensor's 10 pF and the switch, more of XP4's edge goes to SUM. The
  switches bench now drives IN through input_esd, and XP4 was trimmed from 0.71 to
  0.68 um on the extracted blocks, which gives -0.001 to -0.003 fC at the three
  corners.
- **back_to_back failed by one count at ss_cold** in the first run with input_esd: the
  two 190 pA codes were 244 and 243, with fractional errors of +0.073 and -0.023 LSB.
  The step is simulator noise at the 0.1 LSB level, not the sensor node's return. With
  XP4 at 0.69 um the step was -0.095 LSB with the drawn rppd and +0.095 LSB with an
  ideal 1 kohm in its place, and none with a 1 ohm one; at 0.68 um both codes are 243
  and both fractions -0.119 LSB. The fractions of that run moved to -0.113 and -0.093
  with a maximum step of 20 ns instead of 100 ns, and to -0.068 and -0.068 with chgtol
  1e-17, so a whole-count row at a code boundary can flip with the time step. These
  runs were scratch copies of the bench and are not in the project.
- **The series resistor XR1 (1 kohm, rppd) sits over the guard well,** so its body
  capacitance lands on vref and the poly touches no junction. With the sensor's 10 pF
  it adds 10 ns to the restore path of about 1.3 us.

## Layout

- **Gain and gm of the OTA fell on the first extraction** (117.4 to 118.1 dB, gm 3.4 %
  low). Splitting devices into narrower fingers changes PSP's narrow-width behaviour:
  two 1 um fingers for MP0 set the tail current 4 % low, half-width booster fingers cost
  1.3 dB, and 4.25 um MP1/MP2 fingers 0.3 dB. Every finger now keeps the schematic's
  width, and the extracted gain and gm equal the schematic's.
- **Via stacks failed the minimum metal area** (M2.d, M3.d, M4.d). A lone 0.30 um pad
  on a middle metal is under 0.144 um2, so the pads are 0.38 um.
- **The match found 13 PMOS in the OTA against 12.** The n-tap strip began beside
  MP1/MP2's outer source column, which floated and split off a device. The strip now
  covers the column.
- **A ptap strip ran into the ThickGateOx edge** (TGO.a). It ends 0.6 um inside.
- **The input-off charge moved by -0.06 fC once the switches were extracted**, which
  failed at ff_hot. XP5's gate (ing) runs between two SUM strips and couples 34 aF to
  SUM, against 15 aF from ingb beside XP4. XP4 was trimmed again on the extracted
  netlist, from 0.64 to 0.71 um, which reads +0.001 to +0.002 fC at the three corners.
  The extracted slope is 0.0085 fC per 10 nm, because the post-layout model setting
  shortens the HV PMOS overlap.
- **A vref line at minimum space added 0.56 fF to SUM.** It sits 0.5 um away.
- **N-taps inside ThickGateOx need 0.62 um of NWell around them** (NW.e1), not the
  0.24 um that the kit's ntap1 draws, so every well is widened around its tap.
- **The sink's row could not simulate the level shifter in its own configuration**,
  which holds drawn cells only. Its deck steers from 0.2 ns edges through 100 ohm.
- **vcas wiring cost the sink loop 5 degrees.** A first floor plan ran vcas 29 um
  across the block, about 0.7 degree a femtofarad at 200 pA with nothing on the pin.
  The cascode group sits under the amplifier, for 67.8 degrees at ff_hot extracted.
- **The sink's planted fault stopped biting once the sink was drawn**, because the
  channel takes the sink from its layout. The fault patches the schematic and the
  layout alike, as a designer who drew the wrong schematic would.
- **The switches failed M1.b and M2.b once merged with the other blocks**, because the
  shared via stacks had grown to 0.38 um pads for the OTA's lone middle metals, and the
  switches' tracks are spaced for 0.3 um pads. The via stack takes its pad size, and
  the switches, whose vias all meet wires on both metals, keep 0.3 um.
- **The added-leakage row (R3) first judged the code itself.** With 50 fA more drawn out
  of SUM the fractional error at 9.5 pA is about -1.4 LSB at ff_hot, and the counters
  add up to one count either way, so the code read -1.2 in one run and -2.2 in the next
  after a layout change moved the crossing. The row judges the fractional error, which
  the counters do not round, against the same 2 LSB.

## Model

- **The model's N0 read 2 to 5 counts below the transistors' at first**, although the
  codes agreed. Two charge steps were missing or measured wrongly. The steering edge
  puts 0.02 to 0.16 fC onto SUM, which the first model left out because it cancels in
  the code. The switches bench released reset from ideal 1 ns sources, where the channel
  drives the T-switch through kit buffers and level shifters, and read the kick as -0.35
  to +0.14 fC instead of +0.49 to +0.55 fC. The model now takes the steering charge from
  the sink bench, and the switches bench drives reset as the channel does, so N0 agrees
  at every corner.
- **The sink's output resistance is 2.6e14 to 5.9e14 ohm, not the 1e17 expected** from
  the cascode's gm and ro. The conductance at the sum port is that of the reverse-biased
  junctions on SUM and on node c, which follows SUM while the sink is steered there. The
  row is bound from the lost-current budget instead (5e12 ohm).
- **The model's comparator could undo its own edge.** Re-judging OUT against the
  threshold at the instant an edge fired met round-off on the line, and with no delay
  the edges chased each other at one time step. After an edge only a crossing in the
  direction of OUT's slope may follow, and tests/test_model.py times the edges on known
  lines with and without a delay.
- **A model started with the input off saw an input-off edge at its first release**,
  because its last input state started at on. The model takes every switch state once
  at time 0.
- **The loop bench failed inside the model bench** with undefined parameters, because it
  takes cin and range_b from the rows' `at` lists. The model bench sets both to 0, which
  leaves its open-loop copy, the only one it reads, unchanged.
- **The model agreement row could not fail.** At 100 pA in range A the ideal code is a
  whole number and every gain-side term is far below a count, so a model with every
  parameter at its default also read 128. The model bench now compares the fractional
  counts before the counters round them, in range A and at 9.5 pA in range B, where the
  lost and leaking currents weigh twenty times more, within 0.1 count each.
- **The sink's dump leakage was counted twice.** The model added i_sum_dump_fa, the
  sink's current into SUM while steered to the dump, in every phase, while sink_dc's
  i_lost_fa already holds its current there while steered to SUM. The model now adds it
  only while the sink is steered to the dump, which moved the range B fraction by about
  0.01 count at tt.
- **The loop bench's ugf_hz is not the OTA's unity-gain frequency.** It is the crossover
  of the integrate loop, 0.91 MHz with 10 pF at the input and 6.2 MHz without, which is
  fu times the feedback factor. Reading 1/A from the voltage-injection copy gave 3 GHz,
  because the injection source sits between the OTA and its load. The loop bench has a
  closed integrate copy driven by an AC current into IN, and fu_hz comes from 1/A at
  10 kHz, which is flat from 10 Hz to 1 MHz: 178 MHz in range A and 96 MHz in range B
  at tt.
- **The lag alone made the model's fraction 0.07 count too low** in range A at tt
  (-0.123 against about -0.055). In reset the OTA sinks the sensor current through the
  closed T-switch, and the 0.86 uV that this takes at its input (100 pA over 116 uS)
  holds SUM above vref already, as both the transient and a DC run showed. The sensor
  keeps only the rise of SUM from there to input-off. The model takes gm from the loop
  bench and SUM's level at release, which gave -0.080 against -0.059.
- **The transistor fraction moved with the time step.** At tt range B read -0.19 at
  5 us steps and -0.08 to -0.17 at 2, 1, 0.5 and 0.25 us (-0.08 and -0.11 with
  method=trap), and range A read -0.087 at 100 ns and -0.044 to -0.064 at 50, 20 and
  10 ns. vntol 1e-9 did not settle it. In range B the de-integration slope itself moved
  by 0.04 % between 5 and 1 us steps, and the sink on its own bench passes 3.1 fA more
  than its reference at 5 us steps and 0.8 to 1.0 fA at 0.5 us and below, whatever the
  abstol down to 1e-16. The model bench's decks take 20 ns and 0.5 us steps. The spread that remains,
  about 0.05 count either way in range B, is the simulator's, and it takes half of the
  0.1-count rows.

- **The sink's own benches biased it from a shorter diode than the channel's.** sink.sp,
  sink_dc.sp and sink_edges.sp mirrored 1 uA from a 2 by 2 um PMOS, the OTA's XMP0
  is 2 by 4 um, so the rebuilt sink's tail (12 by 4 um) ran on about half its 6 uA
  there. The three benches now use XMP0's size. At ff_hot the lost current moved from
  -12.3 to -12.7 fA (abstol 1e-14).
- **The model's range B fraction disagreed at ff_hot (-0.124 count)** because the
  transistors' was wrong, not the model's: the pin capacitor's top-plate resistor made
  a few fA of round-off current in the transient (Quiet reference pin). With XC1's
  top plate on vssa a scratch run of the range B deck read -0.331 at ff_hot against the
  model's -0.342.

## Logic and flow

- **Icarus pads both arms of a string `?:` to the same width**, so the logic bench's
  labels came out with trailing blanks. The bench builds them with `if`.
- **The first no-reference case could not see a missing over on an N0 of 511**, because
  N1 ran to 511 as well. The bench restores the reference between the zero cycle and the
  conversion.
- **Unbounded waits let a stuck sequencer run to the watchdog**, 44 s of wall time. Every
  wait is bounded to 4000 counts.
- **CI's pip failed on an externally managed system Python** once PATH no longer led to
  a Python of its own. CI installs pytest into a virtual environment in build/venv.

- **A zero or dark pulse raised with start was lost.** With start one flop behind
  zero and dark, the first cut took their levels one clock after start was first
  seen, and a one-clock pulse raised together with start was already low by then.
  The logic bench's dark cases failed 19 times, and a zero-forced start ran no zero
  cycle. zero and dark now count if any of the three clocks around the one that first
  saw start found them high, which also covers a pulse that leads or lags start by a
  fraction of a clock across an edge.
- **The model bench read stale codes after the start synchroniser went in.** With
  three flops on start, busy rises after a short start pulse has already fallen, so
  the bench's wait for the end of a conversion returned at once. It now waits for
  busy to rise first.
- **Hold slack fell from 0.109 to 0.059 ns** with the 0.1 ns clock uncertainty. The
  worst path is the steer flop to its output port.
