// ----------------------------------------------------------------------------
// lockwin_tb.sv  model PFD and lock window at known errors
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

package stiquad_fit_pkg;
    localparam real PFD_RESET      = 0.2e-9;
    localparam real LOCKWIN_WINDOW = 3.0e-9;
endpackage

module lockwin_tb;

    localparam real PERIOD = 8.0;
    localparam int  EDGES  = 9;

    // A late fb is read at the next reference edge, an early one at its own.
    // The zero at edge 4 and the -0.5 ns at edge 5 share the read at edge 5.
    real errors [EDGES] = '{0.0, 2.8, 3.2, 4.5, 0.0, -0.5, -2.8, -3.2, -4.5};

    logic refclk = 1'b0;
    logic fb     = 1'b0;
    logic up;
    logic dn;
    logic slip;

    pfd detector (.refclk(refclk), .fb(fb), .hold(1'b0), .up(up), .dn(dn));
    lockwin window (.refclk(refclk), .up(up), .dn(dn), .slip(slip));

    // ------------------------------------------------------------------------
    // Reference and feedback
    // ------------------------------------------------------------------------

    initial begin
        #4.0;
        repeat (EDGES + 1) begin
            refclk = 1'b1;
            #(PERIOD / 2);
            refclk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        for (int k = 0; k < EDGES; k++) begin
            #(4.0 + k * PERIOD + errors[k] - $realtime);
            fb = 1'b1;
            #1.0;
            fb = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Reads half a ns either side of each rising edge
    // ------------------------------------------------------------------------

    initial begin
        for (int r = 1; r <= EDGES; r++) begin
            #(4.0 + r * PERIOD - 0.5 - $realtime);
            $display("read %0d before %0d", r, slip);
            #1.0;
            $display("read %0d after %0d", r, slip);
        end
        $finish;
    end

endmodule
