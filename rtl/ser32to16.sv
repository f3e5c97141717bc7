// 32:16 stage on ck160 that sends word[15:0] and then word[31:16].
`timescale 1ns / 1ps

module ser32to16 (
    input  logic        ck160,
    input  logic        rst,
    input  logic [31:0] word,           // word clock domain
    input  logic        word_toggle,    // flips with every new word
    output logic [15:0] w
);

    logic toggle_fall;
    logic toggle_seen;
    logic [15:0] upper;

    // NEW WORD DETECT
    // The toggle is sampled on the falling edge of ck160, half a period from
    // any ck80 edge, because a ck80 rising edge coincides with a ck160 rising
    // edge and sampling there would race.
    always_ff @(negedge ck160 or posedge rst)
        if (rst)
            toggle_fall <= 1'b0;
        else
            toggle_fall <= word_toggle;

    // HALF WORDS
    // A new word is taken on the ck160 edge that falls mid-way through the
    // ck80 period, where it has been stable for half a word clock.
    always_ff @(posedge ck160 or posedge rst)
        if (rst) begin
            toggle_seen <= 1'b0;
            upper <= 16'h0000;
            w <= 16'h0000;
        end else begin
            toggle_seen <= toggle_fall;
            if (toggle_fall != toggle_seen) begin
                w <= word[15:0];
                upper <= word[31:16];
            end else
                w <= upper;
        end

endmodule
