// ----------------------------------------------------------------------------
// mmd.sv  multi-modulus divider, 16 + p oscillator cycles
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module mmd
    import stiquad_fit_pkg::*;
(
    input  logic       running,
    input  logic [3:0] p,
    input  real        phase,
    input  real        frequency,
    input  real        phase_stamp,
    output logic       fb,
    output logic       sample
);

    // Edge times closer than this are taken as reached; the time step is 1 fs
    localparam real REACHED = 2e-15;

    real target;
    real remain;
    real period;
    real now;

    task automatic refresh();
        sample = ~sample;
        now = $realtime;
        now = now * 1e-9;
        wait (phase_stamp == now);
    endtask

    // ------------------------------------------------------------------------
    // Division loop
    // ------------------------------------------------------------------------

    // The oscillator edge that ends a division is found by steps of 0.98 of
    // the predicted time, because the frequency moves with each pump pulse
    // and an edge found late can't be moved back.
    initial begin
        fb     = 1'b0;
        sample = 1'b0;
        forever begin
            wait (running);
            refresh();
            target = $floor(phase) + 16.0 + real'(p);
            while (running) begin
                refresh();
                remain = (target - phase) / frequency;
                if (remain > REACHED) begin
                    #((remain > 10 * REACHED ? 0.98 * remain : remain) * 1e9);
                end else begin
                    period = 1.0 / frequency;
                    #(MMD_DELAY * 1e9);
                    fb = 1'b1;

                    // p is read once a division, one input cycle after out rises
                    #(period * 1e9);
                    target = target + 16.0 + real'(p);
                    #(period * 1e9);
                    fb = 1'b0;
                end
            end
            fb = 1'b0;
        end
    end

endmodule
