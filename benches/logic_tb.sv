// Logic bench: the sequencer around the ideal channel model, self-checking
`timescale 1ns / 1fs

module logic_tb;

    // Set VOS_COMP so that the threshold sits at or below the reset level to run the zero_bad case instead.
    parameter real VOS_COMP = 0.0;

    // A dark current at IN, in LSB of range B, runs the dark zero cases instead.
    parameter real DARK_LSB = 0.0;

    localparam real PERIOD_A = 1000.0, PERIOD_B = 50000.0;
    localparam real IREF_A = 200e-12, IREF_B = 10e-12;
    localparam int SETTLE_A = 1536, SETTLE_B = 640;
    localparam int RESET_COUNTS = 32, WINDOW_COUNTS = 256, GAP_COUNTS = 1, LATENCY = 2, COUNT_FULL = 511;
    localparam int START_SYNC = 3, RESET_SYNC = 2;
    localparam int RUN_LIMIT = 4000;
    localparam real TIME_LIMIT = 5e9;

    // The comparator delay keeps every crossing 0.3 count clear of the clock edges.
    localparam real DELAY_COUNTS = 0.3;
    localparam real IDARK = DARK_LSB * IREF_B / 256.0;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, zero = 1'b0, dark = 1'b0, range_b = 1'b0;
    logic comp, reset, input_on, steer, range_latched, valid, over, under, zero_bad, n0_dark, busy;
    logic [7:0] code;
    logic [8:0] n0, n1;
    real iin = 0.0, iref = IREF_A, period = PERIOD_A;

    sequencer sequencer (
        .clk, .rst_n, .start, .zero, .dark, .range_b, .comp, .reset, .input_on, .steer, .range(range_latched),
        .code, .n0, .n1, .valid, .over, .under, .zero_bad, .n0_dark, .busy
    );

    channel_model #(
        .VOS_COMP(VOS_COMP), .IDARK(IDARK),
        .TD_A(DELAY_COUNTS * PERIOD_A * 1e-9), .TD_B(DELAY_COUNTS * PERIOD_B * 1e-9)
    ) analog (
        .iin, .iref, .reset, .input_on, .steer, .range_b(range_latched), .comp
    );

    always #(period / 2) clk = !clk;

    // Failures
    integer failures = 0, checks = 0;
    string scenario = "reset";

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s at %0.3f ms", scenario, what, $realtime / 1e6);
    endtask

    task automatic check(input string what, input integer got, input integer want);
        checks++;
        if (got !== want) fail($sformatf("%s is %0d, want %0d", what, got, want));
    endtask

    task automatic check_range(input string what, input integer got, input integer low, input integer high);
        checks++;
        if ($isunknown(got) || got < low || got > high)
            fail($sformatf("%s is %0d, want %0d to %0d", what, got, low, high));
    endtask

    task automatic finish_bench();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Clock count
    // Outputs change on the rising edge and are sampled on the falling one, so an event's tick is the number of
    // the rising edge that made it.
    integer tick = 0;
    always @(posedge clk) tick++;

    // Cycle monitor
    // One log entry per finished de-integration. A cycle cut short by a range change is counted as aborted.
    localparam int LOG = 256;
    integer cycles = 0, aborted = 0;
    integer log_zero[LOG], log_reset[LOG], log_window[LOG], log_gap[LOG], log_length[LOG], log_release[LOG];
    integer log_input_seen[LOG], log_reset_off[LOG], log_input_offs[LOG];
    real log_iref[LOG];
    real steer_iref = 0.0;
    integer phase_begin = -1, release_at = -1, input_off_at = -1, steer_at = -1, input_offs = 0;
    logic open = 1'b0, zero_cycle = 1'b0, input_seen = 1'b0, reset_off = 1'b0, released_off = 1'b0;
    logic reset_last = 1'b1, input_last = 1'b1, steer_last = 1'b0, busy_last = 1'b0, crossed_last = 1'b0;

    always @(negedge clk) if (rst_n) begin
        logic crossed;

        // steer only with the reset open and the input off
        crossed = steer && (reset || input_on);
        if (crossed && !crossed_last)
            fail($sformatf("steer high with reset %b and input_on %b", reset, input_on));
        crossed_last = crossed;

        if (busy && !busy_last) begin
            phase_begin = tick;
            reset_off = 1'b0;
        end

        // end of de-integration
        if (!steer && steer_last && open) begin
            if (cycles < LOG) begin
                log_zero[cycles] = zero_cycle;
                log_reset[cycles] = phase_begin < 0 ? -1 : release_at - phase_begin;
                log_window[cycles] = input_off_at < 0 ? steer_at - release_at : input_off_at - release_at;
                log_gap[cycles] = input_off_at < 0 ? -1 : steer_at - input_off_at;
                log_length[cycles] = tick - steer_at;
                log_release[cycles] = release_at;
                log_input_seen[cycles] = input_seen;
                log_reset_off[cycles] = released_off;
                log_input_offs[cycles] = input_offs;
                log_iref[cycles] = steer_iref;
            end
            cycles++;
            open = 1'b0;
        end

        // reset closed, or the input switched off during reset: a reset phase begins
        if (reset && !reset_last) begin
            if (open) aborted++;
            open = 1'b0;
            phase_begin = tick;
            reset_off = 1'b0;
        end
        if (reset && !input_on && input_last) phase_begin = tick;
        if (reset && busy && !input_on) reset_off = 1'b1;

        // reset release
        if (!reset && reset_last) begin
            open = 1'b1;
            zero_cycle = !input_on;
            input_seen = input_on;
            released_off = reset_off;
            release_at = tick;
            input_off_at = -1;
            input_offs = 0;
            steer_at = -1;
        end

        if (open && !input_on && input_last) begin
            input_off_at = tick;
            input_offs++;
        end
        if (open && input_on) input_seen = 1'b1;
        if (open && steer && !steer_last) begin
            steer_at = tick;
            steer_iref = iref;
        end

        reset_last = reset;
        input_last = input_on;
        steer_last = steer;
        busy_last = busy;
    end

    // Expected N0 bookkeeping, one per range
    logic comparator_high;
    integer n0_expected[2];
    logic n0_valid_expected[2], n0_dark_expected[2];

    task automatic forget_n0();
        for (int b = 0; b < 2; b++) begin
            n0_valid_expected[b] = 1'b0;
            n0_dark_expected[b] = 1'b0;
        end
    endtask

    initial begin
        comparator_high = analog.VTH + VOS_COMP <= analog.VREF + analog.VOS_OTA;
        n0_expected[0] = 0;
        n0_expected[1] = 0;
        forget_n0();
    end

    // N0 of an ideal zero cycle: the pedestal, the dark current if the input was on, and the comparator delay,
    // rounded up to the next clock, plus the synchroniser latency
    function automatic integer n0_ideal(input logic b, input logic with_dark, input real reference);
        real counts;
        counts = (analog.VTH + VOS_COMP - analog.VREF) * (b ? analog.CF_B : analog.CF_A)
                 / (reference * (b ? PERIOD_B : PERIOD_A) * 1e-9) + DELAY_COUNTS;
        if (with_dark) counts += 256.0 * IDARK / reference;
        return $rtoi($ceil(counts)) + LATENCY;
    endfunction

    // Stimulus helpers
    // Inputs are driven 1 ns after a falling edge, clear of the monitor and of the rising edges.
    task automatic next(input integer counts = 1);
        repeat (counts) @(negedge clk);
        #1;
    endtask

    // With check_clear, the start comes while idle, and busy must rise on the third clock after the one that
    // first sees it.
    task automatic pulse_start(input logic with_zero, input logic check_clear, input logic with_dark = 1'b0);
        start = 1'b1;
        zero = with_zero;
        dark = with_dark;
        next();
        start = 1'b0;
        zero = 1'b0;
        dark = 1'b0;
        if (check_clear) begin
            for (int k = 0; k < START_SYNC; k++) begin
                check($sformatf("busy %0d clocks after the one that sees start", k), busy, 0);
                next();
            end
            check("valid after start", valid, 0);
            check("busy after start", busy, 1);
        end
    endtask

    // start and dark one clock wide each, apart by 0.4 clock across a rising edge, so that the first is seen
    // one clock before the other
    task automatic pulse_skewed(input logic dark_first);
        integer first_tick;
        @(negedge clk);
        #(0.3 * period);
        if (dark_first) dark = 1'b1; else start = 1'b1;
        first_tick = tick;
        #(0.4 * period);
        if (dark_first) start = 1'b1; else dark = 1'b1;
        check("clocks between the rises of start and dark", tick - first_tick, 1);
        #(0.6 * period);
        if (dark_first) dark = 1'b0; else start = 1'b0;
        #(0.4 * period);
        if (dark_first) start = 1'b0; else dark = 1'b0;
        next();
    endtask

    // The clock and reference follow range_b at once, as on the product.
    integer changed_at = 0;
    task automatic set_range(input logic b);
        range_b = b;
        period = b ? PERIOD_B : PERIOD_A;
        iref = b ? IREF_B : IREF_A;
        changed_at = tick;
        forget_n0();
    endtask

    task automatic wait_idle(input integer limit);
        integer counts;
        counts = 0;
        while (busy !== 1'b0 && counts < limit) begin
            next();
            counts++;
        end
        if (busy !== 1'b0) fail($sformatf("still busy after %0d counts", limit));
    endtask

    integer cycles_before = 0;

    // The first reset release after a change of range or rst_n comes after the settle wait and the reset.
    task automatic check_wait(input integer since, input integer settle);
        integer first;
        first = -1;
        for (int k = cycles_before; k < cycles && k < LOG; k++)
            if (first < 0) first = log_release[k];
        if (first < 0)
            fail("no reset release after the settle wait");
        else
            check_range("reset release after the change", first - since, settle + RESET_COUNTS + 1,
                        settle + RESET_COUNTS + 8);
    endtask

    // Checks of one finished start
    // Each start is checked against the cycle log: the phase lengths, N0 and the code from the de-integration
    // counts, and the code against 256 Iin/Iref. A dark zero's cycle must look like a conversion from its reset
    // to its gap. With a start pending through a settle wait, busy rises before the reset phase does, so the
    // reset of a dark zero, which switches nothing at its start, cannot be timed.
    task automatic check_start(input string label, input logic forced, input logic with_dark, input logic pending);
        integer runs, first, conversion, latched, want_runs, zero_length, difference, want_code, ideal_code;
        logic want_over, want_under;
        real ideal, seen;

        latched = range_b;
        runs = cycles - cycles_before;
        want_runs = (forced || with_dark || !n0_valid_expected[latched]) ? 2 : 1;
        check({label, ": de-integrations"}, runs, want_runs);
        check({label, ": latched range"}, range_latched, latched);
        check({label, ": valid"}, valid, 1);
        check({label, ": zero_bad"}, zero_bad, comparator_high);
        if (runs != want_runs || cycles > LOG) return;

        // zero cycle
        if (runs == 2) begin
            first = cycles_before;
            if (with_dark) begin
                check({label, ": dark zero input on at release"}, log_zero[first], 0);
                check({label, ": dark zero input off in reset"}, log_reset_off[first], 0);
                check({label, ": dark zero input-off edges while open"}, log_input_offs[first], 1);
                if (!pending) check({label, ": dark zero reset counts"}, log_reset[first], RESET_COUNTS);
                check({label, ": dark zero integration window counts"}, log_window[first], WINDOW_COUNTS);
                check({label, ": dark zero gap counts"}, log_gap[first], GAP_COUNTS);
            end else begin
                check({label, ": zero cycle input off at release"}, log_zero[first], 1);
                check({label, ": zero cycle input off in reset"}, log_reset_off[first], 1);
                check({label, ": zero cycle input on while open"}, log_input_seen[first], 0);
                check({label, ": zero reset counts"}, log_reset[first], RESET_COUNTS);
                check({label, ": zero window counts"}, log_window[first], WINDOW_COUNTS + GAP_COUNTS);
            end
            zero_length = log_length[first];
            check({label, ": n0 against the zero de-integration"}, n0, zero_length);
            if (comparator_high)
                check({label, ": zero de-integration with the comparator high"}, zero_length, 1);
            else if (log_iref[first] > 0.0) begin
                ideal = (analog.VTH - analog.VREF) * (latched ? analog.CF_B : analog.CF_A)
                        / (log_iref[first] * period * 1e-9);
                check_range({label, ": n0 against the pedestal"}, zero_length, $rtoi(ideal) + LATENCY,
                            $rtoi(ideal) + LATENCY + 2);
                check({label, ": n0 against the pedestal, delay and dark current"}, zero_length,
                      n0_ideal(latched, with_dark, log_iref[first]));
            end
            n0_expected[latched] = zero_length;
            n0_valid_expected[latched] = zero_length != COUNT_FULL && !comparator_high;
            n0_dark_expected[latched] = with_dark && n0_valid_expected[latched];
        end

        // conversion
        conversion = cycles - 1;
        check({label, ": conversion input on at release"}, log_zero[conversion], 0);
        check({label, ": conversion input off in reset"}, log_reset_off[conversion], 0);
        check({label, ": conversion input-off edges while open"}, log_input_offs[conversion], 1);
        check({label, ": conversion reset counts"}, log_reset[conversion], RESET_COUNTS);
        check({label, ": integration window counts"}, log_window[conversion], WINDOW_COUNTS);
        check({label, ": gap counts"}, log_gap[conversion], GAP_COUNTS);
        check({label, ": n0 of the latched range"}, n0, n0_expected[latched]);
        check({label, ": n0_dark of the latched range"}, n0_dark, n0_dark_expected[latched]);
        check({label, ": n1 against the de-integration"}, n1, log_length[conversion]);

        difference = log_length[conversion] - n0_expected[latched];
        want_code = difference < 0 ? 0 : (difference > 255 ? 255 : difference);
        want_over = log_length[conversion] == COUNT_FULL || n0_expected[latched] == COUNT_FULL || difference > 255;
        want_under = difference < 0 || log_length[conversion] == 1;
        check({label, ": code against N1 less N0"}, code, want_code);
        check({label, ": over against N1 and N0"}, over, want_over);
        check({label, ": under against N1 and N0"}, under, want_under);

        // against the ideal code
        if (comparator_high || iref <= 0.0 || n0_expected[latched] == COUNT_FULL) return;
        ideal = 256.0 * iin / iref;
        if (ideal > 256.0) begin
            check({label, ": code above full scale"}, code, 255);
            check({label, ": over above full scale"}, over, 1);
        end else if (ideal < 0.0) begin
            check({label, ": code below zero"}, code, 0);
            check({label, ": over below zero"}, over, 0);
        end else begin
            ideal_code = $rtoi(ideal + 0.5);
            check_range({label, ": code against 256 Iin/Iref"}, code, ideal_code - 1, ideal_code + 1);
            if (ideal < 250.0) check({label, ": over in range"}, over, 0);
        end

        // A dark N0 holds the dark current, so only the sensor current is left in the code. Two rounded counts
        // keep the code strictly within one count of what the conversion saw beyond its N0.
        seen = n0_dark_expected[latched] ? ideal : ideal + 256.0 * IDARK / iref;
        if (seen > -1.0 && seen < 256.0) begin
            checks++;
            if (code <= seen - 1.0 || code >= seen + 1.0)
                fail($sformatf("%s: code is %0d, want within a count of %0.3f", label, code, seen));
        end
        if (seen <= -1.0)
            check({label, ": under below zero"}, under, 1);
        else if (seen >= 0.0)
            check({label, ": under at or above zero"}, under, 0);
    endtask

    // A start at a given input in LSB of the present range, and its checks once idle
    string label;
    logic start_forced = 1'b0, start_dark = 1'b0;

    task automatic begin_start(input real lsb, input logic forced = 1'b0, input logic with_dark = 1'b0);
        label = $sformatf("%s %0.1f LSB", range_b ? "B" : "A", lsb);
        if (forced) label = {label, " with zero"};
        if (with_dark) label = {label, " with dark"};
        start_forced = forced;
        start_dark = with_dark;
        iin = lsb * iref / 256.0;
        cycles_before = cycles;
        pulse_start(forced, 1'b1, with_dark);
    endtask

    task automatic finish_start(input integer settle = 0);
        wait_idle(RUN_LIMIT);
        next();
        if (settle > 0) check_wait(changed_at, settle);
        check_start(label, start_forced, start_dark, settle > 0);
    endtask

    task automatic convert(input real lsb, input logic forced = 1'b0, input logic with_dark = 1'b0);
        begin_start(lsb, forced, with_dark);
        finish_start();
    endtask

    // A start whose start and dark lines are a fraction of a clock apart
    task automatic convert_skewed(input real lsb, input logic dark_first);
        label = $sformatf("%s %0.1f LSB with dark %s start", range_b ? "B" : "A", lsb,
                          dark_first ? "leading" : "lagging");
        start_forced = 1'b0;
        start_dark = 1'b1;
        iin = lsb * iref / 256.0;
        cycles_before = cycles;
        pulse_skewed(dark_first);
        for (int k = 0; k < START_SYNC + 2 && !busy; k++) next();
        check("busy after a skewed start", busy, 1);
        finish_start();
    endtask

    // Range change while busy: the running sequence is dropped and the outputs return to idle
    task automatic abort_by_range(input logic b, input integer after, input logic forced);
        integer aborted_before;
        iin = 100.0 * iref / 256.0;
        cycles_before = cycles;
        aborted_before = aborted;
        pulse_start(forced, 1'b1);
        next(after);
        set_range(b);
        next(6);
        check("aborted cycles", aborted - aborted_before, 1);
        check("finished cycles after abort", cycles - cycles_before, 0);
        check("busy after abort", busy, 0);
        check("valid after abort", valid, 0);
        check("reset after abort", reset, 1);
        check("input_on after abort", input_on, 1);
        check("steer after abort", steer, 0);
        check("range after abort", range_latched, b);
    endtask

    // rst_n low for two clocks: the switches idle, no N0 kept, and the settle wait runs again
    task automatic pulse_rst_n();
        rst_n = 1'b0;
        next(2);
        check("reset with rst_n low", reset, 1);
        check("input_on with rst_n low", input_on, 1);
        check("steer with rst_n low", steer, 0);
        check("busy with rst_n low", busy, 0);
        check("valid with rst_n low", valid, 0);
        check("n0_dark with rst_n low", n0_dark, 0);
        rst_n = 1'b1;
        changed_at = tick;
        forget_n0();
    endtask

    // zero_bad: the zero cycle ends at once and leaves no valid N0, so every start repeats it
    task automatic run_zero_bad();
        scenario = "zero_bad";
        next(10);
        convert(100.0);
        check("n0 with the comparator high", n0, 1);
        convert(100.0);
        check("n0 with the comparator high", n0, 1);

        // At no input OUT stays above the threshold, so N1 is 1 as well and only that sets under.
        convert(0.0);
        check("n1 with the comparator high", n1, 1);
        check("under with the comparator high", under, 1);
    endtask

    task automatic run_ideal();
        // first start during the wait after rst_n, whose release passes RESET_SYNC flops; the launch takes one
        // clock more
        scenario = "after rst_n";
        next(10);
        begin_start(100.0);
        finish_start(SETTLE_A);
        check("reset release after rst_n", log_release[cycles_before] - changed_at,
              SETTLE_A + RESET_COUNTS + RESET_SYNC + 1);

        scenario = "range A codes";
        convert(0.0);
        convert(12.8);
        convert(128.0);
        convert(243.2);
        convert(255.0);
        convert(270.0);
        convert(-5.0);
        convert(128.0, 1'b1);
        convert(128.0);

        // under below zero, and beyond the pedestal, where the comparator is high when steer rises
        scenario = "range A under";
        convert(5.0);
        check("under at +5 LSB", under, 0);
        convert(-25.0);
        check("n1 beyond the pedestal", n1, 1);
        check("under beyond the pedestal", under, 1);
        convert(-5.0);
        check("under at -5 LSB", under, 1);
        convert(0.0);
        check("under at 0 LSB", under, 0);

        // A start while busy is ignored, during integration and de-integration alike
        scenario = "start while busy";
        begin_start(64.0);
        next(100);
        pulse_start(1'b1, 1'b0);
        for (int k = 0; k < RUN_LIMIT && !steer && busy; k++) next();
        pulse_start(1'b1, 1'b0);
        finish_start();
        cycles_before = cycles;
        next(600);
        check("cycles after a start while busy", cycles - cycles_before, 0);
        check("busy after a start while busy", busy, 0);

        // A start raised during the de-integration and held past its end is not queued either
        scenario = "start held through the end";
        begin_start(64.0);
        for (int k = 0; k < RUN_LIMIT && !steer && busy; k++) next();
        start = 1'b1;
        finish_start();
        cycles_before = cycles;
        next(20);
        start = 1'b0;
        next(600);
        check("cycles after a held start", cycles - cycles_before, 0);
        check("busy after a held start", busy, 0);
        check("valid after a held start", valid, 1);

        // No reference: N1 runs to full count
        scenario = "no reference";
        iref = 0.0;
        convert(0.0);
        check("over with N1 at full count", over, 1);
        check("code with N1 at full count", code, 255);

        // An N0 at full count sets over and is not valid. The reference returns before the conversion.
        begin_start(0.0, 1'b1);
        for (int k = 0; k < RUN_LIMIT && cycles == cycles_before && busy; k++) next();
        iref = IREF_A;
        iin = 50.0 * iref / 256.0;
        finish_start();
        check("n0 with no reference", n0, COUNT_FULL);
        check("over with N0 at full count", over, 1);
        convert(50.0);

        // Idle change to B with a start pending through the wait
        scenario = "idle change to B";
        set_range(1'b1);
        next(5);
        begin_start(128.0);
        finish_start(SETTLE_B);

        scenario = "range B codes";
        convert(0.0);
        convert(12.8);
        convert(243.2);
        convert(255.0);
        convert(270.0);
        convert(12.8, 1'b1);

        scenario = "range B under";
        convert(5.0);
        convert(-5.0);
        check("under at -5 LSB", under, 1);
        convert(-25.0);
        check("n1 beyond the pedestal", n1, 1);
        check("under beyond the pedestal", under, 1);

        // Idle change back to A after a zero cycle in B: A runs its own zero cycle (R4)
        scenario = "idle change to A";
        set_range(1'b0);
        next(SETTLE_A + 40);
        begin_start(100.0);
        finish_start();
        convert(190.0);

        // Busy change to B during the zero cycle
        scenario = "busy change to B";
        abort_by_range(1'b1, 50, 1'b1);
        begin_start(12.8);
        finish_start(SETTLE_B);
        convert(243.2);

        // Busy change to A during the integration
        scenario = "busy change to A";
        abort_by_range(1'b0, 100, 1'b0);
        begin_start(128.0);
        finish_start(SETTLE_A);
        convert(12.8);

        // Range toggled while idle between two starts (S2): N0 dropped, the wait runs from the last change
        scenario = "idle toggle, A to B to A";
        set_range(1'b1);
        next(100);
        set_range(1'b0);
        next(3);
        begin_start(128.0);
        finish_start(SETTLE_A);

        // A start pending through a second change runs after the new wait, in the new range
        scenario = "pending start through a change";
        set_range(1'b1);
        next(5);
        begin_start(128.0);
        next(200);
        set_range(1'b0);
        next(5);
        set_range(1'b1);
        finish_start(SETTLE_B);
        convert(243.2);
    endtask

    // Dark zero cases, in range B, where half an LSB of dark current moves N0 by one count. A dark start is
    // taken with the beam off, so its own conversion reads zero.
    task automatic run_dark();
        scenario = "normal zero in the dark";
        next(SETTLE_B + 40);
        convert(128.0, 1'b1);

        scenario = "dark with zero low and a valid N0";
        convert(0.0, 1'b0, 1'b1);
        check("n0_dark after a dark zero", n0_dark, 1);

        scenario = "codes after a dark zero";
        convert(128.0);
        convert(243.2);
        convert(0.0);
        check("under at 0 LSB", under, 0);
        convert(5.0);
        convert(-5.0);
        check("under at -5 LSB", under, 1);
        convert(-25.0);
        check("under beyond the pedestal", under, 1);

        scenario = "normal zero after a dark zero";
        convert(128.0, 1'b1);
        check("n0_dark after a normal zero", n0_dark, 0);

        scenario = "dark with zero high";
        convert(0.0, 1'b1, 1'b1);

        scenario = "dark applies once";
        convert(128.0);
        dark = 1'b1;
        next(10);
        dark = 1'b0;
        next(10);
        convert(128.0);

        scenario = "dark raised with start";
        convert(128.0, 1'b1);
        convert(0.0, 1'b0, 1'b1);

        scenario = "dark leading start";
        convert(128.0, 1'b1);
        convert_skewed(0.0, 1'b1);

        scenario = "dark lagging start";
        convert(128.0, 1'b1);
        convert_skewed(0.0, 1'b0);

        // A range change and back drops the dark N0, and the next start runs a normal zero (R23)
        scenario = "dark zero, range change and back";
        convert(0.0, 1'b0, 1'b1);
        set_range(1'b0);
        next(100);
        check("n0_dark after a change to A", n0_dark, 0);
        set_range(1'b1);
        next(10);
        check("n0_dark after the change back", n0_dark, 0);
        next(SETTLE_B + 40);
        convert(128.0);
        check("n0_dark after the next start", n0_dark, 0);

        scenario = "dark start through the settle wait";
        set_range(1'b0);
        next(5);
        set_range(1'b1);
        next(5);
        begin_start(0.0, 1'b0, 1'b1);
        finish_start(SETTLE_B);
        convert(12.8);

        scenario = "rst_n after a dark zero";
        pulse_rst_n();
        next(5);
        begin_start(128.0);
        finish_start(SETTLE_B);
        check("n0_dark after rst_n and a start", n0_dark, 0);
    endtask

    initial begin
        if (DARK_LSB > 0.0) set_range(1'b1);
        next(2);
        rst_n = 1'b1;
        changed_at = tick;
        next();
        check("busy after rst_n", busy, 0);
        check("valid after rst_n", valid, 0);

        if (comparator_high)
            run_zero_bad();
        else if (DARK_LSB > 0.0)
            run_dark();
        else
            run_ideal();
        finish_bench();
    end

    initial begin
        #(TIME_LIMIT);
        fail("bench timed out");
        finish_bench();
    end

endmodule
