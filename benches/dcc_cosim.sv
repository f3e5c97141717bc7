// Wraps dcc_loop for d_cosim in ngspice, one input and one output vector.
`timescale 1ns / 1ps

module dcc_cosim (
    input  logic [3:0] in,              // {rst, ck80, start, q}
    output logic [9:0] out              // {strobe, code[0] .. code[6], done, fail}
);

    logic strobe;
    logic [6:0] code;
    logic done;
    logic fail;

    dcc_loop loop (
        .ck(in[2]),
        .rst(in[3]),
        .start(in[1]),
        .override(1'b0),
        .timeout(8'd64),
        .q(in[0]),
        .strobe(strobe),
        .code(code),
        .done(done),
        .fail(fail)
    );

    assign out = {strobe, code[0], code[1], code[2], code[3], code[4], code[5], code[6], done, fail};

endmodule
