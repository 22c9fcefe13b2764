// Logic bench: the sequencer around the ideal channel model, self-checking
`timescale 1ns / 1fs

module logic_tb;

    // Set VOS_COMP so that the threshold sits at or below the reset level to run the zero_bad case instead.
    parameter real VOS_COMP = 0.0;

    localparam real PERIOD_A = 1000.0, PERIOD_B = 50000.0;
    localparam real IREF_A = 200e-12, IREF_B = 10e-12;
    localparam int SETTLE_A = 1536, SETTLE_B = 640;
    localparam int RESET_COUNTS = 32, WINDOW_COUNTS = 256, GAP_COUNTS = 1, LATENCY = 2, COUNT_FULL = 511;
    localparam int RUN_LIMIT = 4000;
    localparam real TIME_LIMIT = 2e9;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, zero = 1'b0, range_b = 1'b0;
    logic comp, reset, input_on, steer, range_latched, valid, over, zero_bad, busy;
    logic [7:0] code;
    logic [8:0] n0;
    real iin = 0.0, iref = IREF_A, period = PERIOD_A;

    sequencer sequencer (
        .clk, .rst_n, .start, .zero, .range_b, .comp, .reset, .input_on, .steer, .range(range_latched),
        .code, .n0, .valid, .over, .zero_bad, .busy
    );

    channel_model #(.VOS_COMP(VOS_COMP)) analog (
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
    integer log_input_seen[LOG];
    real log_iref[LOG];
    real steer_iref = 0.0;
    integer phase_begin = -1, release_at = -1, input_off_at = -1, steer_at = -1;
    logic open = 1'b0, zero_cycle = 1'b0, input_seen = 1'b0;
    logic reset_last = 1'b1, input_last = 1'b1, steer_last = 1'b0, busy_last = 1'b0, crossed_last = 1'b0;

    always @(negedge clk) if (rst_n) begin
        logic crossed;

        // steer only with the reset open and the input off
        crossed = steer && (reset || input_on);
        if (crossed && !crossed_last)
            fail($sformatf("steer high with reset %b and input_on %b", reset, input_on));
        crossed_last = crossed;

        if (busy && !busy_last) phase_begin = tick;

        // end of de-integration
        if (!steer && steer_last && open) begin
            if (cycles < LOG) begin
                log_zero[cycles] = zero_cycle;
                log_reset[cycles] = phase_begin < 0 ? -1 : release_at - phase_begin;
                log_window[cycles] = zero_cycle ? steer_at - release_at : input_off_at - release_at;
                log_gap[cycles] = zero_cycle ? -1 : steer_at - input_off_at;
                log_length[cycles] = tick - steer_at;
                log_release[cycles] = release_at;
                log_input_seen[cycles] = input_seen;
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
        end
        if (reset && !input_on && input_last) phase_begin = tick;

        // reset release
        if (!reset && reset_last) begin
            open = 1'b1;
            zero_cycle = !input_on;
            input_seen = input_on;
            release_at = tick;
            input_off_at = -1;
            steer_at = -1;
        end

        if (open && !input_on && input_last) input_off_at = tick;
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
    logic n0_valid_expected[2];

    initial begin
        comparator_high = analog.VTH + VOS_COMP <= analog.VREF + analog.VOS_OTA;
        n0_expected[0] = 0;
        n0_expected[1] = 0;
        n0_valid_expected[0] = 1'b0;
        n0_valid_expected[1] = 1'b0;
    end

    // Stimulus helpers
    // Inputs are driven 1 ns after a falling edge, clear of the monitor and of the rising edges.
    task automatic next(input integer counts = 1);
        repeat (counts) @(negedge clk);
        #1;
    endtask

    task automatic pulse_start(input logic with_zero, input logic check_clear);
        start = 1'b1;
        zero = with_zero;
        next();
        start = 1'b0;
        zero = 1'b0;
        if (check_clear) begin
            check("valid after start", valid, 0);
            check("busy after start", busy, 1);
        end
    endtask

    // The clock and reference follow range_b at once, as on the product.
    integer changed_at = 0;
    task automatic set_range(input logic b);
        range_b = b;
        period = b ? PERIOD_B : PERIOD_A;
        iref = b ? IREF_B : IREF_A;
        changed_at = tick;
        n0_valid_expected[0] = 1'b0;
        n0_valid_expected[1] = 1'b0;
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
    // counts, and the code against 256 Iin/Iref.
    task automatic check_start(input string label, input logic forced);
        integer runs, conversion, latched, want_runs, zero_length, difference, want_code, ideal_code;
        logic want_over;
        real ideal;

        latched = range_b;
        runs = cycles - cycles_before;
        want_runs = (forced || !n0_valid_expected[latched]) ? 2 : 1;
        check({label, ": de-integrations"}, runs, want_runs);
        check({label, ": latched range"}, range_latched, latched);
        check({label, ": valid"}, valid, 1);
        check({label, ": zero_bad"}, zero_bad, comparator_high);
        if (runs != want_runs || cycles > LOG) return;

        // zero cycle
        if (runs == 2) begin
            check({label, ": zero cycle input off at release"}, log_zero[cycles_before], 1);
            check({label, ": zero cycle input on while open"}, log_input_seen[cycles_before], 0);
            check({label, ": zero reset counts"}, log_reset[cycles_before], RESET_COUNTS);
            check({label, ": zero window counts"}, log_window[cycles_before], WINDOW_COUNTS + GAP_COUNTS);
            zero_length = log_length[cycles_before];
            check({label, ": n0 against the zero de-integration"}, n0, zero_length);
            if (comparator_high)
                check({label, ": zero de-integration with the comparator high"}, zero_length, 1);
            else if (log_iref[cycles_before] > 0.0) begin
                ideal = (analog.VTH - analog.VREF) * (latched ? analog.CF_B : analog.CF_A)
                        / (log_iref[cycles_before] * period * 1e-9);
                check_range({label, ": n0 against the pedestal"}, zero_length, $rtoi(ideal) + LATENCY,
                            $rtoi(ideal) + LATENCY + 2);
            end
            n0_expected[latched] = zero_length;
            n0_valid_expected[latched] = zero_length != COUNT_FULL && !comparator_high;
        end

        // conversion
        conversion = cycles - 1;
        check({label, ": conversion input on at release"}, log_zero[conversion], 0);
        check({label, ": conversion reset counts"}, log_reset[conversion], RESET_COUNTS);
        check({label, ": integration window counts"}, log_window[conversion], WINDOW_COUNTS);
        check({label, ": gap counts"}, log_gap[conversion], GAP_COUNTS);
        check({label, ": n0 of the latched range"}, n0, n0_expected[latched]);

        difference = log_length[conversion] - n0_expected[latched];
        want_code = difference < 0 ? 0 : (difference > 255 ? 255 : difference);
        want_over = log_length[conversion] == COUNT_FULL || n0_expected[latched] == COUNT_FULL || difference > 255;
        check({label, ": code against N1 less N0"}, code, want_code);
        check({label, ": over against N1 and N0"}, over, want_over);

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
    endtask

    // A start at a given input in LSB of the present range, and its checks once idle
    string label;

    task automatic begin_start(input real lsb, input logic forced = 1'b0);
        label = $sformatf("%s %0.1f LSB", range_b ? "B" : "A", lsb);
        if (forced) label = {label, " with zero"};
        iin = lsb * iref / 256.0;
        cycles_before = cycles;
        pulse_start(forced, 1'b1);
    endtask

    task automatic finish_start(input logic forced = 1'b0, input integer settle = 0);
        wait_idle(RUN_LIMIT);
        next();
        if (settle > 0) check_wait(changed_at, settle);
        check_start(label, forced);
    endtask

    task automatic convert(input real lsb, input logic forced = 1'b0);
        begin_start(lsb, forced);
        finish_start(forced);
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

    // zero_bad: the zero cycle ends at once and leaves no valid N0, so every start repeats it
    task automatic run_zero_bad();
        scenario = "zero_bad";
        next(10);
        convert(100.0);
        check("n0 with the comparator high", n0, 1);
        convert(100.0);
        check("n0 with the comparator high", n0, 1);
    endtask

    task automatic run_ideal();
        // first start during the wait after rst_n
        scenario = "after rst_n";
        next(10);
        begin_start(100.0);
        finish_start(1'b0, SETTLE_A);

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
        finish_start(1'b1);
        check("n0 with no reference", n0, COUNT_FULL);
        check("over with N0 at full count", over, 1);
        convert(50.0);

        // Idle change to B with a start pending through the wait
        scenario = "idle change to B";
        set_range(1'b1);
        next(5);
        begin_start(128.0);
        finish_start(1'b0, SETTLE_B);

        scenario = "range B codes";
        convert(0.0);
        convert(12.8);
        convert(243.2);
        convert(255.0);
        convert(270.0);
        convert(12.8, 1'b1);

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
        finish_start(1'b0, SETTLE_B);
        convert(243.2);

        // Busy change to A during the integration
        scenario = "busy change to A";
        abort_by_range(1'b0, 100, 1'b0);
        begin_start(128.0);
        finish_start(1'b0, SETTLE_A);
        convert(12.8);

        // Range toggled while idle between two starts (S2): N0 dropped, the wait runs from the last change
        scenario = "idle toggle, A to B to A";
        set_range(1'b1);
        next(100);
        set_range(1'b0);
        next(3);
        begin_start(128.0);
        finish_start(1'b0, SETTLE_A);

        // A start pending through a second change runs after the new wait, in the new range
        scenario = "pending start through a change";
        set_range(1'b1);
        next(5);
        begin_start(128.0);
        next(200);
        set_range(1'b0);
        next(5);
        set_range(1'b1);
        finish_start(1'b0, SETTLE_B);
        convert(243.2);
    endtask

    initial begin
        next(2);
        rst_n = 1'b1;
        changed_at = tick;
        next();
        check("busy after rst_n", busy, 0);
        check("valid after rst_n", valid, 0);

        if (comparator_high)
            run_zero_bad();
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
