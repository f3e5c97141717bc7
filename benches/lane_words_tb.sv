// Runs the lane logic on ideal clocks and prints the half word launched at every ck160 edge.
`timescale 1ns / 1ps

module lane_words #(
    parameter logic [7:0] CTRL_RESET = 8'h05,
    parameter logic [4:0] TAP_PRE_RESET = 5'd0,
    parameter logic [4:0] TAP_MAIN_RESET = 5'd31,
    parameter logic [4:0] TAP_POST_RESET = 5'd0,
    parameter logic [4:0] TERM_RESET = 5'd8,
    parameter logic [7:0] DCC_RESET = 8'd64,
    parameter int CYCLES = 48
);

    logic rst = 1'b0;
    logic ck160 = 1'b0;
    logic ck80 = 1'b0;
    logic [7:0] rdata;
    logic [15:0] w;
    logic [4:0] tap_pre;
    logic [4:0] tap_main;
    logic [4:0] tap_post;
    logic [3:0] term_code;
    logic [6:0] dcc_code;

    lane_logic #(
        .CTRL_RESET(CTRL_RESET),
        .TAP_PRE_RESET(TAP_PRE_RESET),
        .TAP_MAIN_RESET(TAP_MAIN_RESET),
        .TAP_POST_RESET(TAP_POST_RESET),
        .TERM_RESET(TERM_RESET),
        .DCC_RESET(DCC_RESET)
    ) logic_core (
        .rst(rst),
        .ck80(ck80),
        .ck160(ck160),
        .addr(8'h00),
        .wdata(8'h00),
        .we(1'b0),
        .rdata(rdata),
        .word(32'h0000_0000),
        .w(w),
        .tap_pre(tap_pre),
        .tap_main(tap_main),
        .tap_post(tap_post),
        .term_code(term_code),
        .dcc_code(dcc_code)
    );

    // CLOCKS AS THE DIVIDER MAKES THEM
    // Both divided clocks start on the first ck160 edge after reset, and ck80
    // follows each of its ck160 edges by about 0.2 ns.
    initial begin
        #0.1 rst = 1'b1;
        #1.9 rst = 1'b0;
        #1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            ck160 = 1'b1;
            #0.2 ck80 = (cycle % 2 == 0);
            #0.3 $display("word %0d %04h", cycle, w);
            #2.625 ck160 = 1'b0;
            #3.125;
        end
        $display("codes %0d %0d %0d %0d %0d", tap_pre, tap_main, tap_post, term_code, dcc_code);
        $finish;
    end

endmodule
