// ----------------------------------------------------------------------------
// lpf.sv  third-order filter, state propagated exactly between events
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module lpf
    import stiquad_fit_pkg::*;
(
    input  real        icp,
    input  logic       forced,
    input  real        vforce,
    input  logic [2:0] ctrim,
    input  logic       tick,
    input  logic       sample_mmd,
    input  logic       sample_vco,
    input  logic       sample_ref,
    output real        vin,
    output real        vctrl,
    output real        vctrl_area,
    output real        stamp
);

    // States are v(in), v(C1) and v(vctrl). Between events the pump current
    // and the tap are constant, so dx/dt = A x + u is solved in the modes of
    // A that the fit gives for each ctrim code, with and without the force
    // switch.
    real        x [3];
    real        lambda_table  [CTRIM_CODES * 6];
    real        vector_table  [CTRIM_CODES * 18];
    real        inverse_table [CTRIM_CODES * 18];
    real        b_table       [CTRIM_CODES * 6];
    real        tap_table     [CTRIM_CODES * 3];
    real        held_current;
    real        held_tap;
    logic       held_forced;
    logic [2:0] held_ctrim;

    // ------------------------------------------------------------------------
    // Modes of the fit, copied once
    // ------------------------------------------------------------------------

    initial begin
        real preset;
        for (int c = 0; c < CTRIM_CODES; c++)
            for (int m = 0; m < 2; m++)
                for (int i = 0; i < 3; i++) begin
                    lambda_table[(c * 2 + m) * 3 + i] = lpf_lambda(c, m, i);
                    b_table[(c * 2 + m) * 3 + i]      = lpf_b(c, m, i);
                    tap_table[c * 3 + i]              = lpf_bf(c, i);
                    for (int k = 0; k < 3; k++) begin
                        vector_table[((c * 2 + m) * 3 + i) * 3 + k]  = lpf_vector(c, m, i, k);
                        inverse_table[((c * 2 + m) * 3 + i) * 3 + k] = lpf_inverse(c, m, i, k);
                    end
                end

        // +lpf_preset=V starts every filter node at V, for benches that
        // start from a preset instead of the force
        preset = 0.0;
        void'($value$plusargs("lpf_preset=%f", preset));
        for (int i = 0; i < 3; i++) x[i] = preset;
        held_current = 0.0;
        held_tap     = 0.0;
        held_forced  = 1'b0;
        held_ctrim   = 3'd3;
        vin          = preset;
        vctrl        = preset;
        vctrl_area   = 0.0;
        stamp        = 0.0;
    end

    // ------------------------------------------------------------------------
    // Exact step of dt seconds
    // ------------------------------------------------------------------------

    task automatic advance(real dt);
        int  c;
        int  mode;
        real u    [3];
        real z    [3];
        real beta [3];
        real z_end  [3];
        real z_area [3];
        real lambda;
        real grow;
        real held;
        real area;

        c    = int'(held_ctrim);
        mode = (c * 2 + (held_forced ? 1 : 0)) * 3;
        for (int i = 0; i < 3; i++)
            u[i] = b_table[mode + i] * held_current + (held_forced ? tap_table[c * 3 + i] * held_tap : 0.0);
        for (int k = 0; k < 3; k++) begin
            z[k]    = 0.0;
            beta[k] = 0.0;
            for (int i = 0; i < 3; i++) begin
                z[k]    = z[k] + inverse_table[(mode + k) * 3 + i] * x[i];
                beta[k] = beta[k] + inverse_table[(mode + k) * 3 + i] * u[i];
            end
        end

        // grow = exp(lambda dt), held = (grow - 1) / lambda, area = (held - dt) / lambda
        for (int k = 0; k < 3; k++) begin
            lambda = lambda_table[mode + k];
            grow   = $exp(lambda * dt);
            if ((lambda * dt) * (lambda * dt) < 1e-12) begin
                held = dt * (1.0 + lambda * dt / 2.0);
                area = dt * dt * (0.5 + lambda * dt / 6.0);
            end else begin
                held = (grow - 1.0) / lambda;
                area = (held - dt) / lambda;
            end
            z_end[k]  = grow * z[k] + held * beta[k];
            z_area[k] = held * z[k] + area * beta[k];
        end

        for (int i = 0; i < 3; i++) begin
            x[i] = 0.0;
            for (int k = 0; k < 3; k++) x[i] = x[i] + vector_table[(mode + i) * 3 + k] * z_end[k];
        end
        for (int k = 0; k < 3; k++) vctrl_area = vctrl_area + vector_table[(mode + 2) * 3 + k] * z_area[k];
    endtask

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------

    // The past interval runs with the inputs held from the last event, then
    // the new inputs are taken; stamp is written last because the oscillator
    // wakes on it. Each reference edge also samples the state, so that vctrl
    // and the oscillator phase are current at least once a cycle.
    always begin
        real now;
        @(icp, forced, vforce, ctrim, tick, sample_mmd, sample_vco, sample_ref);
        now = $realtime;
        now = now * 1e-9;
        if (now > stamp) advance(now - stamp);
        held_current = icp;
        held_tap     = vforce;
        held_forced  = forced;
        held_ctrim   = ctrim;
        vin          = x[0];
        vctrl        = x[2];
        stamp        = now;
    end

endmodule
