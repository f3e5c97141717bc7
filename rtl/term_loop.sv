// Termination loop that sets the leg code from two replica searches against REXT.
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
    output logic [3:0] code,                    // termination and replica legs
    output logic       half,                    // replica half leg
    output logic       done,
    output logic       fail
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] ENDS = 2'd1;
    localparam logic [1:0] STRAIGHT = 2'd2;
    localparam logic [1:0] SWAPPED = 2'd3;

    localparam logic [3:0] MID = 4'd8;
    localparam int PHASE_WIDTH = $clog2(STROBE_INTERVAL);
    localparam logic [PHASE_WIDTH-1:0] PHASE_STROBE = PHASE_WIDTH'(STROBE_INTERVAL - 4);
    localparam logic [PHASE_WIDTH-1:0] PHASE_DECIDE = PHASE_WIDTH'(STROBE_INTERVAL - 1);

    logic [1:0] q_sync;
    logic [PHASE_WIDTH-1:0] phase;
    logic active;
    logic decide;
    logic up;

    logic [1:0] state;
    logic [1:0] end_step;                       // code 0 straight, swapped, code 15 straight, swapped
    logic [4:0] trial;                          // {code, half}, the replica in half codes
    logic [4:0] bit_mask;                       // SAR bit on trial
    logic [4:0] straight_result;
    logic [7:0] count;                          // decisions since start

    logic [1:0] next_state;
    logic [1:0] next_end_step;
    logic [4:0] next_trial;
    logic [4:0] next_mask;
    logic next_swap;
    logic next_done;
    logic next_fail;
    logic [4:0] kept;
    logic [6:0] centre_sum;
    logic [3:0] nearest;

    assign code = trial[4:1];
    assign half = trial[0];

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

    // CENTRE OF THE TWO FLIP CODES
    // Each search ends on the last half code that decided up, one at -offset and one at
    // +offset. Their mean, plus half a step, estimates the replica's crossing in half
    // codes, and the nearest termination code is that over two. A centre that falls
    // exactly between two codes takes the lower code.
    assign centre_sum = 7'(straight_result) + 7'(kept) + 7'd2;
    assign nearest = centre_sum > 7'd63 ? 4'd15 : centre_sum[5:2];

    // NEXT STEP
    always_comb begin
        next_state = state;
        next_end_step = end_step;
        next_trial = trial;
        next_mask = bit_mask;
        next_swap = swap;
        next_done = 1'b0;
        next_fail = 1'b0;
        kept = up ? trial : trial & ~bit_mask;

        case (state)
            // code 0 must decide up and code 15 with the half leg down, in both orientations
            ENDS: begin
                if (up != (end_step < 2'd2))
                    next_fail = 1'b1;
                next_end_step = end_step + 2'd1;
                next_swap = !swap;
                if (end_step == 2'd1)
                    next_trial = 5'd31;
                else if (end_step == 2'd3) begin
                    next_state = STRAIGHT;
                    next_trial = 5'd16;
                    next_mask = 5'd16;
                end
            end

            STRAIGHT:
                if (bit_mask == 5'd1) begin
                    next_state = SWAPPED;
                    next_trial = 5'd16;
                    next_mask = 5'd16;
                    next_swap = 1'b1;
                end else begin
                    next_trial = kept | (bit_mask >> 1);
                    next_mask = bit_mask >> 1;
                end

            SWAPPED:
                if (bit_mask == 5'd1) begin
                    next_state = IDLE;
                    next_trial = {nearest, 1'b0};
                    next_swap = 1'b0;
                    next_done = 1'b1;
                end else begin
                    next_trial = kept | (bit_mask >> 1);
                    next_mask = bit_mask >> 1;
                end

            default: ;
        endcase

        // time-out
        if (!next_done && {1'b0, count} + 9'd1 >= {1'b0, timeout})
            next_fail = 1'b1;
    end

    // STATE
    // An override that stops an unfinished run leaves the loop as a time-out does,
    // so clearing it never leaves a trial code on the termination.
    always_ff @(posedge ck or posedge rst)
        if (rst) begin
            state <= IDLE;
            end_step <= 2'd0;
            trial <= {CODE_RESET, 1'b0};
            bit_mask <= 5'd0;
            straight_result <= 5'd0;
            count <= 8'd0;
            swap <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (start) begin
            count <= 8'd0;
            swap <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            end_step <= 2'd0;
            if (override) begin
                state <= IDLE;
                if (state != IDLE)
                    trial <= {MID, 1'b0};
            end else if (timeout == 8'd0) begin
                state <= IDLE;
                trial <= {MID, 1'b0};
                fail <= 1'b1;
            end else begin
                state <= ENDS;
                trial <= 5'd0;
            end
        end else if (override) begin
            if (state != IDLE) begin
                state <= IDLE;
                trial <= {MID, 1'b0};
                swap <= 1'b0;
                fail <= 1'b1;
            end
        end else if (decide) begin
            count <= count + 8'd1;
            if (state == STRAIGHT && bit_mask == 5'd1)
                straight_result <= kept;
            if (next_fail) begin
                state <= IDLE;
                trial <= {MID, 1'b0};
                swap <= 1'b0;
                fail <= 1'b1;
            end else begin
                state <= next_state;
                end_step <= next_end_step;
                trial <= next_trial;
                bit_mask <= next_mask;
                swap <= next_swap;
                done <= next_done;
            end
        end

endmodule
