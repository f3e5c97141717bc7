// Wraps term_loop for d_cosim in ngspice, one input and one output vector.
`timescale 1ns / 1ps

module term_cosim (
    input  logic [3:0] in,              // {rst, ck80, start, q}
    output logic [8:0] out              // {strobe, code[0] .. code[3], half, swap, done, fail}
);

    logic strobe;
    logic swap;
    logic [3:0] code;
    logic half;
    logic done;
    logic fail;

    term_loop loop (
        .ck(in[2]),
        .rst(in[3]),
        .start(in[1]),
        .override(1'b0),
        .timeout(8'd64),
        .q(in[0]),
        .strobe(strobe),
        .swap(swap),
        .code(code),
        .half(half),
        .done(done),
        .fail(fail)
    );

    assign out = {strobe, code[0], code[1], code[2], code[3], half, swap, done, fail};

endmodule
