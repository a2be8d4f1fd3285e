// ----------------------------------------------------------------------------
// stiquad_logic_tb.sv  logic closed around the loop model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module stiquad_logic_tb;

    import stiquad_fit_pkg::*;

    localparam real REF_PERIOD = 8.0;
    localparam real APB_PERIOD = 20.0;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------

    int  cycles       = 300000;
    int  channel      = (26 << 13) | 3276;
    int  second_word  = -1;
    int  second_after = -1;
    int  auto_relock  = 0;
    int  stuck_force  = 0;
    int  drop_every   = 0;
    real drop_above   = 3.40e9;
    real en_delay     = 0.0;
    real clamp_short  = 0.0;
    real drift_rate   = 0.0;
    real jump         = 0.0;
    int  jump_after   = -1;
    int  stop_after   = -1;
    int  cool_after   = -1;
    int  cool_cycles  = 0;
    int  cold_cycles  = 0;

    initial begin
        void'($value$plusargs("cycles=%d",       cycles));
        void'($value$plusargs("channel=%d",      channel));
        void'($value$plusargs("second_word=%d",  second_word));
        void'($value$plusargs("second_after=%d", second_after));
        void'($value$plusargs("auto_relock=%d",  auto_relock));
        void'($value$plusargs("stuck_force=%d",  stuck_force));
        void'($value$plusargs("drop_every=%d",   drop_every));
        void'($value$plusargs("drop_above=%f",   drop_above));
        void'($value$plusargs("en_delay=%f",     en_delay));
        void'($value$plusargs("clamp_short=%f",  clamp_short));
        void'($value$plusargs("drift_rate=%f",   drift_rate));
        void'($value$plusargs("jump=%f",         jump));
        void'($value$plusargs("jump_after=%d",   jump_after));
        void'($value$plusargs("stop_after=%d",   stop_after));
        void'($value$plusargs("cool_after=%d",   cool_after));
        void'($value$plusargs("cool_cycles=%d",  cool_cycles));
        void'($value$plusargs("cold_cycles=%d",  cold_cycles));
    end

    // ------------------------------------------------------------------------
    // Logic and model
    // ------------------------------------------------------------------------

    logic        pclk    = 1'b0;
    logic        refclk  = 1'b0;
    logic        presetn = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        irq;
    logic        en;
    logic [4:0]  band;
    logic [5:0]  trim;
    logic [1:0]  offset;
    logic        cal_up;
    logic        frc;
    logic [1:0]  frc_sel;
    logic [2:0]  ctrim;
    logic        pfd_hold;
    logic [3:0]  p;
    logic        fb;
    logic        fb_model;
    logic        slip;
    logic        ramp_hi;
    logic        vctrl_low;
    logic        vctrl_high;
    real         vctrl;
    logic        en_model = 1'b0;
    logic        frc_model;

    stiquad_logic logic_top (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .pready, .pslverr, .irq, .refclk, .en, .band, .trim, .offset, .cal_up,
        .frc, .frc_sel, .ctrim, .pfd_hold, .p, .fb, .slip, .ramp_hi,
        .vctrl_low, .vctrl_high
    );

    stiquad_model model (
        .refclk, .en (en_model), .band, .trim, .offset, .cal_up, .frc (frc_model),
        .frc_sel, .ctrim, .pfd_hold, .p, .fb (fb_model), .slip, .ramp_hi, .vctrl_low,
        .vctrl_high, .vctrl
    );

    always #(APB_PERIOD / 2) pclk = !pclk;

    always #(REF_PERIOD / 2) refclk = !refclk;

    int cycle = 0;
    always @(posedge refclk) cycle <= cycle + 1;

    // ------------------------------------------------------------------------
    // Faults on the bench side of the model's ports
    // ------------------------------------------------------------------------

    // a delayed enable moves the oscillator's phase against the reference
    always @(en) en_model <= #(en_delay) en;

    // Once the loop has first closed the force can stick, and the oscillator
    // can be clamped against the channel, drift or jump.
    logic closed_once = 1'b0;
    int   closed_at   = -1;
    always @(negedge pfd_hold) begin
        if (!closed_once) closed_at = cycle;
        closed_once = 1'b1;
    end

    assign frc_model = frc || (stuck_force != 0 && closed_once);

    // The faults are written into the oscillator's tuning table, so they
    // take effect at the model's next event.
    real  channel_hz;
    logic clamp_done = 1'b0;
    int   railed     = 0;

    task automatic move_curve(input real step, input real ceiling);
        for (int k = 0; k < VCO_BANDS * VCO_POINTS; k++) begin
            if (ceiling != 0.0 && model.oscillator.curve[k] > ceiling)
                model.oscillator.curve[k] = ceiling;
            model.oscillator.curve[k] = model.oscillator.curve[k] + step;
        end
    endtask

    initial begin
        real vdd;
        channel_hz = 125e6 * ((channel >> 13) + (channel & 8191) / 8191.0);
        vdd = VDD;
        void'($value$plusargs("bench_vdd=%f", vdd));
        VDD      = vdd;
        VFRC_LO  = 0.375 * vdd;
        VFRC_MID = 0.5 * vdd;
        VFRC_HI  = 0.625 * vdd;
    end

    always @(posedge refclk) begin
        if (closed_once && clamp_short != 0.0 && !clamp_done) begin
            move_curve(0.0, channel_hz - clamp_short);
            clamp_done = 1'b1;

            // the oscillator only rails if the top of its band is clamped,
            // because the model extrapolates the curve beyond 0.9 V
            railed = int'(model.oscillator.curve[band * VCO_POINTS + VCO_POINTS - 1]
                          == channel_hz - clamp_short);
        end
        if (closed_once && drift_rate != 0.0 && cycle % 64 == 0)
            move_curve(-drift_rate * 64 * REF_PERIOD * 1e-9, 0.0);
        if (jump_after >= 0 && closed_at >= 0 && cycle == closed_at + jump_after)
            move_curve(jump, 0.0);
    end

    // Temperature ramp from the fit to the cold end and back, one step in
    // 64 cycles. The ramp stands still while the PFD is held, so the three
    // tap counts of a band step see one temperature. It crosses the whole
    // range in about a millisecond, and would otherwise move the curve by
    // some 6 MHz during the counts.
    int ramp_cycles = 0;

    always @(posedge refclk) begin
        int elapsed;
        real share;
        if (cool_after >= 0 && closed_at >= 0 && cool_cycles > 0 && cycle % 64 == 0) begin
            if (!pfd_hold)
                ramp_cycles = ramp_cycles + 64;
            elapsed = ramp_cycles - cool_after;
            if (elapsed <= 0)
                share = 0.0;
            else if (elapsed < cool_cycles)
                share = real'(elapsed) / cool_cycles;
            else if (elapsed < cool_cycles + cold_cycles)
                share = 1.0;
            else if (elapsed < 2 * cool_cycles + cold_cycles)
                share = 1.0 - real'(elapsed - cool_cycles - cold_cycles) / cool_cycles;
            else
                share = 0.0;
            model.oscillator.cold_share = share;
        end
    end

    // a divider that drops one output edge in drop_every above drop_above
    int drop_count = 0;
    always @(posedge fb_model)
        if (drop_every > 0 && model.frequency > drop_above)
            drop_count = (drop_count + 1) % drop_every;
        else
            drop_count = 0;
    assign fb = fb_model && !(drop_every > 0 && drop_count == drop_every - 1);

    // ------------------------------------------------------------------------
    // Observation
    // ------------------------------------------------------------------------

    int   lock_events    = 0;
    int   loss_events    = 0;
    int   done_events    = 0;
    int   fail_events    = 0;
    int   last_lock      = -1;
    int   last_loss      = -1;
    int   first_done     = -1;
    int   first_end      = -1;
    int   last_done      = -1;
    logic locked_before  = 1'b0;
    real  vctrl_sum      = 0.0;
    int   vctrl_samples  = 0;
    int   fb_edges_tail  = 0;
    int   longest_lock   = 0;
    int   step_events    = 0;
    int   unlocked_run   = 0;
    int   longest_gap    = 0;
    real  vctrl_low_seen = 10.0;
    real  vctrl_high_seen = -10.0;

    localparam int TAIL = 8192;

    // band, trim, vctrl and the cold share in thousandths a while into each
    // lock that follows a band step
    localparam int STEP_SLOTS  = 4;
    localparam int STEP_SAMPLE = 2048;

    int   step_band     [STEP_SLOTS];
    int   step_trim     [STEP_SLOTS];
    int   step_vctrl_mv [STEP_SLOTS];
    int   step_cold     [STEP_SLOTS];
    int   step_sampled  = 0;
    int   step_pending  = 0;
    int   sample_at     = -1;

    initial
        for (int k = 0; k < STEP_SLOTS; k++) begin
            step_band[k]     = -1;
            step_trim[k]     = -1;
            step_vctrl_mv[k] = -1;
            step_cold[k]     = -1;
        end

    always @(posedge refclk) begin
        locked_before <= logic_top.locked;
        if (logic_top.locked && !locked_before) begin
            lock_events = lock_events + 1;
            last_lock   = cycle;
        end
        if (logic_top.loss) begin
            loss_events = loss_events + 1;
            last_loss   = cycle;
        end
        if (logic_top.cal_done_event) begin
            done_events = done_events + 1;
            if (first_done < 0) first_done = cycle;
            last_done = cycle;
        end
        if (logic_top.cal_fail_event)
            fail_events = fail_events + 1;
        if (logic_top.track_event) begin
            step_events  = step_events + 1;
            step_pending = 1;
            sample_at    = -1;
        end
        if (step_pending && logic_top.locked && !locked_before) begin
            step_pending = 0;
            sample_at    = cycle + STEP_SAMPLE;
        end
        if (cycle == sample_at && logic_top.locked && step_sampled < STEP_SLOTS) begin
            step_band[step_sampled]     = band;
            step_trim[step_sampled]     = trim;
            step_vctrl_mv[step_sampled] = $rtoi(1e3 * vctrl);
            step_cold[step_sampled]     = $rtoi(1e3 * model.oscillator.cold_share + 0.5);
            step_sampled = step_sampled + 1;
        end

        // lock gaps and the vctrl span in lock, once first locked
        if (lock_events > 0 && !logic_top.locked) begin
            unlocked_run = unlocked_run + 1;
            if (unlocked_run > longest_gap)
                longest_gap = unlocked_run;
        end else begin
            unlocked_run = 0;
        end
        if (logic_top.locked && locked_before) begin
            if (vctrl < vctrl_low_seen)  vctrl_low_seen  = vctrl;
            if (vctrl > vctrl_high_seen) vctrl_high_seen = vctrl;
        end
        if ((logic_top.cal_done_event || logic_top.cal_fail_event) && first_end < 0)
            first_end = cycle;
        if (logic_top.locked && cycle - last_lock > longest_lock)
            longest_lock = cycle - last_lock;
        if (cycle >= cycles - TAIL && cycle < cycles) begin
            vctrl_sum     = vctrl_sum + vctrl;
            vctrl_samples = vctrl_samples + 1;
        end
    end

    always @(posedge fb)
        if (cycle >= cycles - TAIL && cycle < cycles) fb_edges_tail = fb_edges_tail + 1;

    // ------------------------------------------------------------------------
    // APB
    // ------------------------------------------------------------------------

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel   <= 1'b1;
        pwrite <= 1'b1;
        paddr  <= address;
        pwdata <= data;
        @(posedge pclk);
        penable <= 1'b1;
        do @(posedge pclk); while (!pready);
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(posedge pclk);
        psel   <= 1'b1;
        pwrite <= 1'b0;
        paddr  <= address;
        @(posedge pclk);
        penable <= 1'b1;
        do @(posedge pclk); while (!pready);
        data = prdata;
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    logic [31:0] value;
    logic [31:0] status;

    initial begin
        repeat (4) @(posedge pclk);
        presetn = 1'b1;
        repeat (4) @(posedge pclk);

        apb_write(8'h1C, 32'h3F);
        apb_write(8'h04, 32'(channel));
        apb_write(8'h00, 32'(1 | (auto_relock << 1)));

        if (second_after >= 0) begin
            wait (first_done >= 0 && cycle >= first_done + second_after);
            apb_write(8'h04, 32'(second_word));
        end

        // with stop_after the run ends that long after the first calibration
        // ends, either way
        wait (cycle >= cycles || stop_after >= 0 && first_end >= 0 && cycle >= first_end + stop_after);

        apb_read(8'h14, status);
        $display("state = %0d",         status[3:0]);
        $display("locked = %0d",        status[4]);
        $display("cal_fail = %0d",      status[6]);
        $display("fail_cause = %0d",    status[10:7]);
        $display("band = %0d",          status[15:11]);
        $display("trim = %0d",          status[21:16]);
        $display("ctrim = %0d",         status[24:22]);
        $display("channel_error = %0d", status[28]);
        apb_read(8'h04, value);
        $display("channel = %0d",       value);
        apb_read(8'h18, value);
        $display("irq_status = %0d",    value);
        apb_read(8'h24, value);
        $display("chord_low = %0d",     value[15:0]);
        $display("chord_high = %0d",    value[31:16]);
        apb_read(8'h28, value);
        $display("ramp_count = %0d",    value);
        $display("irq = %0d",           irq);
        $display("frc = %0d",           frc);
        $display("pfd_hold = %0d",      pfd_hold);
        $display("lock_events = %0d",   lock_events);
        $display("loss_events = %0d",   loss_events);
        $display("done_events = %0d",   done_events);
        $display("fail_events = %0d",   fail_events);
        $display("last_lock = %0d",     last_lock);
        $display("last_loss = %0d",     last_loss);
        $display("first_done = %0d",    first_done);
        $display("last_done = %0d",     last_done);
        $display("closed_at = %0d",     closed_at);
        $display("cycles = %0d",        cycle);
        $display("vctrl_mv = %0d",      $rtoi(1e3 * vctrl_sum / (vctrl_samples > 0 ? vctrl_samples : 1)));
        $display("fb_edges_tail = %0d", fb_edges_tail);
        $display("tail_cycles = %0d",   TAIL);
        $display("longest_lock = %0d",  longest_lock);
        $display("railed = %0d",        railed);
        $display("step_events = %0d",   step_events);
        $display("longest_gap = %0d",   longest_gap);
        $display("vctrl_min_mv = %0d",  $rtoi(1e3 * vctrl_low_seen));
        $display("vctrl_max_mv = %0d",  $rtoi(1e3 * vctrl_high_seen));
        for (int k = 0; k < STEP_SLOTS; k++) begin
            $display("step%0d_band = %0d",     k, step_band[k]);
            $display("step%0d_trim = %0d",     k, step_trim[k]);
            $display("step%0d_vctrl_mv = %0d", k, step_vctrl_mv[k]);
            $display("step%0d_cold = %0d",     k, step_cold[k]);
        end
        $finish;
    end

endmodule
