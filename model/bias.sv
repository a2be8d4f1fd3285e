// ----------------------------------------------------------------------------
// bias.sv  references and force taps
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module bias
    import stiquad_fit_pkg::*;
(
    input  logic en,
    output logic ready,
    output real  vfrc_lo,
    output real  vfrc_mid,
    output real  vfrc_hi
);

    // The delayed copy filters an enable pulse shorter than the start-up,
    // as the beta multiplier does.
    logic started;

    assign #(BIAS_START * 1e9) started = en;
    assign ready = en & started;

    always @* begin
        vfrc_lo  = ready ? VFRC_LO  : 0.0;
        vfrc_mid = ready ? VFRC_MID : 0.0;
        vfrc_hi  = ready ? VFRC_HI  : 0.0;
    end

endmodule
