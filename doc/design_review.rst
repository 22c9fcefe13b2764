Plan review findings
====================

The plan was reviewed before any circuit was drawn, by reading it against the
specification, and the channel was built with the fixes below. A second reading
added S1 and S2, a reading of the layout, model and flow plan added R11 to R14,
a reading of the regulated sink cascode added R15 to R18, and a reading of the
input protection, the dark zero, the quiet reference pin and the drawn core added
R19 to R23. Each finding names
the test or run that covers it. Rows of ``signoff/jujrad.toml`` run in CI; the
make targets run outside CI and their results are recorded here. Where a test
does not exist yet, or a figure misses its aim, the entry says so and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Range A, 190 pA. The 10 pF input keeps the charge of the summing node's
       movement at input-off, from finite gain (Cin/(Cf A0)) and from the OTA
       lag while the output ramps (Cin CL/(Cf gm T)).
     - breaks range_a_190pa
     - Both terms budgeted together under 1e-5: A0 near 110 dB and CL/gm under
       1.8 ns, with the input pair in weak inversion and little load on OUT.
     - Project row ``range_a_small_input`` (range_a at cin 0.1 pF, every
       corner); ``ota`` configuration row ``open_loop_gain`` (110 dB, extracted).
       In the CI run of commit bcea025 the fractional error at 190 pA (tt)
       moved from -0.126 LSB at 10 pF to +0.14 LSB at 0.1 pF, under 0.5 LSB.
   * - R2
     - Input-off edge. It has no partner in the zero cycle, and an NMOS and
       PMOS pair nulled at one supply leaves about 0.6 LSB at the corners.
     - costs margin, breaks range_a_190pa with R1
     - PMOS input switch with its n-well at vref and a half-width PMOS dummy on
       SUM switched in antiphase, trimmed again on the extracted switches behind
       input_esd (XP4 0.68 um).
     - Project rows ``input_off_charge`` (every corner) and
       ``input_off_charge_mismatch`` (20 samples at tt), on the extracted
       switches driven through the extracted input_esd.
   * - R3
     - Range B, ff_hot. Gate-induced drain leakage of the HV PMOS devices on
       SUM flows in both cycles and scales the code by Iref/(Iref less the
       leakage).
     - breaks range_b_9p5pa
     - SUM-side PMOS devices are minimum size, sit in an n-well at vref and are
       turned off at vgoff, 1 V above vref.
     - Project rows ``sum_off_current`` and ``sum_off_current_total`` (bench
       ``switches_off``) and the ``switches`` configuration row; project row
       ``range_b_added_leakage`` (50 fA more drawn out of SUM, ff_hot). In the
       CI run of commit bcea025 the fractional error at 9.5 pA moved from -0.19
       to -1.40 LSB, the predicted 1.2 LSB.
   * - R4
     - One N0 served every range. A zero cycle in range B followed by a 100 pA
       conversion in range A reads about 10 LSB low.
     - breaks the range rows in use
     - One N0 for each range with a valid bit, cleared by rst_n and by any
       range change, and the range is latched at start.
     - Row ``logic_bench`` (bench ``logic``): the first start in a range runs
       a zero cycle, after an idle change as after an abort;
       ``make review-runs`` (bench ``range_order`` at ff_hot, outside CI
       because it holds the 1 MHz time step for 80 ms). On 2026-12-23 the
       range B code for 5 pA read 127 with N0 16, and the range A code for
       100 pA that followed read 128 with a fresh N0 of 20.
   * - R5
     - The iref pin is charged only by the reference, so a zero cycle started
       right after a range change or power-up reads a wrong N0.
     - breaks the range rows after a range change
     - The sequencer waits a settle time after rst_n and after any range change
       (1536 counts in range A, 640 in range B), and the sink's cascode is
       regulated (R15).
     - Project rows ``range_change_b_to_a`` and ``range_change_a_to_b``:
       the range pin, the reference and the clock change together, every
       corner, 1 and 20 pF on the pin.
   * - R6
     - The zero reset closes the loop at unity with nothing on the input, which
       costs about 40 degrees of phase margin against the integrate phase.
     - breaks the stability clause
     - The OTA is compensated for the reset loop with the worst SUM parasitics
       and the T-switch resistance.
     - Project row ``reset_phase_margin`` (60 degrees, every corner, extracted
       OTA, bank and switches).
   * - R7
     - Two 190 pA conversions in a row at ss_cold. The sensor node floats during
       de-integration and eight reset counts do not restore it.
     - costs margin
     - The reset phase lasts 32 counts in both ranges.
     - Project rows ``back_to_back`` (ss_cold, the second code less the first) and
       ``back_to_back_fraction`` (ss_cold, the second fractional error less the
       first, within 0.25 LSB); the deck puts a time point within 2 ns of every
       rising clock edge, without which the codes of the e7bd6f0 core read 244 and
       243 with the same fraction (doc/design_notes.md, Channel simulation).
   * - R8
     - zero_b subtracted a pedestal computed for 130 fF, which is off by 1.4
       counts at the bcs capacitor corner.
     - costs margin
     - The pedestal is measured in the same run from the slope of OUT during
       de-integration.
     - ``zero_b`` at ff_hot (capacitor corner bcs); ``make crossings`` runs
       zero_b with the capacitor corners crossed against the MOS corners
       (``doc/crossings.md``): 0.047 to 0.051 pA at the four crossings. With
       0.2 pA more drawn out of SUM (``signoff sim ... zero_b --at
       sum_leak=2e-13``, ff_hot, at commit 45feec0, before the bench ground
       moved below SUM) it moved from -0.024 to -0.208 pA.
   * - R9
     - The 10 pF input is sampled twice, a floor of 0.29 fC rms (1.4 LSB rms in
       range A) whatever the OTA does.
     - costs margin in silicon
     - The noise estimate carries this floor. The OTA does not reach the aim of
       half of it (22 to 27 uV rms against 10.2 uV), because its gm times the
       input switch resistance is too small, and four times the gm does not
       fit 20 uA.
     - Bench ``noise`` (an estimate from .noise), stretch rows
       ``ota_noise_share`` and ``conversion_noise`` at every corner. The aim is
       missed and listed in ``signoff/pending``.
   * - R10
     - A rerun at lower gmin cannot show the MOS devices' own conductance.
     - cosmetic
     - The gmin rerun is said to cover junctions only.
     - ``make gmin-rerun``, read as R11.
   * - R11
     - The gmin rerun judged on zero_b's figure, which moves in whole counts of
       39 fA, can neither pass nor fail on 5 fA.
     - costs margin
     - The rerun is read on the off-state currents into SUM.
     - ``make gmin-rerun`` (bench ``switches_off`` at ff_hot, extracted
       switches, gmin 1e-18 and 1e-20): 0.761 fA both times, every current
       equal to five digits.
   * - R12
     - rstgb rises 2.8 V at every reset release; 0.18 fF from it to SUM is one
       N0 count in range B.
     - costs margin (stretch row)
     - No net that steps by volts runs beside SUM in the drawn switches.
     - Extracted coupling to SUM: ing 34 aF, rst 25 aF, rstgb 25 aF (0.07 fC
       at 2.8 V), ingb 15 aF. ``zero_b`` at ff_hot and the stretch row
       ``zero_cycle_leakage_stretch`` on the extracted core.
   * - R13
     - Rout taken from a DC step at node c is solver noise.
     - costs margin (a flaky model row)
     - Rout from a linear analysis at the sum port.
     - Project row ``model_sink_rout`` on the model bench's ``.tf`` at the sum
       port, every corner, extracted sink. It reads 2.6e14 to 5.9e14 ohm, below
       the review's 1e15 ohm, because the conductance there is that of the
       reverse-biased junctions on SUM and node c (about 1.5e-15 S each for
       XN1's drain, XN2's source and XN3's drain at ff_hot in a scratch AC run),
       not the cascode's. The row's bound of 5e12 ohm comes from the lost-current
       budget: 10 mV between SUM and the dump then moves 2 fA.
   * - R14
     - The bank's drawn size was stated wrongly.
     - cosmetic
     - The plan states the drawn size.
     - None needed; the bank is 264 um2 with its ring.
   * - R15
     - A range change from B to A with a few pF on the iref pin read the first
       code about 50 LSB high with no flag.
     - breaks the range rows after a change
     - Regulated cascode: an amplifier of about 40 dB holds the pin at vlevel,
       so only the gate moves between ranges.
     - Project rows ``range_change_b_to_a`` and ``range_change_a_to_b`` (1 and
       20 pF, every corner). The datasheet states 20 pF as the largest pin
       capacitance shown.
   * - R16
     - The regulating loop sized at 10 pA and 20 pF has little margin at 200 pA
       on 1 pF.
     - breaks the stability clause
     - About 40 dB of gain, a fixed 2 pF MIM on the pin inside the sink (the
       plan's 1 pF gave 63 degrees before extraction), a short mirror for a
       high output pole.
     - Project row ``sink_loop_margin`` (Tian's method, 10 and 200 pA, 0, 1 and
       20 pF, every corner, extracted sink): at least 67.8 degrees.
   * - R17
     - At power-up a pin below its level overshoots and only the reference
       takes the charge off, past both waits.
     - breaks the range rows after power-up
     - A replica of the cascode clamps the gate's upper swing. A pin that starts
       high is drained by a pull-down that only acts while the gate sits near
       ground.
     - Project row ``sink_startup`` (pin at -0.5 V, 0 V and VDDA, gate at either
       rail, both ranges, 1 and 20 pF, every corner): within 0.006 LSB of a
       settled sink on the extracted sink.
   * - R18
     - Within its bandwidth the pin follows the amplifier's noise, and the
       charge for the pin capacitance comes from SUM.
     - costs margin in silicon
     - Large level and mirror devices, 40 dB of gain.
     - Bench ``noise`` with 20 pF on the pin, each window weighted as a charge
       difference (``measure/noise.py``, tested in ``tests/test_noise.py``).
       The sink was rebuilt for flicker noise; project rows ``sink_noise``
       (range A, 1 LSB), ``conversion_noise_a`` (2.5 LSB) and
       ``conversion_noise_b`` (1.2 LSB) gate at every corner, and
       ``make noise-devices`` gives each device's share. Figures under Results
       in the datasheet.
   * - S1
     - The input opened and the sink steered on the same clock edge. Steering
       charge reaching the 10 pF input before it opens is lost and has no
       partner in the zero cycle.
     - costs margin, order set by routing skew
     - The input opens one count before the sink steers to SUM, and the zero
       cycle has the same gap count.
     - Row ``logic_bench`` checks the one-count gap and the 257 counts from
       reset release to steering in both cycles.
   * - S2
     - A range changed and changed back between two starts skipped the settle
       wait, so the sink ran far from its reference.
     - breaks the range rows in use
     - Any change of the synchronised range_b pin, idle or busy, clears both N0
       valid bits and restarts the settle wait.
     - Row ``logic_bench`` checks the toggle between starts, the wait after
       idle and busy changes and a start kept through a change; the
       range-change rows on transistors.
   * - R19
     - A sink whose cascode gate is held on a capacitor drains the hold step on
       the pin with C/gm, far longer than the waits, so the first code after a
       range change or power-up takes a share of it.
     - breaks the range-change and start-up rows
     - An amplifier built for flicker noise is preferred to a held gate; a held
       gate must keep its pin step under 0.14 mV at 20 pF.
     - The amplifier was built (no hold). Project rows ``range_change_b_to_a``,
       ``range_change_a_to_b`` (1 and 20 pF) and ``sink_startup`` at every
       corner; ``make range-change-100p`` ran both range changes with 100 pF on
       the pin at the three corners (figures in the datasheet).
   * - R20
     - With the core drawn, ing and ingb step 2.8 V beside SUM at input-off, and
       the reset nets step beside IN, whose charge reaches SUM only in a
       conversion. Neither cancels against the zero cycle.
     - costs margin, can break range_a_190pa
     - 0.01 fF bound for ing and ingb to SUM and for the reset nets to IN,
       0.05 fF for the rest; input-off charge measured on the extracted core.
     - Not built yet: the core is not drawn. It stands in ``signoff/pending``.
   * - R21
     - The model leaves out the OTA's lag at input-off, about 0.18 count at
       100 pA in range A, so a fractional agreement within 0.1 count fails by
       construction.
     - a project row fails
     - The model's input-off term takes the lag from the OTA's unity-gain
       frequency as the integrator loads it (a closed copy in the loop bench),
       and also the lift of SUM by the input current in reset.
     - Project rows ``model_fraction_agreement`` (100 pA, range A) and
       ``model_agreement_b``, ``model_fraction_agreement_b`` (9.5 pA, range B),
       every corner; ``tests/test_model_bench.py`` and
       ``tests/model_edges_tb.sv``.
   * - R22
     - A dark zero samples the 10 pF input like a conversion, so its N0 freezes
       about 2.1 LSB rms (range A) or 0.9 LSB rms (range B) into every code that
       shares it.
     - costs margin in silicon
     - The noise aims are judged after a normal zero. The datasheet gives the
       dark N0's term and recommends dark zeros for range B, or a dark
       reference that the host averages from the n1 of several dark
       conversions.
     - Bench ``noise`` prints ``dark_n0_lsb``: 2.06 LSB rms in range A and
       0.91 in range B at tt (an estimate from .noise).
   * - R23
     - (a) Range B with 0.3 pA of dark current and a dark zero taken: a range
       change and back, or rst_n, runs a normal zero and every later code is
       7.7 LSB high with no trace. (b) start and dark raised together resolve
       a clock apart about 1 % of the time, and a plain conversion launches.
     - silent code error in use
     - Each range keeps a dark bit beside its N0 valid bit, output as n0_dark.
       start passes one flop more than zero, dark and range_b, whose levels
       are taken at the synchronised start edge.
     - Row ``logic_bench``: a dark zero, a range change and back, then a start
       (a normal zero runs and n0_dark falls); dark raised in the same clock as
       start, and a clock fraction before or after it. Project rows
       ``dark_zero_0p5pa``, ``dark_zero_5pa``, ``dark_zero_9p5pa`` and
       ``dark_zero_flag`` (range B, 0.3 pA at IN, ff_hot, core).
