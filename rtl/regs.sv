// Register block of the lane on the word clock.
`timescale 1ns / 1ps

module regs #(
    parameter logic [7:0] CTRL_RESET = 8'h00,
    parameter logic [4:0] TAP_PRE_RESET = 5'd0,
    parameter logic [4:0] TAP_MAIN_RESET = 5'd31,
    parameter logic [4:0] TAP_POST_RESET = 5'd0,
    parameter logic [4:0] TERM_RESET = 5'd8,        // {override, code[3:0]}
    parameter logic [7:0] DCC_RESET = 8'd64,        // {override, code[6:0]}
    parameter logic [7:0] TIMEOUT_RESET = 8'd64
) (
    input  logic       ck,
    input  logic       rst,

    // PORT
    input  logic [7:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic [7:0] status,
    input  logic [3:0] term_in_use,             // loop code, or the written code when overridden
    input  logic [6:0] dcc_in_use,

    // FIELDS
    output logic       run,
    output logic       start,                   // one-cycle pulse
    output logic [2:0] pattern,
    output logic [4:0] tap_pre,
    output logic [4:0] tap_main,
    output logic [4:0] tap_post,
    output logic [3:0] term_code,
    output logic       term_override,
    output logic [6:0] dcc_code,
    output logic       dcc_override,
    output logic [7:0] timeout
);

    localparam logic [7:0] ADDR_CTRL = 8'h00;
    localparam logic [7:0] ADDR_TAP_PRE = 8'h01;
    localparam logic [7:0] ADDR_TAP_MAIN = 8'h02;
    localparam logic [7:0] ADDR_TAP_POST = 8'h03;
    localparam logic [7:0] ADDR_TERM = 8'h04;
    localparam logic [7:0] ADDR_DCC = 8'h05;
    localparam logic [7:0] ADDR_STATUS = 8'h06;
    localparam logic [7:0] ADDR_TIMEOUT = 8'h07;

    logic [4:0] ctrl;
    logic [4:0] term;
    logic [7:0] dcc;

    // WRITE
    // CTRL bit 1 is not stored. Writing it as 1 gives one start pulse.
    always_ff @(posedge ck or posedge rst)
        if (rst) begin
            ctrl <= CTRL_RESET[4:0] & 5'b11101;
            tap_pre <= TAP_PRE_RESET;
            tap_main <= TAP_MAIN_RESET;
            tap_post <= TAP_POST_RESET;
            term <= TERM_RESET;
            dcc <= DCC_RESET;
            timeout <= TIMEOUT_RESET;
        end else if (we) begin
            case (addr)
                ADDR_CTRL:     ctrl <= wdata[4:0] & 5'b11101;
                ADDR_TAP_PRE:  tap_pre <= wdata[4:0];
                ADDR_TAP_MAIN: tap_main <= wdata[4:0];
                ADDR_TAP_POST: tap_post <= wdata[4:0];
                ADDR_TERM:     term <= wdata[4:0];
                ADDR_DCC:      dcc <= wdata;
                ADDR_TIMEOUT:  timeout <= wdata;
                default: ;
            endcase
        end

    always_ff @(posedge ck or posedge rst)
        if (rst)
            start <= 1'b0;
        else
            start <= we && addr == ADDR_CTRL && wdata[1];

    // READ
    // rdata is registered, so it shows the addressed register one clock
    // later, as it was before any write on the same edge.
    always_ff @(posedge ck or posedge rst)
        if (rst)
            rdata <= 8'h00;
        else
            case (addr)
                ADDR_CTRL:     rdata <= {3'b000, ctrl};
                ADDR_TAP_PRE:  rdata <= {3'b000, tap_pre};
                ADDR_TAP_MAIN: rdata <= {3'b000, tap_main};
                ADDR_TAP_POST: rdata <= {3'b000, tap_post};
                ADDR_TERM:     rdata <= {3'b000, term[4], term_in_use};
                ADDR_DCC:      rdata <= {dcc[7], dcc_in_use};
                ADDR_STATUS:   rdata <= status;
                ADDR_TIMEOUT:  rdata <= timeout;
                default:       rdata <= 8'h00;
            endcase

    assign run = ctrl[0];
    assign pattern = ctrl[4:2];
    assign term_code = term[3:0];
    assign term_override = term[4];
    assign dcc_code = dcc[6:0];
    assign dcc_override = dcc[7];

endmodule
