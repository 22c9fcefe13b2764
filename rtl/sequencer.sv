// Control for the jujrad dual-slope channel. A start runs an optional zero cycle and then a conversion, each made of
// a reset, 256 counts of integration, a one-count gap and a de-integration that ends when the comparator trips.
// We keep one N0 for each range and report N1 less N0 of the latched range as the code, and any range change clears
// both N0 and waits a settle time. Both counts carry the two-flop comparator synchroniser latency of L = 2 counts,
// which cancels in the code. A start with dark high runs a dark zero, whose input stays on through its reset and
// integration as in a conversion, so that the N0 it stores also holds the current at the input.

module sequencer #(
    parameter int SETTLE_A = 1536,
    parameter int SETTLE_B = 640
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       zero,
    input  logic       dark,
    input  logic       range_b,
    input  logic       comp,
    output logic       reset,
    output logic       input_on,  // the input switch; "input" is a keyword
    output logic       steer,
    output logic       range,
    output logic [7:0] code,
    output logic [8:0] n0,
    output logic [8:0] n1,
    output logic       valid,
    output logic       over,
    output logic       under,
    output logic       zero_bad,
    output logic       n0_dark,
    output logic       busy
);

    // A de-integration count N is the number of clock cycles from the first cycle with steer high up to and
    // including the cycle in which comp_sync is first seen high. For an ideal comparator crossing t seconds after
    // the clock edge that raises steer, N = ceil(t/T) + SYNC_LATENCY, so N is at least 3 unless comp was already
    // high before steer rose.
    localparam int SYNC_LATENCY = 2;

    localparam logic [8:0] RESET_LAST = 9'd31;
    localparam logic [8:0] INTEGRATE_LAST = 9'd255;
    localparam logic [8:0] COUNT_FULL = 9'd511;
    localparam int SETTLE_MAX = SETTLE_A > SETTLE_B ? SETTLE_A : SETTLE_B;
    localparam int SETTLE_WIDTH = SETTLE_MAX > 1 ? $clog2(SETTLE_MAX + 1) : 1;
    localparam logic [SETTLE_WIDTH-1:0] SETTLE_COUNT_A = SETTLE_A[SETTLE_WIDTH-1:0];
    localparam logic [SETTLE_WIDTH-1:0] SETTLE_COUNT_B = SETTLE_B[SETTLE_WIDTH-1:0];

    typedef enum logic [3:0] {
        IDLE,
        ZERO_RESET,
        ZERO_INTEGRATE,
        ZERO_GAP,
        ZERO_DEINTEGRATE,
        CONVERT_RESET,
        INTEGRATE,
        GAP,
        DEINTEGRATE
    } phase_t;

    phase_t phase, phase_next;
    logic [8:0] count;
    logic [SETTLE_WIDTH-1:0] settle_left;
    logic [SYNC_LATENCY-1:0] comp_chain;
    logic comp_sync;
    logic rst_meta, rst_sync_n;
    logic range_meta, range_sync;
    logic zero_meta, zero_sync;
    logic dark_meta, dark_sync;
    logic [1:0] zero_history, dark_history;
    logic [2:0] start_chain;
    logic start_last;
    logic pending, pending_zero, pending_dark, dark_cycle;
    logic [8:0] n0_a, n0_b;
    logic n0_valid_a, n0_valid_b;
    logic n0_dark_a, n0_dark_b;
    logic zero_bad_a, zero_bad_b;

    // The switch flops hold the open and off senses, so that a flop that powers up at 0 leaves the reset switch
    // closed and the input on, the idle state, until rst_n has acted.
    logic reset_open, input_off;

    // Reset release
    // rst_n clears every flop at once but is released through two flops, so that no flop leaves reset on a
    // different clock from the others when rst_n rises near an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // Synchronisers
    // start passes one flop more than zero, dark and range_b, so that a board line that sets one of them
    // together with start has settled when the start edge takes their levels. zero and dark count as high if
    // any of the three clocks around the one that first saw start found them high. A pulse as wide as start's
    // that leads it by a fraction of a clock is seen one clock earlier and one that lags it one clock later, and
    // neither need still be high a clock after start was seen.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            comp_chain <= '0;
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            zero_meta <= 1'b0;
            zero_sync <= 1'b0;
            dark_meta <= 1'b0;
            dark_sync <= 1'b0;
            zero_history <= '0;
            dark_history <= '0;
            start_chain <= '0;
            start_last <= 1'b0;
        end else begin
            comp_chain <= {comp_chain[SYNC_LATENCY-2:0], comp};
            range_meta <= range_b;
            range_sync <= range_meta;
            zero_meta <= zero;
            zero_sync <= zero_meta;
            dark_meta <= dark;
            dark_sync <= dark_meta;
            zero_history <= {zero_history[0], zero_sync};
            dark_history <= {dark_history[0], dark_sync};
            start_chain <= {start_chain[1:0], start};
            start_last <= start_chain[2];
        end
    end

    // Decode
    logic start_edge, range_change, abort, settling, launch, run_zero, count_done;
    logic zero_taken, dark_taken, dark_next;
    logic [8:0] n0_latched;
    logic n0_valid_latched;
    logic signed [9:0] difference;

    assign comp_sync = comp_chain[SYNC_LATENCY-1];
    assign start_edge = start_chain[2] && !start_last;
    assign range_change = range_sync != range;
    assign abort = range_change && phase != IDLE;
    assign settling = settle_left != '0;
    assign n0_latched = range ? n0_b : n0_a;
    assign n0_valid_latched = range ? n0_valid_b : n0_valid_a;
    assign zero_taken = pending_zero || (start_edge && (zero_sync || zero_history != '0));
    assign dark_taken = pending_dark || (start_edge && (dark_sync || dark_history != '0));
    assign run_zero = zero_taken || dark_taken || !n0_valid_latched;
    assign launch = phase == IDLE && !range_change && !settling && (pending || start_edge);
    assign count_done = comp_sync || count == COUNT_FULL;
    assign difference = $signed({1'b0, count}) - $signed({1'b0, n0_latched});

    // Next phase
    always_comb begin
        phase_next = phase;
        case (phase)
            IDLE:
                if (launch && run_zero)
                    phase_next = ZERO_RESET;
                else if (launch)
                    phase_next = CONVERT_RESET;
            ZERO_RESET:       if (count == RESET_LAST) phase_next = ZERO_INTEGRATE;
            ZERO_INTEGRATE:   if (count == INTEGRATE_LAST) phase_next = ZERO_GAP;
            ZERO_GAP:         phase_next = ZERO_DEINTEGRATE;
            ZERO_DEINTEGRATE: if (count_done) phase_next = CONVERT_RESET;
            CONVERT_RESET:    if (count == RESET_LAST) phase_next = INTEGRATE;
            INTEGRATE:        if (count == INTEGRATE_LAST) phase_next = GAP;
            GAP:              phase_next = DEINTEGRATE;
            DEINTEGRATE:      if (count_done) phase_next = IDLE;
            default:          phase_next = IDLE;
        endcase
        if (abort) phase_next = IDLE;
    end

    // Phase, counter and switch drive
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase <= IDLE;
            count <= '0;
            reset_open <= 1'b0;
            input_off <= 1'b0;
            steer <= 1'b0;
        end else begin
            phase <= phase_next;

            // The de-integration count starts at 1 so that it equals N in the cycle that ends the phase.
            if (phase_next == IDLE)
                count <= '0;
            else if (phase_next != phase)
                count <= (phase_next == ZERO_DEINTEGRATE || phase_next == DEINTEGRATE) ? 9'd1 : 9'd0;
            else
                count <= count + 9'd1;

            reset_open <= !(phase_next == IDLE || phase_next == ZERO_RESET || phase_next == CONVERT_RESET);
            input_off <= !(phase_next == IDLE || phase_next == CONVERT_RESET || phase_next == INTEGRATE
                || (dark_next && (phase_next == ZERO_RESET || phase_next == ZERO_INTEGRATE)));
            steer <= phase_next == ZERO_DEINTEGRATE || phase_next == DEINTEGRATE;
        end
    end

    // Range latch and settle wait
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            range <= 1'b0;
            settle_left <= SETTLE_COUNT_A;
        end else begin
            if (phase == IDLE || range_change)
                range <= range_sync;

            if (range_change)
                settle_left <= range_sync ? SETTLE_COUNT_B : SETTLE_COUNT_A;
            else if (settling)
                settle_left <= settle_left - 1'b1;
        end
    end

    // Pending start
    // A range change during the settle wait restarts the wait but keeps a pending start, which then runs in the
    // new range. Only a running sequence is aborted. The levels of zero and dark are taken at the start edge.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            pending <= 1'b0;
            pending_zero <= 1'b0;
            pending_dark <= 1'b0;
        end else if (launch || abort) begin
            pending <= 1'b0;
            pending_zero <= 1'b0;
            pending_dark <= 1'b0;
        end else if (phase == IDLE && start_edge) begin
            pending <= 1'b1;
            pending_zero <= zero_taken;
            pending_dark <= dark_taken;
        end
    end

    // Dark zero
    // dark_cycle marks the zero cycle of a start taken with dark high. It is set at the launch and cleared when
    // the sequence returns to idle.
    assign dark_next = launch ? dark_taken : dark_cycle;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            dark_cycle <= 1'b0;
        else if (phase_next == IDLE)
            dark_cycle <= 1'b0;
        else
            dark_cycle <= dark_next;
    end

    // N0 per range
    // An N0 that overflowed or found the comparator already high is kept for display but not marked valid, so
    // the next start repeats the zero cycle. Each range keeps a dark bit beside its valid bit.
    logic n0_good;
    assign n0_good = count != COUNT_FULL && !(comp_sync && count == 9'd1);

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            n0_a <= '0;
            n0_b <= '0;
            n0_valid_a <= 1'b0;
            n0_valid_b <= 1'b0;
            n0_dark_a <= 1'b0;
            n0_dark_b <= 1'b0;
            zero_bad_a <= 1'b0;
            zero_bad_b <= 1'b0;
        end else if (range_change) begin
            n0_valid_a <= 1'b0;
            n0_valid_b <= 1'b0;
            n0_dark_a <= 1'b0;
            n0_dark_b <= 1'b0;
        end else if (phase == ZERO_DEINTEGRATE && count_done) begin
            if (range) begin
                n0_b <= count;
                zero_bad_b <= comp_sync && count == 9'd1;
                n0_valid_b <= n0_good;
                n0_dark_b <= dark_cycle && n0_good;
            end else begin
                n0_a <= count;
                zero_bad_a <= comp_sync && count == 9'd1;
                n0_valid_a <= n0_good;
                n0_dark_a <= dark_cycle && n0_good;
            end
        end
    end

    // Code
    // A negative difference gives code 0 with under set, as does a comparator already high when the
    // de-integration starts (N1 = 1). over also covers an N0 of 511 from this sequence. n1 keeps the count
    // itself, so that a dose sum can take the signed difference.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            code <= '0;
            n1 <= '0;
            over <= 1'b0;
            under <= 1'b0;
            valid <= 1'b0;
        end else if (abort || (phase == IDLE && start_edge)) begin
            valid <= 1'b0;
        end else if (phase == DEINTEGRATE && count_done) begin
            if (difference < 0)
                code <= 8'd0;
            else if (difference > 10'sd255)
                code <= 8'd255;
            else
                code <= difference[7:0];
            n1 <= count;
            over <= count == COUNT_FULL || n0_latched == COUNT_FULL || difference > 10'sd255;
            under <= difference < 0 || (comp_sync && count == 9'd1);
            valid <= 1'b1;
        end
    end

    assign reset = !reset_open;
    assign input_on = !input_off;
    assign n0 = n0_latched;
    assign zero_bad = range ? zero_bad_b : zero_bad_a;
    assign n0_dark = range ? n0_dark_b : n0_dark_a;
    assign busy = phase != IDLE || pending;

endmodule
