// d_cosim wrapper for the sequencer, one input and one output vector.
//
// d_cosim maps port position k of a vector to bit msb-k, so the XSPICE node lists read in concatenation order.
// d_cosim holds every output at 0 until the model first evaluates, which includes the operating point. We
// therefore pass reset and input inverted, so that all zeros is the idle state (reset closed, input on), as it
// is for the sequencer's own flops before rst_n has acted.
//
// | position | in_bits | signal  |   | position | out_bits | signal          |
// |----------|---------|---------|---|----------|----------|-----------------|
// | 0        | 6       | clk     |   | 0        | 35       | reset_n         |
// | 1        | 5       | rst_n   |   | 1        | 34       | input_n         |
// | 2        | 4       | start   |   | 2        | 33       | steer           |
// | 3        | 3       | zero    |   | 3        | 32       | range           |
// | 4        | 2       | dark    |   | 4        | 31       | valid           |
// | 5        | 1       | range_b |   | 5        | 30       | over            |
// | 6        | 0       | comp    |   | 6        | 29       | under           |
// |          |         |         |   | 7        | 28       | zero_bad        |
// |          |         |         |   | 8        | 27       | n0_dark         |
// |          |         |         |   | 9        | 26       | busy            |
// |          |         |         |   | 10 to 17 | 25 to 18 | code[7] to [0]  |
// |          |         |         |   | 18 to 26 | 17 to 9  | n0[8] to [0]    |
// |          |         |         |   | 27 to 35 | 8 to 0   | n1[8] to [0]    |

module sequencer_cosim (
    input  logic [6:0]  in_bits,
    output logic [35:0] out_bits
);

    logic reset, input_on, steer, range, valid, over, under, zero_bad, n0_dark, busy;
    logic [7:0] code;
    logic [8:0] n0, n1;

    sequencer core (
        .clk(in_bits[6]),
        .rst_n(in_bits[5]),
        .start(in_bits[4]),
        .zero(in_bits[3]),
        .dark(in_bits[2]),
        .range_b(in_bits[1]),
        .comp(in_bits[0]),
        .reset(reset),
        .input_on(input_on),
        .steer(steer),
        .range(range),
        .code(code),
        .n0(n0),
        .n1(n1),
        .valid(valid),
        .over(over),
        .under(under),
        .zero_bad(zero_bad),
        .n0_dark(n0_dark),
        .busy(busy)
    );

    assign out_bits = {!reset, !input_on, steer, range, valid, over, under, zero_bad, n0_dark, busy, code, n0, n1};

endmodule
