// ============================================================================
// filter_model_tb.sv  self-checking testbench of the real-number model
// ============================================================================

`timescale 1ns / 1ps

module filter_model_tb;

    localparam real   PERIOD       = 100.0;
    localparam real   INPUT_CM     = 0.9;
    localparam real   ENABLE_AT    = 200.0;
    localparam real   PI           = 3.14159265358979;
    localparam string REFERENCE    = "build/model/reference.txt";
    localparam int    MODELS       = 4;
    localparam int    SETTLE       = 400;
    localparam int    RECORD       = 1000;
    localparam int    DC_RECORD    = 100;
    localparam real   AMPLITUDE    = 0.5;
    localparam real   DC_INPUT     = 0.3;
    localparam real   GAIN_LIMIT   = 0.01;
    localparam real   CHANGE_LIMIT = 0.02;
    localparam real   DC_LIMIT     = 0.01;

    // Model 0 has infinite ringamp gain, the others a constant one
    int ringamp_gain [MODELS] = '{0, 1000, 300, 100};

    logic clk = 1'b1;
    logic en  = 1'b0;
    real  vinp = INPUT_CM, vinn = INPUT_CM;
    real  voutp [MODELS], voutn [MODELS];
    logic ready [MODELS], sample [MODELS];

    real frequency = 0, amplitude = 0, offset = 0;
    int  failures  = 0;

    filter_model #(.PARAMS("tests/cases/model_ideal.params")) ideal (
        .vinp(vinp), .vinn(vinn), .voutp(voutp[0]), .voutn(voutn[0]),
        .clk(clk), .en(en), .ready(ready[0]), .sample(sample[0]));

    filter_model #(.PARAMS("build/model/gain_1000.params")) gain_1000 (
        .vinp(vinp), .vinn(vinn), .voutp(voutp[1]), .voutn(voutn[1]),
        .clk(clk), .en(en), .ready(ready[1]), .sample(sample[1]));

    filter_model #(.PARAMS("build/model/gain_300.params")) gain_300 (
        .vinp(vinp), .vinn(vinn), .voutp(voutp[2]), .voutn(voutn[2]),
        .clk(clk), .en(en), .ready(ready[2]), .sample(sample[2]));

    filter_model #(.PARAMS("build/model/gain_100.params")) gain_100 (
        .vinp(vinp), .vinn(vinn), .voutp(voutp[3]), .voutn(voutn[3]),
        .clk(clk), .en(en), .ready(ready[3]), .sample(sample[3]));

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    `include "tone_stimulus.svh"

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    real gain_frequency[$], gain_db[$];
    int  change_ringamp[$];
    real change_frequency[$], change_db[$];
    real tones[$];

    task automatic add_tone(input real tone);
        foreach (tones[i])
            if (tones[i] == tone) return;
        tones.push_back(tone);
    endtask

    `include "comment.svh"

    task automatic read_reference();
        int    fd, fields, number;
        string line, kind, rest;
        real   first, second, third;

        fd = $fopen(REFERENCE, "r");
        if (fd == 0) $fatal(1, "%s: cannot open the reference", REFERENCE);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            line = without_comment(line);
            fields = $sscanf(line, "%s %g %g %g %s", kind, first, second, third, rest);
            if (fields <= 0) continue;
            if (kind == "gain" && fields == 3) begin
                gain_frequency.push_back(first);
                gain_db.push_back(second);
                add_tone(first);
            end else if (kind == "gain_change" && fields == 4) begin
                change_ringamp.push_back(int'(first));
                change_frequency.push_back(second);
                change_db.push_back(third);
                add_tone(second);
            end else
                $fatal(1, "%s:%0d: cannot read the line", REFERENCE, number);
        end
        $fclose(fd);
    endtask

    // ------------------------------------------------------------------------
    // Measurements
    // ------------------------------------------------------------------------

    real tone_gain[$];          // tone by tone, model by model

    function automatic bit whole(input real x);
        return x > 0.5 && x - $floor(x + 0.5) < 1e-6 && $floor(x + 0.5) - x < 1e-6;
    endfunction

    // Single-bin DFT over whole periods of the tone, output over input
    task automatic measure_tone(input real tone);
        real phase, in_re, in_im;
        real out_re [MODELS], out_im [MODELS];

        if (!whole(tone * RECORD * PERIOD * 1e-9) || !whole(1e9 / (tone * PERIOD))) begin
            failures++;
            $display("%8.0f Hz is not a whole number of periods of the record and the clock", tone);
        end

        frequency = tone;
        amplitude = AMPLITUDE;
        offset    = 0;
        repeat (SETTLE) @(negedge sample[0]);

        in_re = 0;
        in_im = 0;
        for (int m = 0; m < MODELS; m++) begin
            out_re[m] = 0;
            out_im[m] = 0;
        end
        for (int n = 0; n < RECORD; n++) begin
            @(negedge sample[0]);
            phase  = 2 * PI * tone * n * PERIOD * 1e-9;
            in_re += (vinp - vinn) * $cos(phase);
            in_im -= (vinp - vinn) * $sin(phase);
            for (int m = 0; m < MODELS; m++) begin
                out_re[m] += (voutp[m] - voutn[m]) * $cos(phase);
                out_im[m] -= (voutp[m] - voutn[m]) * $sin(phase);
            end
        end
        for (int m = 0; m < MODELS; m++)
            tone_gain.push_back(10 * $log10((out_re[m] ** 2 + out_im[m] ** 2) / (in_re ** 2 + in_im ** 2)));
    endtask

    function automatic real measured(input int model, input real tone);
        foreach (tones[i])
            if (tones[i] == tone) return tone_gain[i * MODELS + model];
        return 0;
    endfunction

    function automatic int model_with_gain(input int gain);
        for (int m = 1; m < MODELS; m++)
            if (ringamp_gain[m] == gain) return m;
        return -1;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string what, input real model, input real expected,
                         input real limit, input string unit);
        string verdict = "";
        if (!(model - expected <= limit && expected - model <= limit)) begin
            failures++;
            verdict = "  FAILED";
        end
        $display("%-32s model %9.4f %s  reference %9.4f %s%s",
                 what, model, unit, expected, unit, verdict);
    endtask

    task automatic check_gains();
        int model;

        if (gain_frequency.size() == 0 || change_ringamp.size() == 0) begin
            failures++;
            $display("%s holds no gain or no gain change", REFERENCE);
        end

        foreach (gain_frequency[i])
            check($sformatf("gain at %0.0f kHz", gain_frequency[i] / 1e3),
                  measured(0, gain_frequency[i]), gain_db[i], GAIN_LIMIT, "dB");

        foreach (change_ringamp[i]) begin
            model = model_with_gain(change_ringamp[i]);
            if (model < 0) begin
                failures++;
                $display("no model has a ringamp gain of %0d", change_ringamp[i]);
                continue;
            end
            check($sformatf("gain change at %0.0f kHz, A = %0d", change_frequency[i] / 1e3, change_ringamp[i]),
                  measured(model, change_frequency[i]) - measured(0, change_frequency[i]),
                  change_db[i], CHANGE_LIMIT, "dB");
        end
    endtask

    // A sign slip anywhere in the loop turns the output negative
    task automatic check_dc();
        real mean = 0;

        frequency = 0;
        amplitude = 0;
        offset    = DC_INPUT;
        repeat (SETTLE) @(negedge sample[0]);
        repeat (DC_RECORD) begin
            @(negedge sample[0]);
            mean += (voutp[0] - voutn[0]) / DC_RECORD;
        end
        check($sformatf("dc output for %+0.3f V", DC_INPUT), mean, DC_INPUT, DC_LIMIT * DC_INPUT, "V ");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        read_reference();

        fork
            drive_clock();
        join_none

        #(ENABLE_AT) en = 1'b1;
        while (ready[0] !== 1'b1) @(posedge clk);
        @(posedge clk);

        foreach (tones[i])
            measure_tone(tones[i]);
        check_gains();
        check_dc();

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20ms;
        $display("timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
