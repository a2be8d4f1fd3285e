// ----------------------------------------------------------------------------
// loop_tb.sv  closed loop of the model around the modulator
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module loop_tb;

    localparam real REF_PERIOD = 8.0;
    localparam real F_REF      = 125e6;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------

    int  cycles      = 2000;
    int  force_until = 20;
    int  window      = 64;
    int  band_code   = 16;
    int  trim_code   = 32;
    int  ctrim_code  = 3;
    int  offset_code = 1;
    int  x_word      = 3276;
    int  nint_word   = 26;
    int  trace_every = 0;
    real phase_error = 0.2;
    int  record_from = -1;
    int  record_file = 0;
    string record_name;

    initial begin
        void'($value$plusargs("cycles=%d",      cycles));
        void'($value$plusargs("force_until=%d", force_until));
        void'($value$plusargs("window=%d",      window));
        void'($value$plusargs("band=%d",        band_code));
        void'($value$plusargs("trim=%d",        trim_code));
        void'($value$plusargs("ctrim=%d",       ctrim_code));
        void'($value$plusargs("offset=%d",      offset_code));
        void'($value$plusargs("x=%d",           x_word));
        void'($value$plusargs("nint=%d",        nint_word));
        void'($value$plusargs("trace_every=%d", trace_every));
        void'($value$plusargs("phase_error=%f", phase_error));
        if ($value$plusargs("record=%s", record_name)) begin
            void'($value$plusargs("record_from=%d", record_from));
            record_file = $fopen(record_name, "w");
        end
    end

    // ------------------------------------------------------------------------
    // Model and modulator
    // ------------------------------------------------------------------------

    logic              refclk = 1'b0;
    logic              rst    = 1'b1;
    logic              en     = 1'b0;
    logic              frc    = 1'b1;
    logic              hold   = 1'b1;
    logic [3:0]        p;
    logic              fb;
    logic              slip;
    logic              ramp_hi;
    real               vctrl;
    logic signed [3:0] m;

    /* verilator lint_off UNUSEDSIGNAL */
    logic              x_invalid;
    logic              p_clipped;
    /* verilator lint_on UNUSEDSIGNAL */

    stiquad_model dut (
        .refclk   (refclk),
        .en       (en),
        .band     (5'(band_code)),
        .trim     (6'(trim_code)),
        .offset   (2'(offset_code)),
        .cal_up   (1'b0),
        .frc      (frc),
        .frc_sel  (2'd1),
        .ctrim    (3'(ctrim_code)),
        .pfd_hold (hold),
        .p        (p),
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

    // ------------------------------------------------------------------------
    // Reference, started phase_error ns after the first divider edge
    // ------------------------------------------------------------------------

    int  cycle = 0;
    real start_phase;
    real start_time;
    real record_phase;
    real end_time;

    // $realtime goes through a real variable because Verilator scales it wrongly
    // inside a product
    function automatic real phase_now();
        real now;
        now = $realtime;
        return dut.oscillator.phase + dut.oscillator.frequency * (now * 1e-9 - dut.oscillator.phase_stamp);
    endfunction

    // The model samples its state on every reference edge, so the phase there
    // is exact once the oscillator has taken the sample.
    task automatic phase_at_reference(output real phase);
        real now;
        now = $realtime;
        now = now * 1e-9;
        wait (dut.oscillator.phase_stamp == now);
        phase = dut.oscillator.phase;
    endtask

    initial begin
        #1 en = 1'b1;
        @(posedge fb);
        #(phase_error);
        forever begin
            refclk = 1'b1;
            #(REF_PERIOD / 2);
            refclk = 1'b0;
            #(REF_PERIOD / 2);
        end
    end

    always @(posedge refclk) begin
        real phase;
        cycle++;
        phase_at_reference(phase);
        if (cycle == 3) rst = 1'b0;
        if (cycle == force_until) begin
            frc  = 1'b0;
            hold = 1'b0;
        end
        if (cycle == cycles - window) begin
            start_phase = phase;
            start_time  = $realtime;
        end

        // oscillator phase at each reference edge, less the channel's, in cycles
        if (record_file != 0 && cycle == record_from) record_phase = phase;
        if (record_file != 0 && record_from > 0 && cycle >= record_from)
            $fdisplay(record_file, "%.9f", phase - record_phase
                      - (nint_word + x_word / 8191.0) * (cycle - record_from));
        if (trace_every > 0 && cycle % trace_every == 0)
            $display("trace %0d %.6f %d", cycle, vctrl, slip);
        if (cycle == cycles) begin
            end_time = $realtime;
            $display("freq_error_ppm = %.4f", 1e6 * ((phase - start_phase)
                     / ((end_time - start_time) * 1e-9) / (F_REF * (nint_word + x_word / 8191.0)) - 1.0));
            $display("vctrl_v = %.5f", vctrl);
            $display("slip = %0d", slip);
            if (record_file != 0) $fclose(record_file);
            $finish;
        end
    end

    // ------------------------------------------------------------------------
    // Division count
    // ------------------------------------------------------------------------

    // Oscillator cycles between divider edges, against 16 + p as read one
    // input cycle after the edge
    real last_edge_phase = -1.0;
    int  expected        = -1;
    int  divisions       = 0;
    int  count_errors    = 0;

    always @(posedge fb) begin
        real edge_phase;
        real slack;
        edge_phase = phase_now() - dut.oscillator.frequency * stiquad_fit_pkg::MMD_DELAY;
        if (expected > 0) begin
            divisions++;
            slack = edge_phase - last_edge_phase - real'(expected);
            if (slack > 1e-3 || slack < -1e-3) count_errors++;
        end
        last_edge_phase = edge_phase;
        #(1e9 / dut.oscillator.frequency);
        expected = 16 + int'(p);
    end

    final begin
        $display("divisions = %0d", divisions);
        $display("count_errors = %0d", count_errors);
    end

endmodule
