// ---------------------------------------------------------------------------
// tonwell_vbb.sv -- real-number model of the VBB loop
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

`ifndef TONWELL_PARAMS
`define TONWELL_PARAMS "tonwell_typical.svh"
`endif

module tonwell_vbb (input logic clk, input logic range, output logic det);

  `include `TONWELL_PARAMS

  // -------------------------------------------------------------------------
  // Constants
  // -------------------------------------------------------------------------
  // Away from the supply of the measured pump curve, the curve is shifted
  // along VBB by ALPHA times the supply step, as the ideal pump current
  // 2fC(ALPHA VDD - |VBB|) is. Below VDD_MIN (|VTP|) the clamp pair and the
  // clock drivers are off and no packet is delivered.

  localparam real C_WELL    = 200e-12;   // F
  localparam real LOAD_KNEE = 0.05;      // V
  localparam real ALPHA     = 0.95;
  localparam real VDD_MIN   = 1.0;       // V
  localparam real STEP      = 1.0;       // ns

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------

  real vbb   = 0.0;                      // V
  real iload = 1e-6;                     // A
  real vdd   = VDD_NOMINAL;              // V
  real vref  = VREF_NOMINAL;             // V
  real shift = 0.0;                      // V, divider settling referred to VBB

  logic compare   = 1'b0;
  logic range_now = 1'bx;

  initial det = 1'b0;

  // -------------------------------------------------------------------------
  // Pump
  // -------------------------------------------------------------------------
  // Linear between the measured points, and along the end segments beyond
  // them

  function automatic real pump_current(input real well, input real supply);
    real level, current;
    int  k;
    level = well + ALPHA * (supply - VDD_NOMINAL);
    for (k = 0; k < PUMP_POINTS - 2; k++)
      if (level >= PUMP_VBB[k + 1])
        break;
    current = PUMP_A[k] + (PUMP_A[k + 1] - PUMP_A[k]) * (level - PUMP_VBB[k])
              / (PUMP_VBB[k + 1] - PUMP_VBB[k]);
    return current > 0.0 ? current : 0.0;
  endfunction

  // Charge of one half cycle
  function automatic real packet(input real well, input real supply);
    if (supply < VDD_MIN)
      return 0.0;
    return pump_current(well, supply) * PUMP_PERIOD / 2.0;
  endfunction

  // -------------------------------------------------------------------------
  // Divider and load
  // -------------------------------------------------------------------------

  function automatic real divider_current(input logic high, input real well);
    real at_0v5, at_1v0;
    at_0v5 = high ? DIVIDER_1V0_AT_0V5 : DIVIDER_0V5_AT_0V5;
    at_1v0 = high ? DIVIDER_1V0_AT_1V0 : DIVIDER_0V5_AT_1V0;
    return (at_0v5 - (at_1v0 - at_0v5) * (well + 0.5) / 0.5) * vref / VREF_NOMINAL;
  endfunction

  function automatic real load_current(input real well);
    return iload * (1.0 - $exp((well < 0.0 ? well : 0.0) / LOAD_KNEE));
  endfunction

  // -------------------------------------------------------------------------
  // Detector levels
  // -------------------------------------------------------------------------
  // The tap's null, the VBB that puts the tap at 0 V, moves with vref, and
  // the trips keep their distance from it.

  function automatic real null_level(input logic high);
    return (high ? NULL_1V0 : NULL_0V5) * vref / VREF_NOMINAL;
  endfunction

  function automatic real tap(input logic high, input real well);
    return (high ? GAIN_1V0 : GAIN_0V5) * (well - null_level(high));
  endfunction

  function automatic real trip(input logic high, input logic rising);
    if (high)
      return null_level(1'b1) + (rising ? TRIP_RISE_1V0 : TRIP_FALL_1V0) - NULL_1V0;
    return null_level(1'b0) + (rising ? TRIP_RISE_0V5 : TRIP_FALL_0V5) - NULL_0V5;
  endfunction

  // -------------------------------------------------------------------------
  // Well node and comparator
  // -------------------------------------------------------------------------
  // A range change leaves part of the old tap voltage on the compensation
  // capacitors (SETTLE_UP or SETTLE_DOWN of the step), and it decays with
  // TAU_DIVIDER. The comparator sees VBB shifted by it.

  always #(STEP) begin
    if (range !== range_now) begin
      if (range_now !== 1'bx && range !== 1'bx)
        shift = shift + (range ? SETTLE_UP : SETTLE_DOWN)
                        * (tap(range_now, vbb) - tap(range, vbb))
                        / (range ? GAIN_1V0 : GAIN_0V5);
      range_now = range;
    end

    vbb   = vbb + (load_current(vbb) + divider_current(range_now === 1'b1, vbb))
                  * STEP * 1e-9 / C_WELL;
    shift = shift * $exp(-STEP * 1e-9 / TAU_DIVIDER);

    if (vbb + shift < trip(range_now === 1'b1, 1'b0))
      compare = 1'b0;
    else if (vbb + shift > trip(range_now === 1'b1, 1'b1))
      compare = 1'b1;
  end

  always @(compare)
    det <= #((compare ? DELAY_RISE : DELAY_FALL) * 1e9) compare;

  // -------------------------------------------------------------------------
  // Clock gating
  // -------------------------------------------------------------------------
  // det is sampled at both clock edges, and a high sample runs one half
  // cycle, whose transfer lands PACKET_DELAY after the edge. The delay is
  // under half a period, so one block serves every edge.

  always @(clk)
    if (det === 1'b1) begin
      #(PACKET_DELAY * 1e9);
      vbb = vbb - packet(vbb, vdd) / C_WELL;
    end

endmodule
