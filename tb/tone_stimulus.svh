// ============================================================================
// tone_stimulus.svh  clock and differential tone of the model testbenches
// ============================================================================

// Input first, then the edge, so the model reads vin at that instant
task automatic drive_clock();
    real signal;
    forever begin
        signal = offset + amplitude * $sin(2 * PI * frequency * $realtime * 1e-9);
        vinp   = INPUT_CM + signal / 2;
        vinn   = INPUT_CM - signal / 2;
        clk    = ~clk;
        #(PERIOD / 2);
    end
endtask
