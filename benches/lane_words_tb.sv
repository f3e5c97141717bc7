// Runs the lane logic on ideal clocks, writes its registers from a file and prints every half word.
`timescale 1ns / 1ps

module lane_words #(
    parameter int CYCLES = 1024,                // ck160 cycles
    parameter int READY_CYCLES = 400            // ck80 cycles allowed from reset to ready
);

    logic rst = 1'b0;
    logic ck160 = 1'b0;
    logic ck80 = 1'b0;
    logic [7:0] addr = 8'h00;
    logic [7:0] wdata = 8'h00;
    logic we = 1'b0;
    logic [7:0] rdata;
    logic [15:0] w;
    logic [4:0] tap_pre;
    logic [4:0] tap_main;
    logic [4:0] tap_post;
    logic [3:0] term_code;
    logic [6:0] dcc_code;
    logic [7:0] status;

    lane_logic logic_core (
        .rst(rst),
        .ck80(ck80),
        .ck160(ck160),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .word(32'h0000_0000),
        .w(w),
        .tap_pre(tap_pre),
        .tap_main(tap_main),
        .tap_post(tap_post),
        .term_code(term_code),
        .dcc_code(dcc_code),
        .term_q(1'b0),
        .term_strobe(),
        .term_swap(),
        .dcc_q(1'b0),
        .dcc_strobe(),
        .status(status)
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

    // REGISTER WRITES
    // The comparators are tied low, so both loops fail their end checks and
    // hold mid codes until the writes override them. The writes wait for
    // STATUS to read ready, and then go one a word clock, each read back on
    // the next. rdata shows the addressed register one clock after the address.
    initial begin : writes
        string path;
        int file;
        int fields;
        logic [7:0] address;
        logic [7:0] data;

        if (!$value$plusargs("writes=%s", path))
            $fatal(1, "lane_words: +writes=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lane_words: cannot open %s", path);
        repeat (3) @(posedge ck80);
        #1 addr = 8'h06;
        for (int cycle = 0; cycle < READY_CYCLES && rdata[4] !== 1'b1; cycle++)
            @(posedge ck80) #1;
        if (rdata[4] !== 1'b1)
            $fatal(1, "lane_words: STATUS reads %02h, not ready after %0d word clocks", rdata, READY_CYCLES);
        while (!$feof(file)) begin
            fields = $fscanf(file, "write %h %h\n", address, data);
            if (fields != 2)
                $fatal(1, "lane_words: unreadable line in %s", path);
            #1 addr = address;
            wdata = data;
            we = 1'b1;
            @(posedge ck80);
            #1 we = 1'b0;
            @(posedge ck80);
            @(posedge ck80);
            if (rdata !== data)
                $fatal(1, "lane_words: register %02h reads %02h after writing %02h", address, rdata, data);
            $display("write %02h %02h", address, data);
        end
        $fclose(file);
    end

endmodule
