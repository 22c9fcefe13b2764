// Model bench: sequencer and channel model, a zero cycle and 100 pA in range A, the range A transfer curve, then a
// zero cycle and 9.5 pA in range B
`timescale 1ns / 1fs

module model_tb;

    // channel model parameters, set per corner by measure/model_bench.py
    parameter real VREF = 1.8;
    parameter real VTH = 1.86;
    parameter real CF_A = 50e-15;
    parameter real CF_B = 130e-15;
    parameter real A0 = 1e6;
    parameter real GM = 1e30;
    parameter real FU_A = 1e30;
    parameter real FU_B = 1e30;
    parameter real CIN = 10e-12;
    parameter real IDARK = 0.0;
    parameter real ILEAK = 0.0;
    parameter real IDUMP = 0.0;
    parameter real QKICK = 0.0;
    parameter real QINPUT_OFF = 0.0;
    parameter real QSTEER = 0.0;
    parameter real ILOST = 0.0;
    parameter real ROUT = 1e18;
    parameter real VOS_OTA = 0.0;
    parameter real VOS_COMP = 0.0;
    parameter real TD_A = 0.0;
    parameter real TD_B = 0.0;

    // bench
    parameter real IREF = 200e-12;
    parameter real PERIOD = 1000.0;
    parameter real INPUT = 100e-12;
    parameter integer STEPS = 16;  // sweep points per LSB
    parameter real IREF_B = 10e-12;
    parameter real PERIOD_B = 50000.0;
    parameter real INPUT_B = 9.5e-12;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, zero = 1'b0, dark = 1'b0, range_b = 1'b0;
    logic comp, reset, input_on, steer, range_latched, valid, over, under, zero_bad, n0_dark, busy;
    logic [7:0] code;
    logic [8:0] n0, n1;
    real iin = 0.0, iref = IREF, period = PERIOD;

    sequencer sequencer (
        .clk, .rst_n, .start, .zero, .dark, .range_b, .comp, .reset, .input_on, .steer, .range(range_latched),
        .code, .n0, .n1, .valid, .over, .under, .zero_bad, .n0_dark, .busy
    );

    channel_model #(
        .VREF(VREF), .VTH(VTH), .CF_A(CF_A), .CF_B(CF_B), .A0(A0), .GM(GM), .FU_A(FU_A), .FU_B(FU_B),
        .CIN(CIN), .IDARK(IDARK), .ILEAK(ILEAK), .IDUMP(IDUMP), .QKICK(QKICK), .QINPUT_OFF(QINPUT_OFF),
        .QSTEER(QSTEER), .ILOST(ILOST), .ROUT(ROUT), .VOS_OTA(VOS_OTA), .VOS_COMP(VOS_COMP), .TD_A(TD_A),
        .TD_B(TD_B)
    ) analog (
        .iin, .iref, .reset, .input_on, .steer, .range_b(range_latched), .comp
    );

    always #(period / 2) clk = !clk;

    // Fractional counts
    // comp's first rise after each steering edge, in counts. After a start that ran a zero cycle, counts_zero is
    // the zero cycle's and counts_last the conversion's.
    real steer_time = 0.0, counts_last = -1.0, counts_zero = -1.0;
    logic armed = 1'b0;

    always @(posedge steer) begin
        steer_time = $realtime;
        armed = 1'b1;
    end

    always @(posedge comp) begin
        if (armed) begin
            counts_zero = counts_last;
            counts_last = ($realtime - steer_time) / period;
            armed = 1'b0;
        end
    end

    task automatic print_fraction(input string name, input real ideal);
        if (counts_zero < 0.0 || counts_last < 0.0) begin
            $display("ERROR: no comparator edge after a steering edge for %s", name);
            $finish(1);
        end
        $display("%s = %0.6f", name, counts_last - counts_zero - ideal);
    endtask

    // busy rises three clocks after start is seen, after start has fallen.
    task automatic convert(input real current);
        iin = current;
        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        wait (busy);
        wait (!busy);
        @(negedge clk);
        if (!valid) begin
            $display("ERROR: no valid code at %g A", current);
            $finish(1);
        end
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // zero cycle and the main point
        repeat (1560) @(negedge clk);
        convert(INPUT);
        $display("model_code = %0d", code);
        $display("model_n0 = %0d", n0);
        print_fraction("model_frac", 256.0 * INPUT / IREF);

        // transfer curve on the same N0
        for (int k = 0; k <= 256 * STEPS; k++) begin
            convert(IREF / 256.0 * k / STEPS);
            $display("point %0.9e %0d %0d", IREF / 256.0 * k / STEPS, code, over);
        end

        // range B: the range change brings the settle wait and a zero cycle of its own
        range_b = 1'b1;
        iref = IREF_B;
        period = PERIOD_B;
        armed = 1'b0;
        counts_last = -1.0;
        counts_zero = -1.0;
        convert(INPUT_B);
        $display("model_code_b = %0d", code);
        $display("model_n0_b = %0d", n0);
        print_fraction("model_frac_b", 256.0 * INPUT_B / IREF_B);
        $finish;
    end

    initial begin
        #(PERIOD * 2000.0 * (256 * STEPS + 10) + PERIOD_B * 4000.0);
        $display("ERROR: model bench timed out");
        $finish(1);
    end

endmodule
