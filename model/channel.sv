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
    parameter real GM = 1e30,         // OTA transconductance
    parameter real FU_A = 1e30,       // OTA unity-gain frequency as the integrator loads it, range A
    parameter real FU_B = 1e30,       // range B
    parameter real CIN = 10e-12,
    parameter real IDARK = 0.0,       // at IN, with the sensor current while the input is on
    parameter real ILEAK = 0.0,       // into SUM from the switches, in every phase
    parameter real IDUMP = 0.0,       // into SUM from the sink while it is steered to the dump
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
    localparam real PI = 3.14159265358979;

    real vout = VREF + VOS_OTA;
    real slope = 0.0;
    real t_last = 0.0;
    real cf, fu, vsum, isink;
    real vsum_release = VREF + VOS_OTA;
    logic reset_last = 1'b1;
    logic input_last = 1'b1;
    logic steer_last = 1'b0;

    function automatic real clamp(input real v);
        return v < VOUT_MIN ? VOUT_MIN : (v > VOUT_MAX ? VOUT_MAX : v);
    endfunction

    // Comparator edge
    // One pending edge at a time. An event that finds OUT on the other side of the threshold from the output
    // starts an edge td later, or keeps one already under way; otherwise the next edge is td after OUT crosses
    // the threshold on its present slope. Once an edge has fired, only a crossing in the direction of the slope
    // can follow, so an edge is never undone by round-off at the crossing itself.
    real t_edge = 0.0;
    logic edge_value = 1'b0;
    logic edge_pending = 1'b0;
    logic fired;
    event rescheduled;

    initial comp = 1'b0;

    task automatic set_edge(input real at, input logic value);
        t_edge = at;
        edge_value = value;
        edge_pending = 1'b1;
    endtask

    task automatic follow_slope();
        real threshold, td;
        threshold = VTH + VOS_COMP;
        td = range_b ? TD_B : TD_A;
        if (!reset && !comp && slope > 0.0 && threshold <= VOUT_MAX)
            set_edge(t_last + (threshold - vout) / slope + td, 1'b1);
        else if (!reset && comp && slope < 0.0 && threshold >= VOUT_MIN)
            set_edge(t_last + (threshold - vout) / slope + td, 1'b0);
        else
            edge_pending = 1'b0;
    endtask

    task automatic schedule();
        real now, td, level;
        logic above;
        now = $realtime * NS;
        td = range_b ? TD_B : TD_A;
        level = reset ? vout : clamp(vout + slope * (now - t_last));
        above = level >= VTH + VOS_COMP;

        if (above != comp) begin
            if (!(edge_pending && edge_value == above))
                set_edge(now + td, above);
        end else begin
            follow_slope();
        end
        -> rescheduled;
    endtask

    always begin
        if (edge_pending) begin
            fired = 1'b0;
            fork : wait_edge
                begin
                    #((t_edge > $realtime * NS ? t_edge - $realtime * NS : 0.0) / NS);
                    comp = edge_value;
                    edge_pending = 1'b0;
                    fired = 1'b1;
                end
                @(rescheduled);
            join_any
            disable wait_edge;
            if (fired) follow_slope();
        end else begin
            @(rescheduled);
        end
    end

    // Integrator
    // The first step at time 0 takes the switch states as they start, so that no edge is seen where none was.
    task automatic step();
        real now;
        now = $realtime * NS;
        cf = range_b ? CF_B : CF_A;
        fu = range_b ? FU_B : FU_A;

        // OUT up to now
        if (!reset) vout = clamp(vout + slope * (now - t_last));
        t_last = now;

        // reset and the release kick
        // While reset is closed the OTA sinks the input current through it, which lifts SUM by Iin/gm.
        if (reset) begin
            vout = VREF + VOS_OTA;
        end else if (reset_last) begin
            vout = clamp(vout - QKICK / cf);
            vsum_release = VREF + VOS_OTA + (input_on ? iin + IDARK : 0.0) / GM;
        end

        // input-off
        // The sensor keeps CIN times the rise of SUM from reset release to input-off, which never reached Cf. SUM
        // moves by the OTA's finite gain and by its lag behind the ramp of the phase just ended, and while OUT
        // falls that lag holds SUM above vref.
        if (!reset && input_last && !input_on) begin
            vsum = VREF + VOS_OTA - (vout - VREF - VOS_OTA) / A0 - slope / (2.0 * PI * fu);
            vout = clamp(vout + (CIN * (vsum - vsum_release) - QINPUT_OFF) / cf);
        end

        // steering
        if (!reset && !steer_last && steer)
            vout = clamp(vout - QSTEER / cf);
        reset_last = reset;
        input_last = input_on;
        steer_last = steer;

        // currents of this phase
        vsum = VREF + VOS_OTA - (vout - VREF - VOS_OTA) / A0;
        isink = iref - ILOST + (vsum - VREF) / ROUT;
        // The sink's own leakage at SUM while steered there is already in ILOST, so IDUMP is taken only while it
        // is steered to the dump.
        slope = reset ? 0.0 : -((input_on ? iin + IDARK : 0.0) + ILEAK + (steer ? -isink : IDUMP)) / cf;

        schedule();
    endtask

    initial #0 step();
    always @(reset, input_on, steer, range_b, iin, iref) step();

endmodule
