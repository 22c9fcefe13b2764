// d_cosim wrapper for the sequencer, one input and one output vector.
//
// d_cosim maps port position k of a vector to bit msb-k, so the XSPICE node lists read in concatenation order.
// d_cosim holds every output at 0 until the model first evaluates, which includes the operating point. We
// therefore pass reset and input inverted, so that all zeros is the idle state (reset closed, input on), as it
// is for the sequencer's own flops before rst_n has acted.
//
// | position | in_bits | signal  |   | position | out_bits | signal          |
// |----------|---------|---------|---|----------|----------|-----------------|
// | 0        | 5       | clk     |   | 0        | 24       | reset_n         |
// | 1        | 4       | rst_n   |   | 1        | 23       | input_n         |
// | 2        | 3       | start   |   | 2        | 22       | steer           |
// | 3        | 2       | zero    |   | 3        | 21       | range           |
// | 4        | 1       | range_b |   | 4        | 20       | valid           |
// | 5        | 0       | comp    |   | 5        | 19       | over            |
// |          |         |         |   | 6        | 18       | zero_bad        |
// |          |         |         |   | 7        | 17       | busy            |
// |          |         |         |   | 8 to 15  | 16 to 9  | code[7] to [0]  |
// |          |         |         |   | 16 to 24 | 8 to 0   | n0[8] to [0]    |

module sequencer_cosim (
    input  logic [5:0]  in_bits,
    output logic [24:0] out_bits
);

    logic reset, input_on, steer, range, valid, over, zero_bad, busy;
    logic [7:0] code;
    logic [8:0] n0;

    sequencer core (
        .clk(in_bits[5]),
        .rst_n(in_bits[4]),
        .start(in_bits[3]),
        .zero(in_bits[2]),
        .range_b(in_bits[1]),
        .comp(in_bits[0]),
        .reset(reset),
        .input_on(input_on),
        .steer(steer),
        .range(range),
        .code(code),
        .n0(n0),
        .valid(valid),
        .over(over),
        .zero_bad(zero_bad),
        .busy(busy)
    );

    assign out_bits = {!reset, !input_on, steer, range, valid, over, zero_bad, busy, code, n0};

endmodule
