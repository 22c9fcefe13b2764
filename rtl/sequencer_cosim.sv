// d_cosim wrapper for the sequencer, one input and two output vectors.
//
// d_cosim maps port position k of a vector to bit msb-k, so the XSPICE node lists read in concatenation order.
// ngspice's Verilator shim tests each bit with (1 << i) in int, which reads bit i - 32 for i of 32 or more, so
// no vector may be wider than 32 bits. The outputs are therefore split in two, which vlnggen lists in the order
// that Verilator declares them; mk/logic.mk checks that order in the generated outputs.h.
// d_cosim holds every output at 0 until the model first evaluates, which includes the operating point. We
// therefore pass reset and input inverted, so that all zeros is the idle state (reset closed, input on), as it
// is for the sequencer's own flops before rst_n has acted.
//
// | position | in_bits | signal  |   | position | out_bits | signal          |   | position | count_bits | signal       |
// |----------|---------|---------|---|----------|----------|-----------------|---|----------|------------|--------------|
// | 0        | 6       | clk     |   | 0        | 17       | reset_n         |   | 0 to 8   | 17 to 9    | n0[8] to [0] |
// | 1        | 5       | rst_n   |   | 1        | 16       | input_n         |   | 9 to 17  | 8 to 0     | n1[8] to [0] |
// | 2        | 4       | start   |   | 2        | 15       | steer           |   |          |            |              |
// | 3        | 3       | zero    |   | 3        | 14       | range           |   |          |            |              |
// | 4        | 2       | dark    |   | 4        | 13       | valid           |   |          |            |              |
// | 5        | 1       | range_b |   | 5        | 12       | over            |   |          |            |              |
// | 6        | 0       | comp    |   | 6        | 11       | under           |   |          |            |              |
// |          |         |         |   | 7        | 10       | zero_bad        |   |          |            |              |
// |          |         |         |   | 8        | 9        | n0_dark         |   |          |            |              |
// |          |         |         |   | 9        | 8        | busy            |   |          |            |              |
// |          |         |         |   | 10 to 17 | 7 to 0   | code[7] to [0]  |   |          |            |              |

module sequencer_cosim (
    input  logic [6:0]  in_bits,
    output logic [17:0] out_bits,
    output logic [17:0] count_bits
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

    assign out_bits = {!reset, !input_on, steer, range, valid, over, under, zero_bad, n0_dark, busy, code};
    assign count_bits = {n0, n1};

endmodule
