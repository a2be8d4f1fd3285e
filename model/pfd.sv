// ----------------------------------------------------------------------------
// pfd.sv  phase-frequency detector with reset delay
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pfd
    import stiquad_fit_pkg::*;
(
    input  logic refclk,
    input  logic fb,
    input  logic hold,
    output logic up,
    output logic dn
);

    logic both;

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    assign both = up & dn;

    // ------------------------------------------------------------------------
    // Flops with D tied high
    // ------------------------------------------------------------------------

    always @(posedge refclk) if (!hold) up = 1'b1;
    always @(posedge fb)     if (!hold) dn = 1'b1;

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------

    // Edges that arrive while both outputs are high are lost, as in the TSPC
    // flops, because their outputs are already set.
    always @(posedge both) begin
        #(PFD_RESET * 1e9);
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge hold) begin
        up = 1'b0;
        dn = 1'b0;
    end

endmodule
