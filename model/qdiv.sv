// ----------------------------------------------------------------------------
// qdiv.sv  quadrature divide-by-two of the oscillator
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module qdiv (
    input  logic running,
    input  real  phase,
    input  real  frequency,
    output real  out_phase,
    output real  out_frequency
);

    // I+ at out_phase, Q+ a quarter cycle later, I- and Q- half a cycle on
    always @* begin
        out_phase     = running ? phase / 2.0 : 0.0;
        out_frequency = running ? frequency / 2.0 : 0.0;
    end

endmodule
