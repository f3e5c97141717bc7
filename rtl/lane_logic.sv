// Logic of the serial lane from the word port to the 16-bit half words.
`timescale 1ns / 1ps

module lane_logic #(
    parameter logic [7:0] CTRL_RESET = 8'h00,
    parameter logic [4:0] TAP_PRE_RESET = 5'd0,
    parameter logic [4:0] TAP_MAIN_RESET = 5'd31,
    parameter logic [4:0] TAP_POST_RESET = 5'd0,
    parameter logic [4:0] TERM_RESET = 5'd8,
    parameter logic [7:0] DCC_RESET = 8'd64,
    parameter int BIAS_SETTLE = 256             // ck80 cycles from reset to the termination loop
) (
    input  logic        rst,
    input  logic        ck80,           // word clock from the lane divider
    input  logic        ck160,

    // REGISTER PORT
    input  logic [7:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    // WORD PORT
    input  logic [31:0] word,           // bit 0 is sent first

    // TO THE LANE
    output logic [15:0] w,
    output logic [4:0]  tap_pre,
    output logic [4:0]  tap_main,
    output logic [4:0]  tap_post,
    output logic [3:0]  term_code,
    output logic        term_half,      // replica half leg, low outside the loop's searches
    output logic [6:0]  dcc_code,

    // COMPARATORS
    input  logic        term_q,         // StrongARM SR outputs, asynchronous
    output logic        term_strobe,
    output logic        term_swap,
    input  logic        dcc_q,
    output logic        dcc_strobe,

    output logic [7:0]  status
);

    localparam logic [2:0] PATTERN_DATA = 3'd0;
    localparam logic [2:0] PATTERN_PRBS7 = 3'd1;
    localparam logic [2:0] PATTERN_PRBS31 = 3'd2;
    localparam logic [2:0] PATTERN_1010 = 3'd3;
    localparam logic [2:0] PATTERN_1100 = 3'd4;
    localparam logic [2:0] PATTERN_11110000 = 3'd5;

    logic rst80;
    logic rst160;
    logic [1:0] rst80_pipe;
    logic [1:0] rst160_pipe;

    logic run;
    logic [2:0] pattern;
    logic restart;
    logic [7:0] timeout;

    logic [4:0] tap_pre_written;
    logic [4:0] tap_main_written;
    logic [4:0] tap_post_written;
    logic [4:0] tap_pre_active;
    logic [4:0] tap_main_active;
    logic [4:0] tap_post_active;
    logic [3:0] term_written;
    logic term_override;
    logic [6:0] dcc_written;
    logic dcc_override;

    logic term_start;
    logic [3:0] term_loop_code;
    logic term_loop_half;
    logic term_done;
    logic term_fail;
    logic dcc_start;
    logic dcc_enable;
    logic dcc_idle;
    logic [6:0] dcc_loop_code;
    logic dcc_done;
    logic dcc_fail;
    logic tap_load;
    logic ready;

    logic [31:0] prbs7_word;
    logic [31:0] prbs31_word;
    logic [31:0] selected;
    logic [31:0] word_out;
    logic word_toggle;

    // RESET SYNCHRONISERS
    // Assertion is asynchronous so that every output is known while the
    // divider is held in reset and no clock runs.
    always_ff @(posedge ck80 or posedge rst)
        if (rst)
            rst80_pipe <= 2'b11;
        else
            rst80_pipe <= {rst80_pipe[0], 1'b0};

    always_ff @(posedge ck160 or posedge rst)
        if (rst)
            rst160_pipe <= 2'b11;
        else
            rst160_pipe <= {rst160_pipe[0], 1'b0};

    assign rst80 = rst80_pipe[1];
    assign rst160 = rst160_pipe[1];

    // REGISTERS
    regs #(
        .CTRL_RESET(CTRL_RESET),
        .TAP_PRE_RESET(TAP_PRE_RESET),
        .TAP_MAIN_RESET(TAP_MAIN_RESET),
        .TAP_POST_RESET(TAP_POST_RESET),
        .TERM_RESET(TERM_RESET),
        .DCC_RESET(DCC_RESET)
    ) registers (
        .ck(ck80),
        .rst(rst80),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .status(status),
        .term_in_use(term_code),
        .dcc_in_use(dcc_code),
        .run(run),
        .start(restart),
        .pattern(pattern),
        .tap_pre(tap_pre_written),
        .tap_main(tap_main_written),
        .tap_post(tap_post_written),
        .term_code(term_written),
        .term_override(term_override),
        .dcc_code(dcc_written),
        .dcc_override(dcc_override),
        .timeout(timeout)
    );

    // SEQUENCER
    sequencer #(.BIAS_SETTLE(BIAS_SETTLE)) training (
        .ck(ck80),
        .rst(rst80),
        .restart(restart),
        .term_override(term_override),
        .dcc_override(dcc_override),
        .term_done(term_done),
        .term_fail(term_fail),
        .dcc_done(dcc_done),
        .dcc_fail(dcc_fail),
        .term_start(term_start),
        .dcc_start(dcc_start),
        .dcc_enable(dcc_enable),
        .tap_load(tap_load),
        .ready(ready),
        .status(status)
    );

    // LOOPS
    term_loop #(.CODE_RESET(TERM_RESET[3:0])) termination (
        .ck(ck80),
        .rst(rst80),
        .start(term_start),
        .override(term_override),
        .timeout(timeout),
        .q(term_q),
        .strobe(term_strobe),
        .swap(term_swap),
        .code(term_loop_code),
        .half(term_loop_half),
        .done(term_done),
        .fail(term_fail)
    );

    assign dcc_idle = dcc_override || !dcc_enable;

    dcc_loop #(.CODE_RESET(DCC_RESET[6:0])) duty (
        .ck(ck80),
        .rst(rst80),
        .start(dcc_start),
        .override(dcc_idle),
        .timeout(timeout),
        .q(dcc_q),
        .strobe(dcc_strobe),
        .code(dcc_loop_code),
        .done(dcc_done),
        .fail(dcc_fail)
    );

    // CODES TO THE LANE
    // The active taps change only at tap load until the lane is ready, and
    // then follow every write.
    always_ff @(posedge ck80 or posedge rst80)
        if (rst80) begin
            tap_pre_active <= TAP_PRE_RESET;
            tap_main_active <= TAP_MAIN_RESET;
            tap_post_active <= TAP_POST_RESET;
        end else if (tap_load || ready) begin
            tap_pre_active <= tap_pre_written;
            tap_main_active <= tap_main_written;
            tap_post_active <= tap_post_written;
        end

    assign tap_pre = ready ? tap_pre_written : tap_pre_active;
    assign tap_main = ready ? tap_main_written : tap_main_active;
    assign tap_post = ready ? tap_post_written : tap_post_active;
    assign term_code = term_override ? term_written : term_loop_code;
    assign term_half = !term_override && term_loop_half;
    assign dcc_code = dcc_override ? dcc_written : dcc_loop_code;

    // PATTERN GENERATORS
    prbs_gen #(.ORDER(7), .TAP(6)) prbs7 (
        .ck(ck80),
        .rst(rst80),
        .word(prbs7_word)
    );

    prbs_gen #(.ORDER(31), .TAP(28)) prbs31 (
        .ck(ck80),
        .rst(rst80),
        .word(prbs31_word)
    );

    // PATTERN SELECT
    always_comb
        case (pattern)
            PATTERN_DATA:     selected = word;
            PATTERN_PRBS7:    selected = prbs7_word;
            PATTERN_PRBS31:   selected = prbs31_word;
            PATTERN_1010:     selected = 32'h5555_5555;
            PATTERN_1100:     selected = 32'h3333_3333;
            PATTERN_11110000: selected = 32'h0F0F_0F0F;
            default:          selected = 32'h0000_0000;
        endcase

    // WORD REGISTER
    // The word port is captured here, one ck80 rising edge after the encoder
    // launched it on the same clock.
    always_ff @(posedge ck80 or posedge rst80)
        if (rst80) begin
            word_out <= 32'h0000_0000;
            word_toggle <= 1'b0;
        end else begin
            word_out <= run ? selected : 32'h0000_0000;
            word_toggle <= ~word_toggle;
        end

    // 32:16
    ser32to16 half_words (
        .ck160(ck160),
        .rst(rst160),
        .word(word_out),
        .word_toggle(word_toggle),
        .w(w)
    );

endmodule
