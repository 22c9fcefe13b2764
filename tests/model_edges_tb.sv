// Comparator edges of the channel model on known lines of OUT
`timescale 1ns / 1fs

module model_edges_tb;

    parameter real TD = 100e-9;
    parameter real DARK = 0.0;

    logic reset = 1'b1, input_on = 1'b0, steer = 1'b0, range_b = 1'b0;
    logic comp;
    real iin = 0.0, iref = 2e-9;
    realtime edge_time[8];
    logic edge_value[8];
    integer edges = 0;

    // The release kick of -5 fC lifts OUT from 1.8 V to 1.9 V, 40 mV over the threshold.
    channel_model #(.QKICK(-5e-15), .IDARK(DARK), .TD_A(TD), .TD_B(TD)) analog (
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
        // release at 1 us: up at once
        #1000 reset = 1'b0;

        // 1 nA in from 1.5 us, with the dark current: down 20 mV/us, through the threshold at 3.5 us and to
        // 1.8 V at 6.5 us
        #500 iin = 1e-9 - DARK;
        input_on = 1'b1;

        // 2 nA steered out from 6.5 us: up 40 mV/us, through the threshold at 8 us
        #5000 input_on = 1'b0;
        steer = 1'b1;

        // reset at 9 us: down at once
        #2500 reset = 1'b1;
        steer = 1'b0;
        #1000;

        $display("edges = %0d", edges);
        for (int k = 0; k < edges && k < 8; k++)
            $display("edge %0d %0d %0.6f", k, edge_value[k], edge_time[k]);
        $finish;
    end

endmodule
