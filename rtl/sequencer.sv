// ============================================================================
// sequencer.sv  enable synchroniser, integrator reset and ready
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic en,
    output logic run,
    output logic reset,
    output logic ready
);

    localparam int RESET_CYCLES  = 16;
    localparam int SETTLE_CYCLES = 96;
    localparam int LAST_COUNT    = RESET_CYCLES + SETTLE_CYCLES - 1;

    logic [1:0] sync;
    logic [6:0] count;

    // Every flop takes the falling edge, so run only changes while clk is
    // low and the clock generator never issues a runt phase. en clears the
    // flops asynchronously, and only sync[0] sees its release with D high.
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            sync  <= '0;
            run   <= 1'b0;
            count <= '0;
            reset <= 1'b1;
            ready <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};
            run  <= sync[1];

            // Count held once ready
            if (run && !ready)
                count <= count + 7'd1;

            if (run && count == 7'(RESET_CYCLES - 1))
                reset <= 1'b0;

            if (count == 7'(LAST_COUNT))
                ready <= 1'b1;
        end
    end

endmodule
