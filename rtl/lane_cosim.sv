// Wrapper of the lane logic for d_cosim in ngspice.
`timescale 1ns / 1ps

module lane_cosim #(
    parameter logic [7:0] CTRL_RESET = 8'h05,       // run, PRBS7
    parameter logic [4:0] TAP_PRE_RESET = 5'd0,
    parameter logic [4:0] TAP_MAIN_RESET = 5'd31,
    parameter logic [4:0] TAP_POST_RESET = 5'd0,
    parameter logic [4:0] TERM_RESET = 5'd8,
    parameter logic [7:0] DCC_RESET = 8'd64
) (
    input  logic [2:0]  in,             // {rst, ck160, ck80}
    output logic [15:0] half_word,      // w0 first
    output logic [25:0] codes           // pre0 first, dcc6 last
);

    logic [15:0] w;
    logic [4:0] tap_pre;
    logic [4:0] tap_main;
    logic [4:0] tap_post;
    logic [3:0] term_code;
    logic [6:0] dcc_code;
    logic [25:0] codes_lsb_first;
    logic [15:0] half_word_now;

    lane_logic #(
        .CTRL_RESET(CTRL_RESET),
        .TAP_PRE_RESET(TAP_PRE_RESET),
        .TAP_MAIN_RESET(TAP_MAIN_RESET),
        .TAP_POST_RESET(TAP_POST_RESET),
        .TERM_RESET(TERM_RESET),
        .DCC_RESET(DCC_RESET)
    ) logic_core (
        .rst(in[2]),
        .ck160(in[1]),
        .ck80(in[0]),
        .addr(8'h00),
        .wdata(8'h00),
        .we(1'b0),
        .rdata(),
        .word(32'h0000_0000),
        .w(w),
        .tap_pre(tap_pre),
        .tap_main(tap_main),
        .tap_post(tap_post),
        .term_code(term_code),
        .term_half(),
        .dcc_code(dcc_code),
        .term_q(1'b0),
        .term_strobe(),
        .term_swap(),
        .dcc_q(1'b0),
        .dcc_strobe(),
        .status()
    );

    // OUTPUT ORDER
    // d_cosim gives the first node of a port its most significant bit, so
    // each bus is reversed to list w0, pre0, main0 ... first in the deck.
    // The outputs are two ports because the Icarus shim of d_cosim holds
    // at most 32 bits a port.
    assign codes_lsb_first = {dcc_code, term_code, tap_post, tap_main, tap_pre};

    // The half word reaches the flip-flop row 0.4 ns after the ck160 edge, as
    // through the logic's output register and its wire; with no delay the row
    // would see its data move on its own clock edge.
    always_comb
        for (int i = 0; i < 16; i++)
            half_word_now[15-i] = w[i];

    assign #0.4 half_word = half_word_now;

    always_comb
        for (int i = 0; i < 26; i++)
            codes[25-i] = codes_lsb_first[i];

endmodule
