// ----------------------------------------------------------------------------
// lockwin.sv  slip flag, up and dn sampled against ref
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

    real  window;
    real  ref_rise;
    real  half;
    real  dn_wait;
    real  up_wait;
    logic up_late;
    logic dn_early;

    initial begin
        slip     = 1'b0;
        up_late  = 1'b0;
        dn_early = 1'b0;
        ref_rise = 0.0;
        window   = LOCKWIN_WINDOW * 1e9;
    end

    // ------------------------------------------------------------------------
    // Late fb
    // ------------------------------------------------------------------------

    // An up pulse rises with ref and is error plus reset wide, so it is still
    // high a window and a reset after ref rose exactly when the error passes
    // the window. The circuit samples it at the falling edge through a longer
    // data path, which comes to the same thing.
    always @(posedge refclk) begin
        ref_rise = $realtime;
        up_late  = 1'b0;
        #(window + PFD_RESET * 1e9);
        up_late  = up;
    end

    // ------------------------------------------------------------------------
    // Early fb and slip
    // ------------------------------------------------------------------------

    // dn is sampled a window before the next rising edge, which the circuit
    // times from the falling edge. slip moves once both samples are taken
    // and holds for a cycle.
    always @(negedge refclk) begin
        half    = $realtime - ref_rise;
        dn_wait = half - window;
        up_wait = window + PFD_RESET * 1e9 - half;
        if (dn_wait > 0.0) #(dn_wait);
        dn_early = dn;
        if (up_wait > dn_wait && up_wait > 0.0) #(up_wait - (dn_wait > 0.0 ? dn_wait : 0.0));
        slip = up_late | dn_early;
    end

endmodule
