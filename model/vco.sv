// ----------------------------------------------------------------------------
// vco.sv  band and vctrl to frequency, phase accumulated
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module vco
    import stiquad_fit_pkg::*;
(
    input  logic       en,
    input  logic       ready,
    input  logic [4:0] band,
    input  real        vctrl,
    input  real        vctrl_area,
    input  real        stamp,
    output logic       running,
    output logic       sync,
    output real        phase,
    output real        frequency,
    output real        phase_stamp
);

    // ------------------------------------------------------------------------
    // Temperature
    // ------------------------------------------------------------------------

    // cold_share moves every curve from the slow fit (0, 125 C) to the
    // slow-and-cold crossing (1, -40 C) by the shift of each grid point that
    // the model bench's fits at the two give (fit/cold_shift.svh). The shift
    // is largest near vfrc_mid, so the gain changes with it.
`include "fit/cold_shift.svh"

    real cold_share = 0.0;

    function automatic real cold_shift(real v);
        int  point;
        real share;
        point = grid_index(v, VCO_V_FIRST, VCO_V_STEP, VCO_POINTS);
        share = grid_share(v, VCO_V_FIRST, VCO_V_STEP, point);
        return cold_table(point) + share * (cold_table(point + 1) - cold_table(point));
    endfunction

    // ------------------------------------------------------------------------
    // Tuning curve of one band, and its local gain
    // ------------------------------------------------------------------------

    real curve [VCO_BANDS * VCO_POINTS];

    initial begin
        for (int code = 0; code < VCO_BANDS; code++)
            for (int point = 0; point < VCO_POINTS; point++)
                curve[code * VCO_POINTS + point] = vco_table(code, point);
    end

    function automatic real tuning(int code, real v);
        int  point;
        real share;
        real f;
        point = grid_index(v, VCO_V_FIRST, VCO_V_STEP, VCO_POINTS);
        share = grid_share(v, VCO_V_FIRST, VCO_V_STEP, point);
        f = curve[code * VCO_POINTS + point] + share * (curve[code * VCO_POINTS + point + 1] - curve[code * VCO_POINTS + point]);
        return f + cold_share * cold_shift(v);
    endfunction

    function automatic real gain(int code, real v);
        int point;
        point = grid_index(v, VCO_V_FIRST, VCO_V_STEP, VCO_POINTS);
        return (curve[code * VCO_POINTS + point + 1] - curve[code * VCO_POINTS + point]
                + cold_share * (cold_table(point + 1) - cold_table(point))) / VCO_V_STEP;
    endfunction

    // ------------------------------------------------------------------------
    // Start-up
    // ------------------------------------------------------------------------

    logic started;

    assign #(VCO_START * 1e9) started = en & ready;
    assign running = en & ready & started;

    // ------------------------------------------------------------------------
    // Phase in oscillator cycles
    // ------------------------------------------------------------------------

    // Over an interval the phase grows by f(v0) dt + K(v0) (area - v0 dt),
    // with the area of vctrl taken exactly from the filter. A change of band
    // or of the enable first asks the filter for the state at this instant,
    // so that the past interval runs with the old settings.
    real        last_v;
    real        last_area;
    logic [4:0] band_used;
    logic       running_used;

    initial begin
        sync         = 1'b0;
        phase        = 0.0;
        frequency    = 0.0;
        phase_stamp  = 0.0;
        last_v       = 0.0;
        last_area    = 0.0;
        band_used    = 5'd0;
        running_used = 1'b0;
    end

    always begin
        real now;
        real dt;
        @(stamp, band, running);
        now = $realtime;
        now = now * 1e-9;
        if (stamp < now) begin
            sync = ~sync;
        end else begin
            dt = stamp - phase_stamp;
            if (running_used && dt > 0.0)
                phase = phase + tuning(int'(band_used), last_v) * dt
                      + gain(int'(band_used), last_v) * (vctrl_area - last_area - last_v * dt);
            last_v       = vctrl;
            last_area    = vctrl_area;
            band_used    = band;
            running_used = running;
            frequency    = running ? tuning(int'(band), vctrl) : 0.0;
            phase_stamp  = stamp;
        end
    end

endmodule
