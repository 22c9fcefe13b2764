// Real-number model of the jujrad analog channel, driven by the sequencer in Icarus.
// Between switch events every current is constant, so OUT moves on a straight line in each phase. We carry OUT
// from one event to the next, apply the charge steps at reset release and input-off, and schedule the comparator
// edge at the computed crossing of its threshold plus the comparator delay of the range.
`timescale 1ns / 1fs

module channel_model #(
    parameter real VREF = 1.8,
    parameter real VTH = 1.86,
    parameter real CF_A = 50e-15,
    parameter real CF_B = 130e-15,
    parameter real A0 = 1e6,
    parameter real CIN = 10e-12,
    parameter real ILEAK = 0.0,       // into SUM
    parameter real QKICK = 0.0,       // onto SUM at reset release
    parameter real QINPUT_OFF = 0.0,  // onto SUM at input-off
    parameter real QSTEER = 0.0,      // onto SUM as the sink is steered to it
    parameter real ILOST = 0.0,       // reference current lost inside the sink
    parameter real ROUT = 1e18,       // sink, at the sum port
    parameter real VOS_OTA = 0.0,
    parameter real VOS_COMP = 0.0,
    parameter real TD_A = 0.0,        // comparator to logic, seconds, range A ramp
    parameter real TD_B = 0.0,        // range B ramp
    parameter real VOUT_MIN = 0.6,
    parameter real VOUT_MAX = 2.0
) (
    input  real  iin,
    input  real  iref,
    input  logic reset,
    input  logic input_on,
    input  logic steer,
    input  logic range_b,
    output logic comp
);

    localparam real NS = 1e-9;

    real vout = VREF + VOS_OTA;
    real slope = 0.0;
    real t_last = 0.0;
    real cf, vsum, isink;
    logic reset_last = 1'b1;
    logic input_last = 1'b1;
    logic steer_last = 1'b0;

    function automatic real clamp(input real v);
        return v < VOUT_MIN ? VOUT_MIN : (v > VOUT_MAX ? VOUT_MAX : v);
    endfunction

    // Comparator edge
    // One pending edge at a time. A new event cancels it, but a rise already under way keeps its crossing time.
    real t_edge = 0.0;
    logic edge_value = 1'b0;
    logic edge_pending = 1'b0;
    event rescheduled;

    initial comp = 1'b0;

    task automatic schedule();
        real now, td, threshold;
        now = $realtime * NS;
        td = range_b ? TD_B : TD_A;
        threshold = VTH + VOS_COMP;

        if (vout >= threshold) begin
            if (!(edge_pending && edge_value) && !comp) begin
                t_edge = now + td;
                edge_value = 1'b1;
                edge_pending = 1'b1;
            end
        end else if (slope > 0.0 && threshold <= VOUT_MAX) begin
            t_edge = now + (threshold - vout) / slope + td;
            edge_value = 1'b1;
            edge_pending = 1'b1;
        end else if (comp) begin
            t_edge = now + td;
            edge_value = 1'b0;
            edge_pending = 1'b1;
        end else begin
            edge_pending = 1'b0;
        end
        -> rescheduled;
    endtask

    always begin
        if (edge_pending) begin
            fork : wait_edge
                begin
                    #((t_edge - $realtime * NS) / NS);
                    comp = edge_value;
                    edge_pending = 1'b0;
                end
                @(rescheduled);
            join_any
            disable wait_edge;
        end else begin
            @(rescheduled);
        end
    end

    // Integrator
    always @(reset, input_on, steer, range_b, iin, iref) begin
        real now;
        now = $realtime * NS;
        cf = range_b ? CF_B : CF_A;

        // OUT up to now
        if (!reset) vout = clamp(vout + slope * (now - t_last));
        t_last = now;

        // reset, and the charge steps at release, input-off and steering
        if (reset)
            vout = VREF + VOS_OTA;
        else if (reset_last)
            vout = clamp(vout - QKICK / cf);
        if (!reset && input_last && !input_on)
            vout = clamp(vout + (CIN * (VREF + VOS_OTA - vout) / A0 - QINPUT_OFF) / cf);
        if (!reset && !steer_last && steer)
            vout = clamp(vout - QSTEER / cf);
        reset_last = reset;
        input_last = input_on;
        steer_last = steer;

        // currents of this phase
        vsum = VREF + VOS_OTA - (vout - VREF - VOS_OTA) / A0;
        isink = iref - ILOST + (vsum - VREF) / ROUT;
        slope = reset ? 0.0 : -((input_on ? iin : 0.0) + ILEAK - (steer ? isink : 0.0)) / cf;

        schedule();
    end

endmodule
