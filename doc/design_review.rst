Plan review findings
====================

The plan was reviewed before any circuit was drawn, by reading it against the
specification, and the channel was built with the fixes below. A second reading
of the plan added S1 and S2. Each finding names the test or run that covers it.
Where that test does not exist yet, the entry says so, and the item stands in
``signoff/pending``.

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
     - ``range_a`` at every corner (err_190); ``loop`` prints a0_db and ugf_hz.
       The run with the input at 0.1 pF against 10 pF is not built yet.
   * - R2
     - Input-off edge. It has no partner in the zero cycle, and an NMOS and
       PMOS pair nulled at one supply leaves about 0.6 LSB at the corners.
     - costs margin, breaks range_a_190pa with R1
     - PMOS input switch with its n-well at vref and a half-width PMOS dummy on
       SUM switched in antiphase (``cells/switches.spice``).
     - ``switches`` prints q_input_off_fc at every corner against the project
       row input_off_charge (0.06 fC); ``range_a`` at every corner. The
       extracted check waits for the layout.
   * - R3
     - Range B, ff_hot. Gate-induced drain leakage of the HV PMOS devices on
       SUM flows in both cycles and scales the code by Iref/(Iref less the
       leakage).
     - breaks range_b_9p5pa
     - SUM-side PMOS devices are minimum size, sit in an n-well at vref and are
       turned off at vgoff, 1 V above vref.
     - ``switches`` at ff_hot, project rows sum_off_current (5 fA a device)
       and sum_off_current_total (20 fA); ``range_b`` and ``zero_b`` at
       ff_hot. The run with 50 fA added at SUM is not built yet.
   * - R4
     - One N0 served every range. A zero cycle in range B followed by a 100 pA
       conversion in range A reads about 10 LSB low.
     - breaks the range rows in use
     - One N0 for each range with a valid bit, cleared by rst_n and by any
       range change, and the range is latched at start.
     - ``tests/test_sequencer.py``. The transistor run with a zero cycle in
       range B and then 100 pA in range A is not built yet.
   * - R5
     - The iref pin is charged only by the reference, so a zero cycle started
       right after a range change or power-up reads a wrong N0.
     - breaks the range rows after a range change
     - The sequencer waits a settle time after rst_n and after any range change
       (1536 counts in range A, 640 in range B).
     - ``range_a`` and ``range_b`` start after the wait. The range-change bench
       is not built yet.
   * - R6
     - The zero reset closes the loop at unity with nothing on the input, which
       costs about 40 degrees of phase margin against the integrate phase.
     - breaks the stability clause
     - The OTA is compensated for the reset loop with the worst SUM parasitics
       and the T-switch resistance.
     - ``loop`` prints pm_reset_deg, the worse of input on and off, against the
       project row reset_phase_margin (60 degrees) at every corner.
   * - R7
     - Two 190 pA conversions in a row at ss_cold. The sensor node floats during
       de-integration and eight reset counts do not restore it.
     - costs margin
     - The reset phase lasts 32 counts in both ranges.
     - The back-to-back 190 pA run is not built yet.
   * - R8
     - zero_b subtracted a pedestal computed for 130 fF, which is off by 1.4
       counts at the bcs capacitor corner.
     - costs margin
     - The pedestal is measured in the same run from the slope of OUT during
       de-integration.
     - ``zero_b`` at ff_hot (capacitor corner bcs).
   * - R9
     - The 10 pF input is sampled twice, a floor of 0.29 fC rms (1.4 LSB rms in
       range A) whatever the OTA does.
     - costs margin in silicon
     - The noise estimate carries this floor. The OTA does not reach the aim of
       half of it: a .noise run of the reset state gave 23 uV rms from the OTA
       against 20 uV for kT/C, because its gm times the input switch
       resistance is too small, and four times the gm does not fit 20 uA.
     - A .noise bench in the project is not built yet; the figures come from a
       scratch run and are listed as an open item.
   * - R10
     - A rerun at lower gmin cannot show the MOS devices' own conductance.
     - cosmetic
     - The gmin rerun is said to cover junctions only.
     - The zero_b rerun at gmin 1e-20 is not built yet.
   * - S1
     - The input opened and the sink steered on the same clock edge. Steering
       charge reaching the 10 pF input before it opens is lost and has no
       partner in the zero cycle.
     - costs margin, order set by routing skew
     - The input opens one count before the sink steers to SUM, and the zero
       cycle has the same gap count.
     - ``tests/test_sequencer.py`` checks the gap.
   * - S2
     - A range changed and changed back between two starts skipped the settle
       wait, so the sink ran far from its reference.
     - breaks the range rows in use
     - Any change of the synchronised range_b pin, idle or busy, clears both N0
       valid bits and restarts the settle wait.
     - ``tests/test_sequencer.py`` checks the toggle between starts.
