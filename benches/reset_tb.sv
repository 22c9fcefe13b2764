// Reset test: sequencer outputs still unknown after two clocks of rst_n low
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int RELEASE_CLOCKS = 8;

    // rst_n starts high so that its fall is a real edge. Every flop of the sequencer has no initialiser, so it
    // holds x until rst_n acts.
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, zero = 1'b0, range_b = 1'b0, comp = 1'b0;
    logic reset, input_on, steer, range_latched, valid, over, zero_bad, busy;
    logic [7:0] code;
    logic [8:0] n0;

    sequencer sequencer (
        .clk, .rst_n, .start, .zero, .range_b, .comp, .reset, .input_on, .steer, .range(range_latched),
        .code, .n0, .valid, .over, .zero_bad, .busy
    );

    always #(PERIOD / 2) clk = !clk;

    function automatic integer unknowns();
        logic [24:0] outputs;
        integer count;
        outputs = {reset, input_on, steer, range_latched, code, n0, valid, over, zero_bad, busy};
        count = 0;
        for (int k = 0; k < $bits(outputs); k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    integer start_unknowns, reset_unknowns, release_unknowns;

    initial begin
        #1 start_unknowns = unknowns();
        repeat (2) @(negedge clk);

        // two clocks of reset, counted just before rst_n rises
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        reset_unknowns = unknowns();
        rst_n = 1'b1;

        // the largest count over the clocks after the release
        release_unknowns = 0;
        repeat (RELEASE_CLOCKS) begin
            @(negedge clk);
            if (unknowns() > release_unknowns) release_unknowns = unknowns();
        end

        $display("start_unknowns = %0d", start_unknowns);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("release_unknowns = %0d", release_unknowns);
        $finish;
    end

endmodule
