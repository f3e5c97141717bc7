// Free-running PRBS generator that makes 32 bits per word clock, bit 0 first.
`timescale 1ns / 1ps

module prbs_gen #(
    parameter int ORDER = 7,            // x^ORDER + x^TAP + 1
    parameter int TAP = 6
) (
    input  logic        ck,
    input  logic        rst,
    output logic [31:0] word
);

    // NEXT WORD
    // b[n] = b[n-TAP] ^ b[n-ORDER], with history[i] holding b[n-1-i]
    function automatic logic [31:0] advance(input logic [ORDER-1:0] start);
        logic [ORDER-1:0] history;
        logic [31:0] bits;
        history = start;
        for (int k = 0; k < 32; k++) begin
            bits[k] = history[TAP-1] ^ history[ORDER-1];
            history = {history[ORDER-2:0], bits[k]};
        end
        return bits;
    endfunction

    function automatic logic [ORDER-1:0] last_bits(input logic [31:0] bits);
        logic [ORDER-1:0] history;
        for (int i = 0; i < ORDER; i++)
            history[i] = bits[31-i];
        return history;
    endfunction

    // The seed is all ones before bit 0, so the first word out of reset is
    // already the sequence and never the seed itself.
    localparam logic [31:0] FIRST = advance({ORDER{1'b1}});

    // STATE
    always_ff @(posedge ck or posedge rst)
        if (rst)
            word <= FIRST;
        else
            word <= advance(last_bits(word));

endmodule
