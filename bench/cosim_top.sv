// =============================================================================
// cosim_top.sv : trim search with short bits for d_cosim
// =============================================================================

`timescale 1ns / 10ps

module cosim_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    output logic       inject,
    output logic [3:0] code,
    output logic       busy
);

    // transistor transients carry no noise, so three injections decide a bit
    islet_trim #(
        .N_HIGH (3),
        .N_LOW  (3)
    ) trim (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .hit    (hit),
        .inject (inject),
        .code   (code),
        .busy   (busy)
    );

endmodule
