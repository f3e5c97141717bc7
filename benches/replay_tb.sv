// Replays the StrongARM decisions that a transistor run recorded into one calibration loop.
`timescale 1ns / 1ps

module replay_tb;

    logic ck = 1'b0;
    logic rst = 1'b1;
    logic start = 1'b0;
    logic q = 1'b0;
    logic strobe;
    logic swap;
    logic [6:0] code;
    logic half;
    logic done;
    logic fail;

    int count;
    int decisions[256];
    int strobes;
    int file;
    int fields;
    int value;
    string path;

`ifdef TERM
    logic [3:0] term_code;

    term_loop loop (
        .ck(ck), .rst(rst), .start(start), .override(1'b0), .timeout(8'd64), .q(q),
        .strobe(strobe), .swap(swap), .code(term_code), .half(half), .done(done), .fail(fail)
    );
    assign code = {3'b000, term_code};
`else
    dcc_loop loop (
        .ck(ck), .rst(rst), .start(start), .override(1'b0), .timeout(8'd64), .q(q),
        .strobe(strobe), .code(code), .done(done), .fail(fail)
    );
    assign swap = 1'b0;
    assign half = 1'b0;
`endif

    always #6.25 ck = ~ck;

    // DECISIONS
    initial begin
        if (!$value$plusargs("decisions=%s", path))
            $fatal(1, "replay: +decisions=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "replay: cannot open %s", path);
        count = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d\n", value);
            if (fields != 1 || (value != 0 && value != 1))
                $fatal(1, "replay: unreadable decision in %s", path);
            decisions[count] = value;
            count++;
        end
        $fclose(file);
    end

    // RUN
    // Each decision reaches q 2 ns after its strobe rises and stays until
    // the next strobe, as the SR output of the StrongARM does.
    initial begin
        strobes = 0;
        #20 rst = 1'b0;
        @(negedge ck) start = 1'b1;
        @(negedge ck) start = 1'b0;
        while (strobes < count) begin
            @(posedge strobe);
            $display("strobe %0d code %0d half %0d swap %0d", strobes, code, half, swap);
            #2 q = decisions[strobes][0];
            strobes++;
        end
        // the last decision is applied on the third edge after its strobe, and
        // the next strobe comes five edges after that
        repeat (4) @(posedge ck);
        #1 $display("end code %0d done %0d fail %0d strobes %0d", code, done, fail, strobes);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "replay: the loop took more than 100 us");
    end

endmodule
