// =============================================================================
// islet_trim_reset_tb.sv : reset test of islet_trim, Icarus
// =============================================================================

`timescale 1ns / 1ps

module islet_trim_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'b0;
    logic       hit = 1'bx;
    logic       inject;
    logic [3:0] code;
    logic       busy;

    int unknown = 0;
    int wrong = 0;

    always #12.5 clk = ~clk;

    islet_trim trim (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .hit    (hit),
        .inject (inject),
        .code   (code),
        .busy   (busy)
    );

    // unknown output bits, and reset values while rst_n is low
    task automatic sample(input string where);
        int bits;
        bits = $countbits({inject, code, busy}, 1'bx, 1'bz);
        if (bits != 0)
            $display("reset: %0d unknown output bits %s", bits, where);
        unknown = unknown + bits;
        if (!rst_n && {inject, code, busy} !== {1'b0, 4'b1000, 1'b0}) begin
            wrong = wrong + 1;
            $display("reset: outputs %b %b %b in reset %s", inject, code, busy, where);
        end
    endtask

    // a hit pulse of the channel's length
    always @(posedge inject) begin
        #60  hit = 1'b1;
        #40  hit = 1'b0;
    end

    initial begin
        // Power-up: the periphery pulls rst_n low from an unknown level, which
        // is the edge that the flip-flops' asynchronous reset needs.
        #0.5 rst_n = 1'b0;
        #0.5 sample("at power-up");
        #100 hit = 1'b0;
        repeat (4) @(negedge clk) sample("in the first reset");
        rst_n = 1'b1;
        repeat (40) @(negedge clk) sample("idle after reset");

        // a search, then reset in the middle of it
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (3000) @(negedge clk) sample("in a search");
        #3 rst_n = 1'b0;
        #1 sample("as reset falls in a search");
        repeat (3) @(negedge clk) sample("in a reset during a search");
        rst_n = 1'b1;
        repeat (200) @(negedge clk) sample("after that reset");

        // reset while start is held
        start = 1'b1;
        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk) sample("in a reset with start high");
        rst_n = 1'b1;
        start = 1'b0;
        repeat (100) @(negedge clk) sample("after the last reset");

        $display("unknown_outputs = %0d", unknown);
        $display("reset_value_errors = %0d", wrong);
        $finish;
    end

endmodule
