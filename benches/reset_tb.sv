// Reset test: sequencer outputs still unknown after two clocks of rst_n low, and the switches' idle values
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int RELEASE_CLOCKS = 8;
    localparam int RUN_LIMIT = 4000;

    // rst_n starts high so that its fall is a real edge. Every flop of the sequencer has no initialiser, so it
    // holds x until rst_n acts.
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, zero = 1'b0, dark = 1'b0, range_b = 1'b0, comp = 1'b0;
    logic reset, input_on, steer, range_latched, valid, over, under, zero_bad, n0_dark, busy;
    logic [7:0] code;
    logic [8:0] n0, n1;

    sequencer sequencer (
        .clk, .rst_n, .start, .zero, .dark, .range_b, .comp, .reset, .input_on, .steer, .range(range_latched),
        .code, .n0, .n1, .valid, .over, .under, .zero_bad, .n0_dark, .busy
    );

    always #(PERIOD / 2) clk = !clk;

    function automatic integer unknowns();
        logic [35:0] outputs;
        integer count;
        outputs = {reset, input_on, steer, range_latched, code, n0, n1, valid, over, under, zero_bad, n0_dark, busy};
        count = 0;
        for (int k = 0; k < $bits(outputs); k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    // switches away from idle: reset closed, input on, sink to the dump
    function automatic integer not_idle();
        return (reset !== 1'b1) + (input_on !== 1'b1) + (steer !== 1'b0);
    endfunction

    integer start_unknowns, reset_unknowns, release_unknowns, reset_not_idle = 0;

    task automatic note_idle();
        if (not_idle() > reset_not_idle) reset_not_idle = not_idle();
    endtask

    initial begin
        #1 start_unknowns = unknowns();
        repeat (2) @(negedge clk);

        // two clocks of reset, counted just before rst_n rises; the switches idle at once
        rst_n = 1'b0;
        #1 note_idle();
        repeat (2) @(negedge clk);
        reset_unknowns = unknowns();
        note_idle();
        rst_n = 1'b1;

        // the largest count over the clocks after the release
        release_unknowns = 0;
        repeat (RELEASE_CLOCKS) begin
            @(negedge clk);
            if (unknowns() > release_unknowns) release_unknowns = unknowns();
        end

        // A zero cycle with comp held low de-integrates to full count. rst_n falls a quarter clock after a
        // rising edge, and the switches must be idle before the next one.
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        for (int k = 0; k < RUN_LIMIT && steer !== 1'b1; k++) @(negedge clk);
        repeat (10) @(negedge clk);
        if (not_idle() != 3) begin
            $display("FAIL no de-integration under way, so rst_n was not tested during one");
            reset_not_idle = 3;
        end
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 note_idle();
        repeat (2) @(negedge clk);
        note_idle();
        rst_n = 1'b1;

        $display("start_unknowns = %0d", start_unknowns);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("release_unknowns = %0d", release_unknowns);
        $display("reset_not_idle = %0d", reset_not_idle);
        $finish;
    end

endmodule
