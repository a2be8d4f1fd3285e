// ----------------------------------------------------------------------------
// settle_logic.sv  loop logic and behavioural divider in one model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Icarus serves one d_cosim instance a process, so the settling run joins the
// loop logic, the divider model and the watch inputs' synchronizer in one.
module settle_logic (
    input  logic [23:0] in,
    output logic [6:0]  out
);

    logic [3:0] p;
    logic [0:0] divided;
    logic [1:0] watch_seen;

    loop_logic control (
        .in  (in[21:1]),
        .out (p)
    );

    mmd_behav divider (
        .in  ({in[0], p}),
        .out (divided)
    );

    // vctrl_low and vctrl_high, sampled as stiquad_logic samples them
    sync_bits #(.WIDTH(2)) watch_sync (
        .clk   (in[20]),
        .rst_n (!in[21]),
        .d     (in[23:22]),
        .q     (watch_seen)
    );

    assign out = {watch_seen, p, divided[0]};

endmodule
