// ---------------------------------------------------------------------------
// reset_tb.sv -- control logic outputs from unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 100.0;

    logic clk   = 1'bx;
    logic rst_n = 1'bx;
    logic range = 1'bx;
    logic det   = 1'bx;
    bit   clock_on = 1'b0;
    wire  ready;
    wire  vdd;
    wire  vss;

    bit ready_unknown = 1'b0;

    ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .range (range),
        .det   (det),
        .ready (ready),
        .vdd   (vdd),
        .vss   (vss)
    );

    always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

    // Sample ready every 10 ns and name each window where it is X or Z
    task automatic watch(input string name, input real span_ns);
        bit unknown = 1'b0;
        repeat (int'(span_ns / 10.0)) begin
            #10;
            if ($isunknown(ready)) unknown = 1'b1;
        end
        if (unknown) begin
            ready_unknown = 1'b1;
            $display("unknown ready: %s", name);
        end
    endtask

    // One pass from every input unknown
    //   Reset is asserted with the clock and data still unknown, the inputs
    //   become known inside reset, and det then rises and falls after the
    //   settling wait so that ready must rise.
    task automatic pass(input logic range_value, input logic det_value);
        string name = $sformatf("range %b, det %b", range_value, det_value);
        clock_on = 1'b0;
        clk      = 1'bx;
        rst_n    = 1'bx;
        range    = 1'bx;
        det      = 1'bx;
        #500;

        rst_n = 1'b0;
        watch({name, ", reset with clock unknown"}, 300.0);

        clk      = 1'b0;
        clock_on = 1'b1;
        watch({name, ", reset with inputs unknown"}, 500.0);

        range = range_value;
        det   = det_value;
        watch({name, ", reset with inputs known"}, 500.0);

        rst_n = 1'b1;
        watch({name, ", settling wait"}, 11_000.0);

        det = 1'b1;
        watch({name, ", det high"}, 1_000.0);
        det = 1'b0;
        watch({name, ", det low"}, 1_000.0);
        if (ready !== 1'b1) begin
            $display("note: ready is %b after det rose and fell, %s", ready, name);
        end
    endtask

    initial begin
        pass(1'b0, 1'b0);
        pass(1'b0, 1'b1);
        pass(1'b1, 1'b0);
        pass(1'b1, 1'b1);
        $display("unknown_outputs = %0d", int'(ready_unknown));
        $finish;
    end

endmodule
