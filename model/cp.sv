// ----------------------------------------------------------------------------
// cp.sv  charge pump from its DC curves and pulsed charge
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module cp
    import stiquad_fit_pkg::*;
(
    input  logic       ready,
    input  logic       up,
    input  logic       dn,
    input  logic [5:0] trim,
    input  logic [1:0] offset,
    input  logic       cal_up,
    input  logic       frc,
    input  logic [1:0] frc_sel,
    input  real        vfrc_lo,
    input  real        vfrc_mid,
    input  real        vfrc_hi,
    input  real        vout,
    output real        icp,
    output logic       forced,
    output real        vforce,
    output logic       tick
);

    // ------------------------------------------------------------------------
    // Mirror currents at a trim code and output voltage
    // ------------------------------------------------------------------------

    real up_table [CP_TRIMS * CP_POINTS];
    real dn_table [CP_TRIMS * CP_POINTS];
    int  trim_table [CP_TRIMS];
    real offset_table [4];

    initial begin
        for (int code = 0; code < 4; code++) offset_table[code] = cp_offset_share(code);
        for (int row = 0; row < CP_TRIMS; row++) begin
            trim_table[row] = cp_trim_code(row);
            for (int point = 0; point < CP_POINTS; point++) begin
                up_table[row * CP_POINTS + point] = cp_up(row, point);
                dn_table[row * CP_POINTS + point] = cp_dn(row, point);
            end
        end
    end

    // Linear in voltage along the measured curve and linear in code between
    // the measured trims; beyond the outer trims the nearest pair extends.
    // Outside the measured voltages the curve holds its end value, except
    // that each mirror falls linearly to zero at its own rail, so the filter
    // voltage stays between vss and vdd.
    function automatic real mirror(bit source, int code, real v);
        int   row;
        int   point;
        real  share;
        real  low;
        real  high;
        real  held;
        real  last;
        real  at_row [2];

        last = CP_V_FIRST + CP_V_STEP * real'(CP_POINTS - 1);
        held = v < CP_V_FIRST ? CP_V_FIRST : (v > last ? last : v);
        row = 0;
        while (row < CP_TRIMS - 2 && code > trim_table[row + 1]) row++;
        point = grid_index(held, CP_V_FIRST, CP_V_STEP, CP_POINTS);
        share = grid_share(held, CP_V_FIRST, CP_V_STEP, point);
        for (int k = 0; k < 2; k++) begin
            low  = source ? up_table[(row + k) * CP_POINTS + point] : dn_table[(row + k) * CP_POINTS + point];
            high = source ? up_table[(row + k) * CP_POINTS + point + 1] : dn_table[(row + k) * CP_POINTS + point + 1];
            at_row[k] = low + share * (high - low);
        end
        share = real'(code - trim_table[row]) / real'(trim_table[row + 1] - trim_table[row]);
        held = at_row[0] + share * (at_row[1] - at_row[0]);
        if (source && v > last)
            held = v >= VDD ? 0.0 : held * (VDD - v) / (VDD - last);
        if (!source && v < CP_V_FIRST)
            held = v <= 0.0 ? 0.0 : held * v / CP_V_FIRST;
        return held;
    endfunction

    // ------------------------------------------------------------------------
    // Gating as drawn
    // ------------------------------------------------------------------------

    // frc parks both mirrors and turns the offset and calibration sources
    // off, otherwise up and dn pass straight to the switches.
    logic source_on;
    logic sink_on;
    logic cal_on;

    assign forced    = ready & frc;
    assign source_on = ready & ~frc & up;
    assign sink_on   = ready & ~frc & dn;
    assign cal_on    = ready & ~frc & cal_up;

    always @* begin
        case (frc_sel)
            2'd0:    vforce = vfrc_lo;
            2'd1:    vforce = vfrc_mid;
            default: vforce = vfrc_hi;
        endcase
    end

    // ------------------------------------------------------------------------
    // Switching charge
    // ------------------------------------------------------------------------

    // The pulse run's charge per cycle less that of the DC curves, as a time
    // of the mean mirror current against the lead of dn behind up, held at
    // its end values beyond the measured leads. It is added over one tick
    // after each reset, where the switch edges put it.
    real switch_table [CP_SWITCH_POINTS];
    real up_rise;
    real dn_rise;
    real last_reset;
    real switch_current;

    initial begin
        for (int point = 0; point < CP_SWITCH_POINTS; point++) switch_table[point] = cp_switch(point);
        up_rise        = -1.0;
        dn_rise        = -1.0;
        last_reset     = 0.0;
        switch_current = 0.0;
    end

    function automatic real switch_time(real lead);
        int  point;
        real held;
        real last;
        real share;

        last = CP_SWITCH_FIRST + CP_SWITCH_STEP * real'(CP_SWITCH_POINTS - 1);
        held = lead < CP_SWITCH_FIRST ? CP_SWITCH_FIRST : (lead > last ? last : lead);
        point = grid_index(held, CP_SWITCH_FIRST, CP_SWITCH_STEP, CP_SWITCH_POINTS);
        share = grid_share(held, CP_SWITCH_FIRST, CP_SWITCH_STEP, point);
        return switch_table[point] + share * (switch_table[point + 1] - switch_table[point]);
    endfunction

    always @(posedge up) up_rise = $realtime;
    always @(posedge dn) dn_rise = $realtime;

    // A reset counts only when both outputs rose after the last one, so the
    // hold and the force add nothing.
    always @(negedge up) begin
        real lead;
        real mean;
        if (ready && !frc && up_rise > last_reset && dn_rise > last_reset) begin
            last_reset = $realtime;
            lead = (dn_rise - up_rise) * 1e-9;
            mean = 0.5 * (mirror(1'b1, int'(trim), vout) + mirror(1'b0, int'(trim), vout));
            switch_current = switch_time(lead) * mean / CP_TICK_PULSE;
            #(CP_TICK_PULSE * 1e9);
            switch_current = 0.0;
        end else
            last_reset = $realtime;
    end

    // ------------------------------------------------------------------------
    // Output current into the filter
    // ------------------------------------------------------------------------

    always @* begin
        real source_current;
        real sink_current;
        real total;
        source_current = ready ? mirror(1'b1, int'(trim), vout) : 0.0;
        sink_current   = ready ? mirror(1'b0, int'(trim), vout) : 0.0;
        total = 0.0;
        if (source_on) total = total + source_current;
        if (sink_on)   total = total - sink_current;
        if (cal_on)    total = total + CP_CAL_SHARE * source_current;
        if (ready && !frc) total = total - offset_table[offset] * sink_current + switch_current;
        icp = total;
    end

    // ------------------------------------------------------------------------
    // Re-evaluation ticks
    // ------------------------------------------------------------------------

    // While a mirror or the calibration source drives the filter, the output
    // moves within the pulse, so the filter is advanced and the curve read
    // again every tick.
    initial tick = 1'b0;

    always begin
        wait (source_on || sink_on || cal_on);
        #(((source_on || sink_on) ? CP_TICK_PULSE : CP_TICK_RAMP) * 1e9);
        tick = ~tick;
    end

endmodule
