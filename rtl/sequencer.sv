// Start-up sequencer that runs the bias wait, both loops and the tap load.
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_SETTLE = 256             // ck cycles
) (
    input  logic       ck,
    input  logic       rst,
    input  logic       restart,                 // one-cycle pulse from CTRL
    input  logic       term_override,
    input  logic       dcc_override,
    input  logic       term_done,
    input  logic       term_fail,
    input  logic       dcc_done,
    input  logic       dcc_fail,
    output logic       term_start,
    output logic       dcc_start,
    output logic       dcc_enable,              // the DCC loop may run or track
    output logic       tap_load,
    output logic       ready,
    output logic [7:0] status
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] TERM = 3'd2;
    localparam logic [2:0] DCC = 3'd3;
    localparam logic [2:0] TAP_LOAD = 3'd4;
    localparam logic [2:0] READY = 3'd5;

    localparam int SETTLE_WIDTH = BIAS_SETTLE > 1 ? $clog2(BIAS_SETTLE) : 1;

    logic [2:0] state;
    logic [SETTLE_WIDTH-1:0] settle;

    // STATE
    // Entering TERM pulses both starts. The DCC loop is held idle outside
    // DCC, tap load and ready, so its pulse only clears its done and fail.
    always_ff @(posedge ck or posedge rst)
        if (rst) begin
            state <= RESET;
            settle <= '0;
            term_start <= 1'b0;
            dcc_start <= 1'b0;
        end else begin
            term_start <= 1'b0;
            dcc_start <= 1'b0;
            if (restart && state != RESET && state != BIAS) begin
                state <= TERM;
                term_start <= 1'b1;
                dcc_start <= 1'b1;
            end else
                case (state)
                    RESET:
                        state <= BIAS;

                    BIAS:
                        if (32'(settle) + 1 >= BIAS_SETTLE) begin
                            state <= TERM;
                            term_start <= 1'b1;
                            dcc_start <= 1'b1;
                        end else
                            settle <= settle + 1'b1;

                    // A loop takes its start pulse one edge late, so done and
                    // fail are stale while the pulse is high.
                    TERM:
                        if (term_override || (!term_start && (term_done || term_fail))) begin
                            state <= DCC;
                            dcc_start <= 1'b1;
                        end

                    DCC:
                        if (dcc_override || (!dcc_start && (dcc_done || dcc_fail)))
                            state <= TAP_LOAD;

                    TAP_LOAD:
                        state <= READY;

                    default: ;
                endcase
        end

    assign dcc_enable = state == DCC || state == TAP_LOAD || state == READY;
    assign tap_load = state == TAP_LOAD;
    assign ready = state == READY;
    // done and fail of the previous run are hidden until the start pulse clears them
    assign status = {state, ready, dcc_fail & !dcc_start, dcc_done & !dcc_start,
                     term_fail & !term_start, term_done & !term_start};

endmodule
