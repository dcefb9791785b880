// ============================================================================
// sequencer_tb.sv  self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 100.0;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic run, reset, ready;

    int failures        = 0;
    int unknown_outputs = 0;
    bit cleared         = 1'b0;

    real offsets [5] = '{10.0, 49.9, 50.1, 75.0, 99.9};

    sequencer dut (.clk(clk), .en(en), .run(run), .reset(reset), .ready(ready));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    always @(negedge clk)
        if (!en) cleared = 1'b1;

    always @(clk) begin
        #1;
        if (cleared && ^{run, reset, ready} === 1'bx) begin
            unknown_outputs++;
            $display("%t: unknown output run=%b reset=%b ready=%b", $realtime, run, reset, ready);
        end
    end

    // Only the asynchronous clear may move run while clk is high
    always @(run)
        if (cleared && en && clk !== 1'b0) begin
            failures++;
            $display("%t: run changed while clk was high", $realtime);
        end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic expect_level(input string what, input logic actual, input logic wanted);
        if (actual !== wanted) begin
            failures++;
            $display("%t: %s is %b, expected %b", $realtime, what, actual, wanted);
        end
    endtask

    task automatic expect_cleared(input string when);
        expect_level({when, " run"},   run,   1'b0);
        expect_level({when, " reset"}, reset, 1'b1);
        expect_level({when, " ready"}, ready, 1'b0);
    endtask

    task automatic expect_range(input string what, input real value, input real low, input real high);
        if (!(value >= low && value <= high)) begin
            failures++;
            $display("%t: %s is %0.2f, expected %0.2f to %0.2f", $realtime, what, value, low, high);
        end
    endtask

    // Raise en at the given offset into the clock period and follow the whole sequence.
    task automatic start_up(input real offset);
        realtime enabled, running, released, valid;

        @(posedge clk);
        #(offset);
        en = 1'b1;
        enabled = $realtime;

        @(posedge run);
        running = $realtime;
        expect_range("cycles from en to run", (running - enabled) / PERIOD, 2.0, 3.0);
        expect_level("reset at run", reset, 1'b1);

        @(negedge reset);
        released = $realtime;
        expect_range("reset cycles", (released - running) / PERIOD, 16.0, 16.0);
        expect_level("ready at reset release", ready, 1'b0);

        @(posedge ready);
        valid = $realtime;
        expect_range("cycles from reset to ready", (valid - released) / PERIOD, 96.0, 96.0);
        expect_range("cycles from en to ready", (valid - enabled) / PERIOD, 114.0, 115.0);

        repeat (20) @(negedge clk);
        expect_level("run after ready",   run,   1'b1);
        expect_level("reset after ready", reset, 1'b0);
        expect_level("ready held",        ready, 1'b1);
    endtask

    // Drop en at the given offset into the clock period. The outputs must clear at once.
    task automatic disable_at(input real offset);
        @(posedge clk);
        #(offset);
        en = 1'b0;
        #1;
        expect_cleared("after en fell");
        repeat (3) @(negedge clk);
        expect_cleared("with en low");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 10);
        repeat (3) @(negedge clk);
        #1;
        expect_cleared("at start");

        // en raised in each phase of the clock, including near both edges
        foreach (offsets[i]) begin
            start_up(offsets[i]);
            disable_at(20.0 + 15.0 * i);
        end

        // en dropped while reset is held, then during the settling count
        @(posedge clk);
        en = 1'b1;
        repeat (10) @(negedge clk);
        disable_at(70.0);
        en = 1'b1;
        repeat (60) @(negedge clk);
        expect_level("reset mid count", reset, 1'b0);
        disable_at(30.0);

        // a short en pulse must restart the whole count
        start_up(60.0);
        @(posedge clk);
        #20 en = 1'b0;
        #5  en = 1'b1;
        #1;
        expect_cleared("after short en pulse");
        @(posedge ready);
        expect_level("run after restart", run, 1'b1);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #2ms;
        $display("timeout");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
