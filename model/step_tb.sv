// ----------------------------------------------------------------------------
// step_tb.sv  model from the settling run's preset and phase step
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module step_tb;

    localparam real REF_PERIOD = 8.0;

    // ------------------------------------------------------------------------
    // Run settings, times in ns
    // ------------------------------------------------------------------------

    int    band_code   = 16;
    int    trim_code   = 32;
    int    ctrim_code  = 3;
    int    offset_code = 3;
    int    x_word      = 3276;
    int    nint_word   = 26;
    real   ref_start   = -1.0;
    real   hold_until  = 0.0;
    real   reset_until = 1.0;
    real   stop_time   = 100.0;
    int    first_p     = -1;
    int    record_file = 0;
    string record_name;

    // ------------------------------------------------------------------------
    // Model and modulator
    // ------------------------------------------------------------------------

    logic              refclk = 1'b0;
    logic              rst    = 1'b0;
    logic              hold   = 1'b1;
    logic [3:0]        p;
    logic [3:0]        p_used;
    logic              first_done = 1'b0;
    logic              fb;
    real               vctrl;
    logic signed [3:0] m;

    /* verilator lint_off UNUSEDSIGNAL */
    logic              slip;
    logic              ramp_hi;
    logic              x_invalid;
    logic              p_clipped;
    /* verilator lint_on UNUSEDSIGNAL */

    // The settling run starts with its bias at the operating point and the
    // force switch open, so en is high from the start and frc stays low.
    stiquad_model dut (
        .refclk   (refclk),
        .en       (1'b1),
        .band     (5'(band_code)),
        .trim     (6'(trim_code)),
        .offset   (2'(offset_code)),
        .cal_up   (1'b0),
        .frc      (1'b0),
        .frc_sel  (2'd1),
        .ctrim    (3'(ctrim_code)),
        .pfd_hold (hold),
        .p        (p_used),
        .fb       (fb),
        .slip     (slip),
        .ramp_hi  (ramp_hi),
        .vctrl    (vctrl)
    );

    hk_mash modulator (
        .refclk    (refclk),
        .rst       (rst),
        .x         (13'(x_word)),
        .m         (m),
        .x_invalid (x_invalid)
    );

    pword control_word (
        .fbclk     (fb),
        .rst       (rst),
        .nint      (5'(nint_word)),
        .m         (m),
        .p         (p),
        .p_clipped (p_clipped)
    );

    // The first division can be given its own length, so that the divider's
    // edges can be placed on the settling run's, whose divider also starts
    // with a short division.
    always @(posedge fb) first_done = 1'b1;

    assign p_used = (first_p >= 0 && !first_done) ? 4'(first_p) : p;

    // ------------------------------------------------------------------------
    // Reset, hold and reference
    // ------------------------------------------------------------------------

    // A negative ref_start leaves the reference off, for runs that only
    // time the divider edges.
    initial begin
        void'($value$plusargs("band=%d",        band_code));
        void'($value$plusargs("trim=%d",        trim_code));
        void'($value$plusargs("ctrim=%d",       ctrim_code));
        void'($value$plusargs("offset=%d",      offset_code));
        void'($value$plusargs("x=%d",           x_word));
        void'($value$plusargs("nint=%d",        nint_word));
        void'($value$plusargs("ref_start=%f",   ref_start));
        void'($value$plusargs("hold_until=%f",  hold_until));
        void'($value$plusargs("reset_until=%f", reset_until));
        void'($value$plusargs("stop=%f",        stop_time));
        void'($value$plusargs("first_p=%d",     first_p));
        if (!$value$plusargs("record=%s", record_name)) $fatal(1, "step_tb: no +record file");
        record_file = $fopen(record_name, "w");
        if (record_file == 0) $fatal(1, "step_tb: cannot write %s", record_name);

        // The flops clear on a rising reset, so it rises 1 ps in, once they wait for it
        fork
            begin
                #0.001;
                rst = 1'b1;
                #(reset_until - 0.001);
                rst = 1'b0;
            end
            begin
                #(hold_until);
                hold = 1'b0;
            end
            if (ref_start >= 0.0) begin
                #(ref_start);
                forever begin
                    refclk = 1'b1;
                    #(REF_PERIOD / 2);
                    refclk = 1'b0;
                    #(REF_PERIOD / 2);
                end
            end
        join_none

        #(stop_time);
        $fclose(record_file);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    // The filter takes a sample on every reference edge, so vctrl and its
    // running area are exact once its stamp reaches the edge.
    always @(posedge refclk) begin
        real now;
        now = $realtime;
        now = now * 1e-9;
        wait (dut.stamp == now);
        $fdisplay(record_file, "ref %.6f %.15e %.9f", $realtime, dut.vctrl_area, dut.vctrl);
    end

    always @(posedge fb) $fdisplay(record_file, "fb %.6f", $realtime);

endmodule
