// ---------------------------------------------------------------------------
// ctrl.sv -- Tonwell control logic and ready flag
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range,
    input  logic det,
    output logic ready,
    inout  wire  vdd,
    inout  wire  vss
);

    // The divider's compensation capacitors hold the old ratio after a
    // change to the -0.5 V range, with a time constant of 1.9 to 3.6 us
    // over the corners. det is ignored for 15 us of the 10 MHz clock, four
    // time constants at the slowest corner, which leaves the tap within 2%
    // of its step.
    localparam int SETTLE_CYCLES = 150;
    localparam int COUNT_BITS    = $clog2(SETTLE_CYCLES);

    logic                  gated_clk;
    logic                  clock_enable;
    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic                  det_meta;
    logic                  det_sync;
    logic                  range_meta;
    logic                  range_sync;
    logic                  range_last;
    logic                  range_changed;
    logic [COUNT_BITS-1:0] settle_count;
    logic                  det_seen;

    // -----------------------------------------------------------------------
    // Clock gate
    // -----------------------------------------------------------------------
    // The raw range pin reaches the gate latch so that a change wakes the
    // stopped clock. range is static, so the latch can only resolve late for
    // a change inside its setup window, and then one clock later.

    assign range_changed = range_sync ^ range_last;
    assign clock_enable  = !ready || (range ^ range_sync) || range_changed;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clock_enable),
        .GCLK (gated_clk)
    );

    // -----------------------------------------------------------------------
    // Reset and synchronisers
    // -----------------------------------------------------------------------

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            det_meta   <= 1'b0;
            det_sync   <= 1'b0;
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            range_last <= 1'b0;
        end else begin
            det_meta   <= det;
            det_sync   <= det_meta;
            range_meta <= range;
            range_sync <= range_meta;
            range_last <= range_sync;
        end
    end

    // -----------------------------------------------------------------------
    // Settling wait and ready
    // -----------------------------------------------------------------------

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            settle_count <= COUNT_BITS'(SETTLE_CYCLES - 1);
            det_seen     <= 1'b0;
            ready        <= 1'b0;
        end else if (range_changed) begin
            settle_count <= COUNT_BITS'(SETTLE_CYCLES - 1);
            det_seen     <= 1'b0;
            ready        <= 1'b0;
        end else if (settle_count != '0) begin
            settle_count <= settle_count - 1'b1;
        end else if (!det_seen) begin
            det_seen <= det_sync;
        end else if (!det_sync) begin
            ready <= 1'b1;
        end
    end

endmodule
