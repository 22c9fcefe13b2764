// Self-checking Icarus testbench for the sequencer
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 1000.0;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, zero = 1'b0, range_b = 1'b0, comp = 1'b0;
    logic reset, input_on, steer, range, valid, over, zero_bad, busy;
    logic [7:0] code;
    logic [8:0] n0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Ideal comparator crossing a set time after steer rises
    real zero_crossing, convert_crossing;
    always @(posedge steer) begin
        fork
            #(dut.phase == dut.ZERO_DEINTEGRATE ? zero_crossing : convert_crossing) comp = 1'b1;
            @(negedge steer);
        join_any
        disable fork;
        if (steer) @(negedge steer);
        comp = 1'b0;
    end

    // Integration window from reset release to steer, and the gap
    integer window = 0, gap = 0, deintegrations = 0, failures = 0;
    always @(posedge clk) begin
        if (!reset && !steer) window <= window + 1;
        if (!reset && !steer && !input_on) gap <= gap + 1;
    end
    always @(posedge steer) deintegrations++;

    // Time of the first reset release after a start
    real started = 0, first_open = 0;
    always @(negedge reset) if (first_open < started) first_open = $realtime;

    task automatic check(input string what, input integer got, input integer want);
        if (got !== want) begin
            $display("FAIL %s: got %0d, want %0d", what, got, want);
            failures++;
        end
    endtask

    task automatic convert(input real zero_time, input real convert_time);
        zero_crossing = zero_time;
        convert_crossing = convert_time;
        window = 0;
        gap = 0;
        deintegrations = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        check("valid cleared", valid, 0);
        wait (valid);
        @(negedge clk);
    endtask

    initial begin
        #(2.25 * PERIOD) rst_n = 1'b1;
        check("busy after reset", busy, 0);

        // First start after reset waits for settling and runs a zero cycle: N0 = 15 + 2, N1 = 115 + 2
        #(10 * PERIOD);
        convert(14.5 * PERIOD, 114.5 * PERIOD);
        check("zero cycles", deintegrations, 2);
        check("window counts", window, 2 * 257);
        check("gap counts", gap, 2 * 257 - 256);
        check("n0", n0, 17);
        check("code", code, 100);
        check("over", over, 0);
        check("zero_bad", zero_bad, 0);

        // N0 is reused, then a negative difference and an overflow
        convert(0, 3.2 * PERIOD);
        check("reuse cycles", deintegrations, 1);
        check("code low", code, 0);
        check("over low", over, 0);
        convert(0, 600 * PERIOD);
        check("code full", code, 255);
        check("over full", over, 1);

        // Range change mid-conversion aborts, then the next start waits and repeats the zero cycle in range B
        convert_crossing = 50 * PERIOD;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (100) @(negedge clk);
        range_b = 1'b1;
        repeat (4) @(negedge clk);
        check("abort busy", busy, 0);
        check("abort valid", valid, 0);
        check("range B", range, 1);
        repeat (10) @(negedge clk);
        convert(20.5 * PERIOD, 40.5 * PERIOD);
        check("range B cycles", deintegrations, 2);
        check("range B n0", n0, 23);
        check("range B code", code, 20);

        // Back to range A: a zero cycle in B left no valid N0 for A, so a zero cycle runs first
        range_b = 1'b0;
        repeat (10) @(negedge clk);
        convert(14.5 * PERIOD, 64.5 * PERIOD);
        check("back to A cycles", deintegrations, 2);
        check("back to A code", code, 50);
        convert(0, 64.5 * PERIOD);
        check("A reuse cycles", deintegrations, 1);

        // Range toggled while idle and set back before the next start: N0 is dropped and the settle wait
        // runs again from the last change
        range_b = 1'b1;
        repeat (100) @(negedge clk);
        range_b = 1'b0;
        repeat (3) @(negedge clk);
        started = $realtime;
        convert(14.5 * PERIOD, 64.5 * PERIOD);
        check("toggle cycles", deintegrations, 2);
        check("toggle wait", first_open >= started + (1536 + 32) * PERIOD, 1);

        if (failures == 0) $display("PASS");
        $finish;
    end

    initial begin
        #(20000 * PERIOD);
        $display("FAIL timeout");
        $finish;
    end

endmodule
