// =============================================================================
// islet_trim.sv : per-pixel threshold trim search
// =============================================================================

`timescale 1ns / 10ps

module islet_trim #(
    parameter int N_HIGH     = 128,  // injections for code bits 3 and 2
    parameter int N_LOW      = 256,  // injections for code bits 1 and 0
    parameter int SLOT       = 40,   // clocks from one injection to the next
    parameter int INJECT_LEN = 20    // clocks with inject high
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    output logic       inject,
    output logic [3:0] code,
    output logic       busy
);

    localparam int SLOT_W  = $clog2(SLOT);
    localparam int COUNT_W = $clog2(N_LOW + 1);

    // the flag is read late in the slot, then cleared for two clocks
    localparam int READ_AT  = SLOT - 4;
    localparam int CLEAR_AT = SLOT - 3;

    logic               gclk;
    logic               flag;
    logic               flag_meta;
    logic               flag_sync;
    logic               clear;
    logic [SLOT_W-1:0]  slot;
    logic [COUNT_W-1:0] injections;
    logic [COUNT_W-1:0] hits;
    logic [1:0]         bit_index;
    logic [COUNT_W-1:0] total;
    logic [COUNT_W-1:0] needed;
    logic               keep;
    logic               flag_clear_n;
    logic               rounding;
    logic               upper;
    logic [COUNT_W-1:0] saved;
    logic [COUNT_W:0]   both;
    logic [3:0]         lower;

    // ---------------------------------------------------------------------------
    // Clock gate
    // ---------------------------------------------------------------------------
    // The kit's latch-based gate stops every flip-flop between searches; start
    // opens it one clock ahead of the first gated edge.

    sg13g2_lgcp_1 clock_gate (
        .CLK  (clk),
        .GATE (busy | start),
        .GCLK (gclk)
    );

    // ---------------------------------------------------------------------------
    // Hit capture and synchroniser
    // ---------------------------------------------------------------------------
    // A hit near threshold is shorter than a clock period, so it clocks its
    // own flip-flop. clear is a registered signal, so the asynchronous clear
    // cannot glitch.

    assign flag_clear_n = rst_n & ~clear;

    always_ff @(posedge hit or negedge flag_clear_n)
        if (!flag_clear_n)
            flag <= 1'b0;
        else
            flag <= 1'b1;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            flag_meta <= 1'b0;
            flag_sync <= 1'b0;
        end else begin
            flag_meta <= flag;
            flag_sync <= flag_meta;
        end

    // ---------------------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------------------

    assign total  = bit_index[1] ? COUNT_W'(N_HIGH) : COUNT_W'(N_LOW);
    assign needed = total - 1'b1;

    // keep the trial bit while more than half of the injections hit, since
    // the threshold then still lies below the injected charge
    assign keep = hits > (total >> 1);

    // Rounding: the four bits leave the threshold up to a step below the
    // charge. The code next to the result is then measured as well, and the
    // one of the two whose occupancy lies nearer half is kept, which is the
    // upper when the two hit counts add up to more than the injections.
    assign both  = hits + saved;
    assign lower = upper ? code - 1'b1 : code;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            busy       <= 1'b0;
            code       <= 4'b1000;
            bit_index  <= 2'd3;
            slot       <= '0;
            injections <= '0;
            hits       <= '0;
            inject     <= 1'b0;
            clear      <= 1'b0;
            rounding   <= 1'b0;
            upper      <= 1'b0;
            saved      <= '0;
        end else if (!busy) begin
            if (start) begin
                busy       <= 1'b1;
                code       <= 4'b1000;
                bit_index  <= 2'd3;
                slot       <= '0;
                injections <= '0;
                hits       <= '0;
                clear      <= 1'b1;
                rounding   <= 1'b0;
            end else begin
                clear <= 1'b0;
            end
        end else begin
            inject <= slot < SLOT_W'(INJECT_LEN);
            clear  <= (slot == SLOT_W'(CLEAR_AT)) || (slot == SLOT_W'(CLEAR_AT + 1));

            if (slot == SLOT_W'(READ_AT) && flag_sync)
                hits <= hits + 1'b1;

            if (slot == SLOT_W'(SLOT - 1)) begin
                slot <= '0;

                if (injections == needed) begin
                    injections <= '0;
                    hits       <= '0;

                    if (rounding) begin
                        code     <= both > COUNT_W'(N_LOW) ? lower + 1'b1 : lower;
                        rounding <= 1'b0;
                        busy     <= 1'b0;
                    end else if (bit_index != 2'd0) begin
                        code[bit_index] <= keep;
                        bit_index <= bit_index - 1'b1;
                        code[bit_index - 1'b1] <= 1'b1;
                    end else if (keep && code[3:1] == 3'b111) begin
                        busy <= 1'b0;
                    end else begin
                        code     <= keep ? code + 1'b1 : {code[3:1], 1'b0};
                        upper    <= keep;
                        saved    <= hits;
                        rounding <= 1'b1;
                    end
                end else begin
                    injections <= injections + 1'b1;
                end
            end else begin
                slot <= slot + 1'b1;
            end
        end

endmodule
