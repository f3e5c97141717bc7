// Termination loop that sets the replica's leg code against REXT.
`timescale 1ns / 1ps

module term_loop #(
    parameter int STROBE_INTERVAL = 8,          // ck cycles from strobe to strobe, at least 4
    parameter logic [3:0] CODE_RESET = 4'd8
) (
    input  logic       ck,
    input  logic       rst,
    input  logic       start,                   // one-cycle pulse
    input  logic       override,                // the loop idles while high
    input  logic [7:0] timeout,                 // decisions allowed before done
    input  logic       q,                       // StrongARM SR output, asynchronous
    output logic       strobe,                  // StrongARM clock
    output logic       swap,                    // StrongARM inputs exchanged
    output logic [3:0] code,
    output logic       done,
    output logic       fail
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] END_LOW = 3'd1;
    localparam logic [2:0] END_HIGH = 3'd2;
    localparam logic [2:0] SAR_STRAIGHT = 3'd3;
    localparam logic [2:0] SAR_SWAPPED = 3'd4;

    localparam logic [3:0] MID = 4'd8;
    localparam int PHASE_WIDTH = $clog2(STROBE_INTERVAL);
    localparam logic [PHASE_WIDTH-1:0] PHASE_STROBE = PHASE_WIDTH'(STROBE_INTERVAL - 4);
    localparam logic [PHASE_WIDTH-1:0] PHASE_DECIDE = PHASE_WIDTH'(STROBE_INTERVAL - 1);

    logic [1:0] q_sync;
    logic [PHASE_WIDTH-1:0] phase;
    logic active;
    logic decide;
    logic up;

    logic [2:0] state;
    logic [3:0] bit_mask;                       // SAR bit on trial
    logic [7:0] count;                          // decisions since start
    logic first_up;                             // decision with swap = 0

    logic [2:0] next_state;
    logic [3:0] next_code;
    logic [3:0] next_mask;
    logic next_swap;
    logic next_done;
    logic next_fail;
    logic [3:0] kept;

    // SYNCHRONISER
    always_ff @(posedge ck or posedge rst)
        if (rst)
            q_sync <= 2'b00;
        else
            q_sync <= {q_sync[0], q};

    // STROBE
    assign active = state != IDLE && !override;
    assign decide = active && phase == PHASE_DECIDE;
    assign up = !(q_sync[1] ^ swap);

    always_ff @(posedge ck or posedge rst)
        if (rst) begin
            phase <= '0;
            strobe <= 1'b0;
        end else if (start || !active) begin
            phase <= '0;
            strobe <= 1'b0;
        end else begin
            phase <= phase == PHASE_DECIDE ? '0 : phase + 1'b1;
            strobe <= phase == PHASE_STROBE;
        end

    // NEXT STEP
    always_comb begin
        next_state = state;
        next_code = code;
        next_mask = bit_mask;
        next_swap = 1'b0;
        next_done = 1'b0;
        next_fail = 1'b0;
        kept = up ? code : code & ~bit_mask;

        case (state)
            END_LOW:
                if (up) begin
                    next_state = END_HIGH;
                    next_code = 4'd15;
                end else
                    next_fail = 1'b1;

            END_HIGH:
                if (!up) begin
                    next_state = SAR_STRAIGHT;
                    next_code = 4'd8;
                    next_mask = 4'd8;
                end else
                    next_fail = 1'b1;

            SAR_STRAIGHT: begin
                next_state = SAR_SWAPPED;
                next_swap = 1'b1;
            end

            SAR_SWAPPED:
                if (up != first_up) begin
                    // tie: the replica is within the comparator's offset of REXT
                    next_state = IDLE;
                    next_done = 1'b1;
                end else if (bit_mask == 4'd1) begin
                    // The replica carries an extra half leg, so the smallest
                    // code that decided down is the nearest to REXT.
                    next_state = IDLE;
                    next_code = kept == 4'd15 ? 4'd15 : kept + 4'd1;
                    next_done = 1'b1;
                end else begin
                    next_state = SAR_STRAIGHT;
                    next_code = kept | (bit_mask >> 1);
                    next_mask = bit_mask >> 1;
                end

            default: ;
        endcase

        // time-out
        if (!next_done && {1'b0, count} + 9'd1 >= {1'b0, timeout})
            next_fail = 1'b1;
    end

    // STATE
    always_ff @(posedge ck or posedge rst)
        if (rst) begin
            state <= IDLE;
            code <= CODE_RESET;
            bit_mask <= 4'd0;
            count <= 8'd0;
            first_up <= 1'b0;
            swap <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (start) begin
            count <= 8'd0;
            swap <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            if (override)
                state <= IDLE;
            else if (timeout == 8'd0) begin
                state <= IDLE;
                code <= MID;
                fail <= 1'b1;
            end else begin
                state <= END_LOW;
                code <= 4'd0;
            end
        end else if (override) begin
            state <= IDLE;
            swap <= 1'b0;
        end else if (decide) begin
            count <= count + 8'd1;
            if (state == SAR_STRAIGHT)
                first_up <= up;
            if (next_fail) begin
                state <= IDLE;
                code <= MID;
                swap <= 1'b0;
                fail <= 1'b1;
            end else begin
                state <= next_state;
                code <= next_code;
                bit_mask <= next_mask;
                swap <= next_swap;
                done <= next_done;
            end
        end

endmodule
