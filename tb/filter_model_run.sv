// ============================================================================
// filter_model_run.sv  tone driver of the real-number model
// ============================================================================

`timescale 1ns / 1ps

module filter_model_run;

    localparam real PERIOD    = 100.0;
    localparam real INPUT_CM  = 0.9;
    localparam real ENABLE_AT = 200.0;
    localparam real PI        = 3.14159265358979;

    real   frequency = 0, amplitude = 0, offset = 0;
    int    skip = 0, samples = 0;
    string out;
    int    fd;

    logic clk = 1'b1;
    logic en  = 1'b0;
    real  vinp = INPUT_CM, vinn = INPUT_CM;
    real  voutp, voutn;
    logic ready, sample;

    filter_model dut (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn),
        .clk(clk), .en(en), .ready(ready), .sample(sample)
    );

    `include "tone_stimulus.svh"

    initial begin
        void'($value$plusargs("frequency=%g", frequency));
        void'($value$plusargs("amplitude=%g", amplitude));
        void'($value$plusargs("offset=%g", offset));
        void'($value$plusargs("skip=%d", skip));
        if (!$value$plusargs("samples=%d", samples) || samples <= 0)
            $fatal(1, "+samples=N is required");
        if (!$value$plusargs("out=%s", out))
            $fatal(1, "+out=FILE is required");
        if (amplitude != 0 && frequency <= 0)
            $fatal(1, "+frequency=HZ is required with an amplitude");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "%s: cannot open", out);

        fork
            drive_clock();
        join_none

        #(ENABLE_AT) en = 1'b1;
        wait (ready === 1'b1);
        @(posedge clk);
        repeat (skip) @(negedge sample);
        repeat (samples) begin
            @(negedge sample);
            $fdisplay(fd, "%.9e %.9e %.9e %.9e %.9e", $realtime, vinp, vinn, voutp, voutn);
        end
        $fclose(fd);
        $finish;
    end

endmodule
