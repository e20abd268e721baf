// ---------------------------------------------------------------------------
// ctrl_cosim.sv -- ctrl for ngspice's d_cosim, signal ports only
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes the top module's inputs, then its outputs, in declaration
// order as its two port vectors. The supplies are kept inside, so neither
// vector carries them.
module ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic range,
    input  logic det,
    output logic ready
);

    wire vdd;
    wire vss;

    ctrl block (
        .clk   (clk),
        .rst_n (rst_n),
        .range (range),
        .det   (det),
        .ready (ready),
        .vdd   (vdd),
        .vss   (vss)
    );

endmodule
