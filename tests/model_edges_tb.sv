// Comparator edges of the channel model on known lines of OUT
`timescale 1ns / 1fs

module model_edges_tb;

    parameter real TD = 100e-9;
    parameter real DARK = 0.0;

    // one of these at a time moves an edge by a known time
    parameter real A0 = 1e30;
    parameter real FU = 1e30;
    parameter real GM = 1e30;
    parameter real QINPUT_OFF = 0.0;
    parameter real ILOST = 0.0;
    parameter real ILEAK = 0.0;
    parameter real IDUMP = 0.0;

    logic reset = 1'b1, input_on = 1'b1, steer = 1'b0, range_b = 1'b0;
    logic comp;
    real iin = 1e-9 - DARK, iref = 2e-9;
    realtime edge_time[8];
    logic edge_value[8];
    integer edges = 0;

    // The release kick of -6 fC lifts OUT from 1.8 V to 1.92 V, 60 mV over the threshold.
    channel_model #(
        .QKICK(-6e-15), .IDARK(DARK), .TD_A(TD), .TD_B(TD), .A0(A0), .FU_A(FU), .GM(GM),
        .QINPUT_OFF(QINPUT_OFF), .ILOST(ILOST), .ILEAK(ILEAK), .IDUMP(IDUMP)
    ) analog (
        .iin, .iref, .reset, .input_on, .steer, .range_b, .comp
    );

    always @(comp) begin
        if (edges < 8) begin
            edge_time[edges] = $realtime;
            edge_value[edges] = comp;
        end
        edges++;
    end

    initial begin
        // The input's 1 nA, with the dark current, flows through reset from the start.

        // release at 1 us: up at once, then down 20 mV/us, through the threshold at 4 us and to 1.82 V at 6 us
        #1000 reset = 1'b0;

        // input off and 2 nA steered out from 6 us: up 40 mV/us, through the threshold at 7 us
        #5000 input_on = 1'b0;
        steer = 1'b1;

        // reset at 9 us: down at once
        #3000 reset = 1'b1;
        steer = 1'b0;
        #1000;

        $display("edges = %0d", edges);
        for (int k = 0; k < edges && k < 8; k++)
            $display("edge %0d %0d %0.6f", k, edge_value[k], edge_time[k]);
        $finish;
    end

endmodule
