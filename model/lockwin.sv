// ----------------------------------------------------------------------------
// lockwin.sv  slip flag for pulses held past the window
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module lockwin
    import stiquad_fit_pkg::*;
(
    input  logic refclk,
    input  logic up,
    input  logic dn,
    output logic slip
);

    real  up_rise;
    real  dn_rise;
    logic seen;

    initial begin
        slip    = 1'b0;
        seen    = 1'b0;
        up_rise = 0.0;
        dn_rise = 0.0;
    end

    // ------------------------------------------------------------------------
    // Pulse timers
    // ------------------------------------------------------------------------

    always @(posedge up) up_rise = $realtime;
    always @(posedge dn) dn_rise = $realtime;

    always @(posedge up) begin
        #(LOCKWIN_WINDOW * 1e9);
        if (up && $realtime - up_rise >= LOCKWIN_WINDOW * 1e9 - 1e-6) seen = 1'b1;
    end

    always @(posedge dn) begin
        #(LOCKWIN_WINDOW * 1e9);
        if (dn && $realtime - dn_rise >= LOCKWIN_WINDOW * 1e9 - 1e-6) seen = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Slip flop on the falling reference edge
    // ------------------------------------------------------------------------

    always @(negedge refclk) begin
        slip = seen;
        seen = 1'b0;
    end

endmodule
