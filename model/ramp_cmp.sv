// ----------------------------------------------------------------------------
// ramp_cmp.sv  filter voltage against vfrc_hi
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module ramp_cmp (
    input  logic ready,
    input  real  vctrl,
    input  real  vfrc_hi,
    output logic ramp_hi
);

    assign ramp_hi = ready && (vctrl > vfrc_hi);

endmodule
