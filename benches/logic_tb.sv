// ---------------------------------------------------------------------------
// logic_tb.sv -- control logic around the VBB model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real SETTLE_NS = 15_000.0;
    localparam real FALL_NS   = 5 * PERIOD_NS;
    localparam real GATED_NS  = 5_000.0;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic range = 1'b0;
    wire  det;
    wire  ready;
    wire  vdd;
    wire  vss;

    int      failures   = 0;
    realtime restart_at = 0.0;
    bit      fall_due   = 1'b0;
    int      gated_edges;

    tonwell_vbb model (.clk(clk), .range(range), .det(det));

    ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .range (range),
        .det   (det),
        .ready (ready),
        .vdd   (vdd),
        .vss   (vss)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
        end
    endtask

    function automatic real level_of(input logic selected);
        return selected ? -1.0 : -0.5;
    endfunction

    function automatic real band_of(input logic selected);
        return selected ? 0.06 : 0.05;
    endfunction

    // ready may rise only after the divider's wait, and only with VBB at
    // the selected level
    always @(posedge ready) begin
        check(rst_n === 1'b1, "ready rose during reset");
        check($realtime - restart_at >= SETTLE_NS,
              $sformatf("ready rose %0.3f us after the last reset or range change",
                        ($realtime - restart_at) / 1000.0));
        check(model.vbb <= level_of(range) + band_of(range)
              && model.vbb >= level_of(range) - band_of(range),
              $sformatf("ready rose with VBB at %0.4f V, range %b", model.vbb, range));
    end

    // ready may fall only in reset or just after a range change
    always @(negedge ready) begin
        if ($realtime > 0.0) begin
            check(rst_n === 1'b0 || fall_due, "ready fell with no reset or range change");
        end
    end

    always @(posedge dut.gated_clk) gated_edges++;

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    task automatic reset_block(input logic selected, input real start_v, input real load_a);
        rst_n = 1'b0;
        #1;
        check(ready === 1'b0, "ready not low within 1 ns of reset");
        range       = selected;
        model.vbb   = start_v;
        model.iload = load_a;
        #(10 * PERIOD_NS + 13);
        check(ready === 1'b0, "ready not low in reset");
        rst_n      = 1'b1;
        restart_at = $realtime;
    endtask

    task automatic change_range(input logic selected);
        bit fell = 1'b0;
        fall_due   = 1'b1;
        range      = selected;
        restart_at = $realtime;
        fork
            begin
                @(negedge ready);
                fell = 1'b1;
            end
            #(FALL_NS);
        join_any
        disable fork;
        check(fell || ready === 1'b0,
              $sformatf("ready still high %0.1f us after range went to %b",
                        FALL_NS / 1000.0, selected));
        fall_due = 1'b0;
    endtask

    task automatic await_ready(input string name, input real limit_us);
        realtime since = restart_at;
        fork
            wait (ready === 1'b1);
            #(limit_us * 1000.0);
        join_any
        disable fork;
        check(ready === 1'b1, $sformatf("%s: no ready within %0.1f us", name, limit_us));
        $display("%-34s ready after %7.3f us, VBB %8.4f V", name,
                 ($realtime - since) / 1000.0, model.vbb);
    endtask

    task automatic check_gated(input string name);
        int edges_before = gated_edges;
        #(GATED_NS);
        check(ready === 1'b1, $sformatf("%s: ready lost while the clock was stopped", name));
        check(gated_edges == edges_before,
              $sformatf("%s: %0d block clock edges in %0.1f us after ready", name,
                        gated_edges - edges_before, GATED_NS / 1000.0));
    endtask

    initial begin
        // Start-up at each range and load
        reset_block(1'b0, 0.0, 1e-6);
        await_ready("start-up, -0.5 V, 1 uA", 60.0);
        check_gated("start-up, -0.5 V, 1 uA");

        reset_block(1'b1, 0.0, 1e-6);
        await_ready("start-up, -1.0 V, 1 uA", 60.0);
        check_gated("start-up, -1.0 V, 1 uA");

        reset_block(1'b0, 0.0, 20e-6);
        await_ready("start-up, -0.5 V, 20 uA", 60.0);

        reset_block(1'b1, 0.0, 20e-6);
        await_ready("start-up, -1.0 V, 20 uA", 60.0);
        check_gated("start-up, -1.0 V, 20 uA");

        // Range changes with the clock stopped, off the clock edge
        #37;
        change_range(1'b0);
        await_ready("-1.0 to -0.5 V, 20 uA", 60.0);
        check_gated("-1.0 to -0.5 V, 20 uA");

        #61;
        change_range(1'b1);
        await_ready("-0.5 to -1.0 V, 20 uA", 60.0);

        model.iload = 1e-6;
        #(GATED_NS + 29);
        change_range(1'b0);
        await_ready("-1.0 to -0.5 V, 1 uA", 150.0);

        #(GATED_NS + 53);
        change_range(1'b1);
        await_ready("-0.5 to -1.0 V, 1 uA", 60.0);
        check_gated("-0.5 to -1.0 V, 1 uA");

        // Range change while ready is low
        model.iload = 20e-6;
        change_range(1'b0);
        #(4_000.0 + 17);
        check(ready === 1'b0, "ready high 4 us after a range change");
        restart_at = $realtime;
        range      = 1'b1;
        await_ready("back to -1.0 V after 4 us, 20 uA", 60.0);

        // Reset with the clock stopped
        check_gated("before reset");
        reset_block(1'b1, -1.0, 20e-6);
        await_ready("reset from -1.0 V, 20 uA", 60.0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
