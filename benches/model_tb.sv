// ---------------------------------------------------------------------------
// model_tb.sv -- stimulus and waveform record for the VBB model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

  logic clk      = 1'b0;
  logic range    = 1'b1;
  logic clock_on = 1'b1;
  wire  det;

  tonwell_vbb model (.clk(clk), .range(range), .det(det));

  // -------------------------------------------------------------------------
  // Settings
  // -------------------------------------------------------------------------

  string scenario = "hold";
  string out      = "model_vbb.txt";
  real   start    = -1.0;                // V
  real   load     = 20e-6;               // A
  real   stop     = 10.0;                // us
  real   sample   = 1.0;                 // ns
  real   supply;                         // V
  integer select  = 1;
  integer file;
  event   started;

  // 10 MHz bench clock, held low while it is lost
  always #50 if (clock_on) clk = ~clk;

  // -------------------------------------------------------------------------
  // Record
  // -------------------------------------------------------------------------

  initial begin
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("out=%s", out));
    void'($value$plusargs("start=%f", start));
    void'($value$plusargs("iload=%f", load));
    void'($value$plusargs("stop=%f", stop));
    void'($value$plusargs("sample=%f", sample));
    void'($value$plusargs("range=%d", select));
    if ($value$plusargs("vdd=%f", supply))
      model.vdd = supply;

    file = $fopen(out, "w");
    if (file == 0) begin
      $display("model_tb: cannot write %s", out);
      $fatal(1);
    end
    $fdisplay(file, "time v(vbb) det range iload vdd vref clock");
    @(started);
    forever begin
      $fdisplay(file, "%.6e %.6f %0d %0d %.3e %.4f %.4f %0d", $realtime * 1e-9,
                model.vbb, det, range, model.iload, model.vdd, model.vref, clock_on);
      #(sample);
    end
  end

  // -------------------------------------------------------------------------
  // Scenarios
  // -------------------------------------------------------------------------

  initial begin
    #0;
    range       = select[0];
    model.vbb   = start;
    model.iload = load;
    -> started;

    if (scenario == "hold")
      #(stop * 1000.0);

    // supply and reference ramp together over 1 ms, well from 0 V
    else if (scenario == "startup") begin
      model.vbb = 0.0;
      for (int step = 0; step <= 1000; step++) begin
        model.vdd  = model.VDD_NOMINAL * step / 1000.0;
        model.vref = model.VREF_NOMINAL * step / 1000.0;
        #1000;
      end
      #(stop * 1000.0 - 1.001e6);
    end

    // clock lost for 100 us after 40 us of regulation
    else if (scenario == "clockloss") begin
      #40000;
      clock_on = 1'b0;
      #100000;
      clock_on = 1'b1;
      #(stop * 1000.0 - 140000.0);
    end

    // 1 uA for 40 us, 20 uA for 20 us, 1 uA for 40 us, in each range
    else if (scenario == "loadsteps") begin
      model.vbb = -0.5;
      for (int high = 0; high < 2; high++) begin
        range = high[0];
        model.iload = 1e-6;
        #40000;
        model.iload = 20e-6;
        #20000;
        model.iload = 1e-6;
        #40000;
      end
    end

    else begin
      $display("model_tb: unknown scenario %s", scenario);
      $fatal(1);
    end

    $fclose(file);
    $finish;
  end

endmodule
