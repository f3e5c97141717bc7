// Duty-cycle loop that sets the DCC code from its StrongARM's decisions.
`timescale 1ns / 1ps

module dcc_loop #(
    parameter int STROBE_INTERVAL = 8,          // ck cycles from strobe to strobe, at least 4
    parameter logic [6:0] CODE_RESET = 7'd64
) (
    input  logic       ck,
    input  logic       rst,
    input  logic       start,                   // one-cycle pulse
    input  logic       override,                // the loop idles while high
    input  logic [7:0] timeout,                 // decisions allowed before done
    input  logic       q,                       // StrongARM SR output, asynchronous
    output logic       strobe,                  // StrongARM clock
    output logic [6:0] code,
    output logic       done,
    output logic       fail
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] END_LOW = 3'd1;
    localparam logic [2:0] END_HIGH = 3'd2;
    localparam logic [2:0] SAR = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;

    localparam logic [6:0] MID = 7'd64;
    localparam logic [7:0] TRACK_RANGE = 8'd8;  // codes either side of the code at done
    localparam int PHASE_WIDTH = $clog2(STROBE_INTERVAL);
    localparam logic [PHASE_WIDTH-1:0] PHASE_STROBE = PHASE_WIDTH'(STROBE_INTERVAL - 4);
    localparam logic [PHASE_WIDTH-1:0] PHASE_DECIDE = PHASE_WIDTH'(STROBE_INTERVAL - 1);

    logic [1:0] q_sync;
    logic [PHASE_WIDTH-1:0] phase;
    logic active;
    logic decide;
    logic up;

    logic [2:0] state;
    logic [6:0] bit_mask;                       // SAR bit on trial
    logic [7:0] count;                          // decisions since start
    logic pending;                              // a decision waits for its pair
    logic pending_up;
    logic moved;
    logic moved_up;
    logic [6:0] done_code;
    logic running;                              // a run that has not reached done

    logic [2:0] next_state;
    logic [6:0] next_code;
    logic [6:0] next_mask;
    logic next_pending;
    logic next_pending_up;
    logic next_moved;
    logic next_moved_up;
    logic next_done;
    logic next_fail;
    logic escaped;                              // tracking left its range after done
    logic [6:0] kept;

    // SYNCHRONISER
    always_ff @(posedge ck or posedge rst)
        if (rst)
            q_sync <= 2'b00;
        else
            q_sync <= {q_sync[0], q};

    // STROBE
    // The strobe rises three edges before the decision, so the second
    // synchroniser flip-flop holds the StrongARM's answer on that edge.
    assign active = state != IDLE && !override;
    assign decide = active && phase == PHASE_DECIDE;
    assign up = !q_sync[1];
    assign running = state != IDLE && !(state == TRACK && done);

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
        next_pending = pending;
        next_pending_up = pending_up;
        next_moved = moved;
        next_moved_up = moved_up;
        next_done = done;
        next_fail = 1'b0;
        escaped = 1'b0;
        kept = up ? code : code & ~bit_mask;

        case (state)
            END_LOW:
                if (up) begin
                    next_state = END_HIGH;
                    next_code = 7'd127;
                end else
                    next_fail = 1'b1;

            END_HIGH:
                if (!up) begin
                    next_state = SAR;
                    next_code = 7'd64;
                    next_mask = 7'd64;
                end else
                    next_fail = 1'b1;

            SAR:
                if (bit_mask == 7'd1) begin
                    next_state = TRACK;
                    next_code = kept;
                end else begin
                    next_code = kept | (bit_mask >> 1);
                    next_mask = bit_mask >> 1;
                end

            TRACK:
                if (pending && pending_up == up) begin
                    if (up && code != 7'd127)
                        next_code = code + 7'd1;
                    else if (!up && code != 7'd0)
                        next_code = code - 7'd1;
                    next_pending = 1'b0;
                    next_moved = 1'b1;
                    next_moved_up = up;
                    if (moved && moved_up != up)
                        next_done = 1'b1;
                    // After done the code may track within TRACK_RANGE of the code at
                    // done and never onto an end code, where a stuck comparator would drive it.
                    if (done && ({1'b0, next_code} > {1'b0, done_code} + TRACK_RANGE
                                 || {1'b0, next_code} + TRACK_RANGE < {1'b0, done_code}
                                 || next_code == 7'd0 || next_code == 7'd127))
                        escaped = 1'b1;
                end else begin
                    if (pending)
                        next_done = 1'b1;
                    next_pending = 1'b1;
                    next_pending_up = up;
                end

            default: ;
        endcase

        // time-out, which never applies once the loop is done
        if (!next_done && {1'b0, count} + 9'd1 >= {1'b0, timeout})
            next_fail = 1'b1;
    end

    // STATE
    always_ff @(posedge ck or posedge rst)
        if (rst) begin
            state <= IDLE;
            code <= CODE_RESET;
            bit_mask <= 7'd0;
            count <= 8'd0;
            pending <= 1'b0;
            pending_up <= 1'b0;
            moved <= 1'b0;
            moved_up <= 1'b0;
            done_code <= CODE_RESET;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (start) begin
            count <= 8'd0;
            pending <= 1'b0;
            moved <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            if (override) begin
                state <= IDLE;
                if (running)
                    code <= MID;
            end else if (timeout == 8'd0) begin
                state <= IDLE;
                code <= MID;
                fail <= 1'b1;
            end else begin
                state <= END_LOW;
                code <= 7'd0;
            end
        end else if (override) begin
            // A done loop only pauses its tracking. A run in progress stops as at a
            // time-out, so clearing the override never leaves a trial code on the clock.
            pending <= 1'b0;
            if (running) begin
                state <= IDLE;
                code <= MID;
                fail <= 1'b1;
            end
        end else if (decide) begin
            if (!done)
                count <= count + 8'd1;
            if (next_fail) begin
                state <= IDLE;
                code <= MID;
                fail <= 1'b1;
            end else if (escaped) begin
                state <= IDLE;
                code <= done_code;
                done <= 1'b0;
                fail <= 1'b1;
            end else begin
                if (next_done && !done)
                    done_code <= next_code;
                state <= next_state;
                code <= next_code;
                bit_mask <= next_mask;
                pending <= next_pending;
                pending_up <= next_pending_up;
                moved <= next_moved;
                moved_up <= next_moved_up;
                done <= next_done;
            end
        end

endmodule
