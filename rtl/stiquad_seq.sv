// ----------------------------------------------------------------------------
// stiquad_seq.sv  start-up sequencer and calibration
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module stiquad_seq #(
    parameter int unsigned BAND_CYCLES   = 4096,
    parameter int unsigned KVCO_CYCLES   = 16384,
    parameter int unsigned BAND_SETTLE   = 64,
    parameter int unsigned EDGE_TIMEOUT  = 64,
    parameter int unsigned WATCH_CYCLES  = 256
) (
    input  logic        refclk,
    input  logic        rst_n,

    // control
    input  logic        enable,
    input  logic        auto_relock,
    input  logic        recalibrate,
    input  logic        channel_new,
    input  logic [4:0]  nint,
    input  logic [12:0] frac,
    input  logic [15:0] settle_cycles,
    input  logic [15:0] start_cycles,
    input  logic [15:0] ramp_nominal,

    // measurement inputs
    input  logic [17:0] fb_count,
    input  logic        ramp_hi,
    input  logic        loss,
    input  logic        locked,
    input  logic        vctrl_low,
    input  logic        vctrl_high,

    // analog controls
    output logic        en,
    output logic [4:0]  band,
    output logic [5:0]  trim,
    output logic [2:0]  ctrim,
    output logic        cal_up,
    output logic        frc,
    output logic [1:0]  frc_sel,
    output logic        pfd_hold,
    output logic        modulator_on,
    output logic        loop_closed,

    // status and events
    output logic [3:0]  state_code,
    output logic        busy,
    output logic        cal_fail,
    output logic [3:0]  fail_cause,
    output logic        rc_valid,
    output logic [13:0] band_count,
    output logic [15:0] chord_low,
    output logic [15:0] chord_high,
    output logic [15:0] ramp_count,
    output logic        cal_done_event,
    output logic        cal_fail_event,
    output logic        track_event,
    output logic        table_write,
    output logic [4:0]  table_band,
    output logic [5:0]  table_trim
);

    // ------------------------------------------------------------------------
    // Encodings
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        S_OFF         = 4'd0,
        S_START       = 4'd1,
        S_BAND_SETTLE = 4'd2,
        S_BAND_COUNT  = 4'd3,
        S_BAND_PICK   = 4'd4,
        S_TAP_SETTLE  = 4'd5,
        S_TAP_COUNT   = 4'd6,
        S_KVCO_CALC   = 4'd7,
        S_RC_SETTLE   = 4'd8,
        S_RC_RAMP     = 4'd9,
        S_RC_PICK     = 4'd10,
        S_PRESET      = 4'd11,
        S_CLOSED      = 4'd12,
        S_FAIL        = 4'd13
    } state_t;

    localparam logic [3:0] FAIL_NONE        = 4'd0;
    localparam logic [3:0] FAIL_BAND_ORDER  = 4'd1;
    localparam logic [3:0] FAIL_NO_EDGE     = 4'd2;
    localparam logic [3:0] FAIL_GAIN_SIGN   = 4'd3;
    localparam logic [3:0] FAIL_LOCK_RANGE  = 4'd4;
    localparam logic [3:0] FAIL_GAIN_RANGE  = 4'd5;
    localparam logic [3:0] FAIL_RAMP_TIME   = 4'd6;
    localparam logic [3:0] FAIL_RC_RANGE    = 4'd7;

    localparam logic [1:0] TAP_LO  = 2'd0;
    localparam logic [1:0] TAP_MID = 2'd1;
    localparam logic [1:0] TAP_HI  = 2'd2;

    localparam logic [5:0] TRIM_NOMINAL  = 6'd32;
    localparam logic [2:0] CTRIM_NOMINAL = 3'd3;

    // A gain of g edges a tap step (vdd/8) in 16384 cycles asks for
    // 32 + trim = 100663.3 / (Nint g) to set Icp Kvco to 100 uA x 80 MHz/V
    // at 1.2 V, and GAIN_SCALE is 2 x 8191 x 100663.3 for the scaled words
    // below. Quotients 41 to 89 are Kvco 60 to 120 MHz/V with vdd anywhere
    // within 5 %. The trim reaches 32 to 95, and a quotient up to 5 % past
    // either end takes the end code, which trims the loop gain up to 5 %
    // short on top of the reading's own error. A quotient of 100 to 158
    // is a band too flat for the trim, which is taken at the end code, with
    // a loop gain of 95/158 (0.60) to 1, only when the other band cannot
    // hold the channel; the loop's margin rises as its gain falls there.
    // Past 158 the quotient is refused. A lock point up to a
    // quarter tap step past an outer force tap, half way to the watch tap,
    // is taken with its trim only when the other band cannot hold the
    // channel within the taps; it is preferred to a flat band.
    localparam logic signed [31:0] GAIN_SCALE = 32'sd1649066115;
    localparam logic [7:0]         QUOTIENT_MIN  = 8'd31;
    localparam logic [7:0]         QUOTIENT_MAX  = 8'd99;
    localparam logic [7:0]         QUOTIENT_FLAT = 8'd158;
    localparam logic [15:0]        CHORD_MAX    = 16'd4095;

    // ------------------------------------------------------------------------
    // Channel words
    // ------------------------------------------------------------------------

    // Registered, so no adder of the channel sits ahead of the comparisons.
    // They are read thousands of cycles after a channel change.
    logic [17:0] nint_modulus;
    logic [17:0] word;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            nint_modulus <= '0;
            word         <= '0;
        end else begin
            nint_modulus <= {nint, 13'd0} - {13'd0, nint};
            word         <= {nint, 13'd0} - {13'd0, nint} + {5'd0, frac};
        end
    end

    // ------------------------------------------------------------------------
    // Shared multiplier, one bit of mul_b a cycle
    // ------------------------------------------------------------------------

    // A product takes 20 cycles after mul_start. The sum is shifted right
    // into the low half, and the last bit, which is the sign of mul_b, is
    // subtracted. The addend for the next bit is registered a cycle ahead,
    // a subtraction as the complement with a carry in, so the adder
    // starts from registers.
    logic signed [31:0] mul_a;
    logic signed [19:0] mul_b;
    logic               mul_start;
    logic               mul_busy;
    logic signed [31:0] multiplicand;
    logic signed [32:0] upper;
    logic [19:0]        lower;
    logic [4:0]         mul_bits;
    logic [32:0]        addend;
    logic               carry_in;
    logic signed [32:0] partial;
    logic signed [47:0] product;

    assign partial  = $signed(upper + addend + {32'd0, carry_in});
    assign product  = $signed({upper[27:0], lower});
    assign mul_busy = mul_bits != 5'd0;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            multiplicand <= '0;
            upper        <= '0;
            lower        <= '0;
            mul_bits     <= '0;
            addend       <= '0;
            carry_in     <= 1'b0;
        end else if (mul_start) begin
            multiplicand <= mul_a;
            upper        <= '0;
            lower        <= mul_b;
            mul_bits     <= 5'd20;
            addend       <= mul_b[0] ? {mul_a[31], mul_a} : 33'd0;
            carry_in     <= 1'b0;
        end else if (mul_busy) begin
            upper    <= partial >>> 1;
            lower    <= {partial[0], lower[19:1]};
            mul_bits <= mul_bits - 1'b1;
            if (!lower[1]) begin
                addend   <= '0;
                carry_in <= 1'b0;
            end else if (mul_bits == 5'd2) begin
                addend   <= ~{multiplicand[31], multiplicand};
                carry_in <= 1'b1;
            end else begin
                addend   <= {multiplicand[31], multiplicand};
                carry_in <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Divider for the trim quotient
    // ------------------------------------------------------------------------

    logic        div_start;
    logic [47:0] div_dividend;
    logic [47:0] div_divisor;
    logic [7:0]  quotient;
    logic        quotient_over;
    logic        div_done;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        div_busy;
    /* verilator lint_on UNUSEDSIGNAL */

    divider #(.WIDTH(48), .QUOTIENT_WIDTH(8)) trim_divider (
        .clk      (refclk),
        .rst_n    (rst_n),
        .start    (div_start),
        .dividend (div_dividend),
        .divisor  (div_divisor),
        .quotient (quotient),
        .overflow (quotient_over),
        .busy     (div_busy),
        .done     (div_done)
    );

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    state_t             state;
    logic [16:0]        timer;
    logic [3:0]         step;
    logic [17:0]        count_start;
    logic [17:0]        count_seen;
    logic [13:0]        previous_count;
    logic signed [35:0] previous_error;       // magnitude
    logic [1:0]         tap;
    logic               retried;
    logic               past_taps;            // lock point outside the force taps
    logic               spare_valid;          // a band to fall back on
    logic               spare_reach;          // ... past the taps with its trim, not flat
    logic [4:0]         spare_band;
    logic [5:0]         spare_trim;
    logic               stepping;
    logic [15:0]        tap_count [3];
    logic signed [35:0] scaled_mid;
    logic signed [35:0] scaled_low;
    logic signed [31:0] lock_error;
    logic signed [16:0] chord;
    logic signed [16:0] chord_lo_mid;
    logic signed [16:0] chord_mid_hi;
    logic signed [47:0] gain_term;
    logic signed [47:0] denominator;
    logic [5:0]         trim_measured;
    logic [2:0]         ctrim_measured;
    logic [2:0]         ctrim_step;
    logic [27:0]        rc_best;

    // combinational views
    logic [13:0]        window_count;
    logic [15:0]        tap_window;
    logic signed [19:0] chord_bend;
    logic signed [35:0] target;
    logic signed [35:0] band_word;
    logic [27:0]        rc_target;

    assign window_count       = 14'(fb_count - count_start);
    assign tap_window         = 16'(fb_count - count_start);
    assign chord_bend         = 20'(chord_mid_hi) - 20'(chord_lo_mid);
    assign target             = $signed({4'd0, word, 14'd0});
    assign band_word          = $signed({6'd0, word, 12'd0});
    assign rc_target          = 28'(ramp_nominal) * 28'd1000;

    // ------------------------------------------------------------------------
    // Registered views of the product
    // ------------------------------------------------------------------------

    // The states read the product one cycle after it is complete
    // (product_ready), so each comparison below, the dividend and the
    // denominator start from a register.
    // Band products are below 2^32, so the band error can't wrap, and ramp
    // products are below 65535 x 1220, so 28 bits hold their error. The
    // chords follow the tap counts a cycle later, long before S_KVCO_CALC.
    // The reach is a quarter of the outer chord past its tap, read at
    // S_KVCO_CALC step 3 with the vfrc_hi product.
    logic signed [37:0] past_high;
    logic signed [37:0] outer_high;
    logic signed [37:0] past_low;
    logic signed [37:0] outer_low;

    assign past_high  = 38'(target) - 38'($signed(product[35:0]));
    assign outer_high = 38'($signed(product[35:0])) - 38'(scaled_mid);
    assign past_low   = 38'(scaled_low) - 38'(target);
    assign outer_low  = 38'(scaled_mid) - 38'(scaled_low);

    logic               product_ready;
    logic               band_below;
    logic signed [35:0] band_error_abs;
    logic               above_high;
    logic               below_low;
    logic               above_reach;
    logic               below_reach;
    logic [27:0]        rc_error;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            product_ready  <= 1'b0;
            band_below     <= 1'b0;
            band_error_abs <= '0;
            above_high     <= 1'b0;
            below_low      <= 1'b0;
            above_reach    <= 1'b0;
            below_reach    <= 1'b0;
            rc_error       <= '0;
            div_dividend   <= '0;
            chord_lo_mid   <= '0;
            chord_mid_hi   <= '0;
            denominator    <= '0;
        end else begin
            product_ready  <= !mul_busy && !mul_start;
            band_below     <= $signed(product[35:0]) < band_word;
            band_error_abs <= ($signed(product[35:0]) < band_word)
                            ? band_word - $signed(product[35:0])
                            : $signed(product[35:0]) - band_word;
            above_high     <= (target > $signed(product[35:0]));
            below_low      <= (target < scaled_low);
            above_reach    <= (past_high <<< 2) > outer_high;
            below_reach    <= (past_low <<< 2) > outer_low;
            rc_error       <= (product[27:0] > rc_target)
                            ? product[27:0] - rc_target
                            : rc_target - product[27:0];
            chord_lo_mid   <= $signed({1'b0, tap_count[1]}) - $signed({1'b0, tap_count[0]});
            chord_mid_hi   <= $signed({1'b0, tap_count[2]}) - $signed({1'b0, tap_count[1]});
            div_dividend   <= ($unsigned(product[47:0]) << 1) + $unsigned(denominator);

            // settled when step 6 reads it
            if (state == S_KVCO_CALC && step == 4'd6)
                denominator <= gain_term + 48'(product);
        end
    end

    // accepted ramps are 0.75 to 1.30 of nominal, which ctrim can still centre
    logic [23:0] ramp_scaled;
    logic        ramp_short;
    logic        ramp_long;

    assign ramp_scaled    = 24'(timer) * 24'd20;
    assign ramp_short     = ramp_scaled < 24'(ramp_nominal) * 24'd15;
    assign ramp_long      = ramp_scaled > 24'(ramp_nominal) * 24'd26;

    assign state_code  = state;
    assign busy        = (state != S_OFF) && (state != S_CLOSED) && (state != S_FAIL);
    assign loop_closed = (state == S_CLOSED);
    assign chord_low   = $unsigned(chord_lo_mid[15:0]);
    assign chord_high  = $unsigned(chord_mid_hi[15:0]);

    // ------------------------------------------------------------------------
    // Multiplier operands by state and step
    // ------------------------------------------------------------------------

    // Each step of S_KVCO_CALC and S_RC_PICK reads the product of the step
    // before and starts its own.
    always_comb begin
        mul_a     = '0;
        mul_b     = '0;
        mul_start = 1'b0;
        case (state)
            S_BAND_COUNT: begin
                mul_a     = $signed({14'd0, nint_modulus});
                mul_b     = $signed({6'd0, window_count});
                mul_start = timer == 17'(BAND_CYCLES - 1);
            end
            S_KVCO_CALC: begin
                mul_start = product_ready && step < 4'd7;
                case (step)
                    4'd0: begin mul_a = $signed({14'd0, nint_modulus}); mul_b = $signed({4'd0, tap_count[1]}); end
                    4'd1: begin mul_a = $signed({14'd0, nint_modulus}); mul_b = $signed({4'd0, tap_count[0]}); end
                    4'd2: begin mul_a = $signed({14'd0, nint_modulus}); mul_b = $signed({4'd0, tap_count[2]}); end
                    4'd3: begin mul_a = $signed({14'd0, nint_modulus}); mul_b = 20'(chord_lo_mid + chord_mid_hi); end
                    4'd4: begin mul_a = 32'(product);                   mul_b = 20'(chord); end
                    4'd5: begin mul_a = 32'(lock_error);                mul_b = chord_bend <<< 1; end
                    4'd6: begin mul_a = GAIN_SCALE;                     mul_b = 20'(chord); end
                    default: ;
                endcase
            end
            S_RC_PICK: begin
                mul_a     = $signed({16'd0, ramp_count});
                mul_b     = 20'sd835 + 20'sd55 * $signed({17'd0, ctrim_step});
                mul_start = product_ready && step < 4'd8;
            end
            default: ;
        endcase
    end

    // The trim quotient is (2 product + denominator) / (2 denominator), the
    // ratio rounded to the nearest code. The dividend is registered with the
    // views below.
    assign div_start    = state == S_KVCO_CALC && step == 4'd7 && product_ready;
    assign div_divisor  = $unsigned(denominator) << 1;

    // quotients past the trim's reach take its end codes
    logic [5:0] trim_code;
    logic       quotient_flat;
    assign trim_code = quotient < 8'd32 ? 6'd0
                     : quotient > 8'd95 ? 6'd63
                     : 6'(quotient - 8'd32);
    assign quotient_flat = !quotient_over && quotient > QUOTIENT_MAX && quotient <= QUOTIENT_FLAT;
    logic       quotient_trims;
    assign quotient_trims = !quotient_over && quotient >= QUOTIENT_MIN && quotient <= QUOTIENT_MAX;

    // ------------------------------------------------------------------------
    // Watch on vctrl
    // ------------------------------------------------------------------------

    // Each cycle in lock with vctrl past a tap counts up and each cycle inside
    // the window counts down, so the modulator's ripple on vctrl cannot hold
    // the watch off and a short excursion cannot trip it.
    localparam int unsigned WATCH_BITS = $clog2(WATCH_CYCLES);

    logic [WATCH_BITS-1:0] watch_run;
    logic                  watch_high;
    logic                  watch_side;
    logic                  watch_trip;

    assign watch_side = vctrl_low ^ vctrl_high;
    assign watch_trip = watch_run == WATCH_BITS'(WATCH_CYCLES - 1);

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            watch_run  <= '0;
            watch_high <= 1'b0;
        end else if (state != S_CLOSED || !locked || watch_trip) begin
            watch_run  <= '0;
        end else if (watch_side && (watch_run == '0 || vctrl_high == watch_high)) begin
            watch_run  <= watch_run + 1'b1;
            watch_high <= vctrl_high;
        end else if (watch_run != '0) begin
            watch_run  <= watch_run - 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    task automatic fail(input logic [3:0] cause);
        state          <= S_FAIL;
        cal_fail       <= 1'b1;
        fail_cause     <= cause;
        cal_fail_event <= 1'b1;
        cal_up         <= 1'b0;
        frc            <= 1'b1;
        frc_sel        <= TAP_MID;
        pfd_hold       <= 1'b1;
        trim           <= TRIM_NOMINAL;
        stepping       <= 1'b0;
    endtask

    // A lock point outside the force taps, or a gain outside the trim's
    // range, sends the calibration once to the other band that brackets the
    // channel, whose lock point lies on the other side of vfrc_mid. The gain
    // curves bend with temperature and process, so one side of the range
    // can be too flat for the trim while the other side is not.
    task automatic other_band(input logic [3:0] cause, input logic down);
        if (retried || (down ? band == 5'd0 : band == 5'd31)) begin
            fail(cause);
        end else begin
            retried <= 1'b1;
            band    <= down ? band - 1'b1 : band + 1'b1;
            state   <= S_TAP_SETTLE;
            timer   <= '0;
            tap     <= TAP_LO;
            frc_sel <= TAP_LO;
        end
    endtask

    // band and trim taken
    task automatic take(input logic [4:0] to_band, input logic [5:0] to_trim);
        band          <= to_band;
        trim_measured <= to_trim;
        table_write   <= 1'b1;
        table_band    <= to_band;
        table_trim    <= to_trim;
        timer         <= '0;
        if (rc_valid) begin
            state   <= S_PRESET;
            frc_sel <= TAP_MID;
        end else begin
            state   <= S_RC_SETTLE;
            frc_sel <= TAP_LO;
            ctrim   <= CTRIM_NOMINAL;
        end
    endtask

    task automatic search(input logic full);
        state        <= S_BAND_SETTLE;
        timer        <= '0;
        band         <= '0;
        retried      <= 1'b0;
        spare_valid  <= 1'b0;
        stepping     <= 1'b0;
        cal_fail     <= 1'b0;
        fail_cause   <= FAIL_NONE;
        cal_up       <= 1'b0;
        frc          <= 1'b1;
        frc_sel      <= TAP_MID;
        pfd_hold     <= 1'b1;
        modulator_on <= 1'b0;
        trim         <= TRIM_NOMINAL;
        if (full)
            rc_valid <= 1'b0;
    endtask

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_OFF;
            timer          <= '0;
            step           <= '0;
            count_start    <= '0;
            count_seen     <= '0;
            previous_count <= '0;
            previous_error <= '0;
            tap            <= TAP_LO;
            retried        <= 1'b0;
            past_taps      <= 1'b0;
            spare_valid    <= 1'b0;
            spare_reach    <= 1'b0;
            spare_band     <= '0;
            spare_trim     <= '0;
            stepping       <= 1'b0;
            for (int k = 0; k < 3; k++)
                tap_count[k] <= '0;
            scaled_mid     <= '0;
            scaled_low     <= '0;
            lock_error     <= '0;
            chord          <= '0;
            gain_term      <= '0;
            trim_measured  <= TRIM_NOMINAL;
            ctrim_measured <= CTRIM_NOMINAL;
            ctrim_step     <= '0;
            rc_best        <= '1;
            en             <= 1'b0;
            band           <= 5'd16;
            trim           <= TRIM_NOMINAL;
            ctrim          <= CTRIM_NOMINAL;
            cal_up         <= 1'b0;
            frc            <= 1'b1;
            frc_sel        <= TAP_MID;
            pfd_hold       <= 1'b1;
            modulator_on   <= 1'b0;
            cal_fail       <= 1'b0;
            fail_cause     <= FAIL_NONE;
            rc_valid       <= 1'b0;
            band_count     <= '0;
            ramp_count     <= '0;
            cal_done_event <= 1'b0;
            cal_fail_event <= 1'b0;
            track_event    <= 1'b0;
            table_write    <= 1'b0;
            table_band     <= '0;
            table_trim     <= '0;
        end else begin
            cal_done_event <= 1'b0;
            cal_fail_event <= 1'b0;
            track_event    <= 1'b0;
            table_write    <= 1'b0;
            timer          <= timer + 1'b1;

            if (!enable) begin
                state        <= S_OFF;
                en           <= 1'b0;
                cal_up       <= 1'b0;
                frc          <= 1'b1;
                frc_sel      <= TAP_MID;
                pfd_hold     <= 1'b1;
                modulator_on <= 1'b0;
                rc_valid     <= 1'b0;
                cal_fail     <= 1'b0;
                fail_cause   <= FAIL_NONE;
                stepping     <= 1'b0;
            end else if (state == S_OFF) begin
                state <= S_START;
                en    <= 1'b1;
                timer <= '0;
            end else if ((recalibrate || channel_new) && state != S_START) begin
                search(recalibrate);
            end else begin
                case (state)

                    // bias, oscillator and dividers start
                    S_START: begin
                        if (timer >= {1'b0, start_cycles})
                            search(1'b1);
                    end

                    // --------------------------------------------------------
                    // Band search, upward from band 0 at vfrc_mid
                    // --------------------------------------------------------

                    S_BAND_SETTLE: begin
                        if (timer >= 17'(BAND_SETTLE)) begin
                            state       <= S_BAND_COUNT;
                            timer       <= '0;
                            count_start <= fb_count;
                        end
                    end

                    S_BAND_COUNT: begin
                        if (timer == 17'(BAND_CYCLES - 1)) begin
                            state      <= S_BAND_PICK;
                            band_count <= window_count;
                        end
                    end

                    // Counts must rise with band. The search stops at the
                    // first band at or above the channel, so the dividers
                    // never run in bands far above it.
                    S_BAND_PICK: if (product_ready) begin
                        if (band != 5'd0 && band_count <= previous_count) begin
                            fail(FAIL_BAND_ORDER);
                        end else if (!band_below || band == 5'd31) begin
                            if (band != 5'd0 && !band_below
                                    && band_error_abs >= previous_error) begin
                                band       <= band - 1'b1;
                                band_count <= previous_count;
                            end
                            state   <= S_TAP_SETTLE;
                            timer   <= '0;
                            tap     <= TAP_LO;
                            frc_sel <= TAP_LO;
                        end else begin
                            previous_count <= band_count;
                            previous_error <= band_error_abs;
                            band           <= band + 1'b1;
                            state          <= S_BAND_SETTLE;
                            timer          <= '0;
                        end
                    end

                    // --------------------------------------------------------
                    // Gain at the three force taps
                    // --------------------------------------------------------

                    S_TAP_SETTLE: begin
                        if (timer <= {1'b0, settle_cycles}) begin
                            count_seen <= fb_count;
                        end else if (fb_count != count_seen) begin
                            state       <= S_TAP_COUNT;
                            timer       <= '0;
                            count_start <= fb_count;
                        end else if (timer >= {1'b0, settle_cycles} + 17'(EDGE_TIMEOUT)) begin
                            fail(FAIL_NO_EDGE);
                        end
                    end

                    S_TAP_COUNT: begin
                        if (timer == 17'(KVCO_CYCLES - 1)) begin
                            tap_count[tap] <= tap_window;
                            timer          <= '0;
                            if (tap == TAP_HI) begin
                                state   <= S_KVCO_CALC;
                                step    <= '0;
                                frc_sel <= TAP_MID;
                            end else begin
                                state   <= S_TAP_SETTLE;
                                tap     <= tap + 1'b1;
                                frc_sel <= tap + 1'b1;
                            end
                        end
                    end

                    // The gain is taken at the expected lock point x (in
                    // tap steps from vfrc_mid) from the parabola through the
                    // three counts: g = (d1 + d2)/2 + (d2 - d1) x, with x from
                    // the half chord that holds the channel. The half chord
                    // alone reads 5 % low on band 17 of the first loop.
                    S_KVCO_CALC: if (product_ready) begin
                        step <= step + 1'b1;
                        case (step)
                            4'd0: ;
                            4'd1: scaled_mid <= $signed(product[35:0]);
                            4'd2: scaled_low <= $signed(product[35:0]);
                            4'd3: begin
                                lock_error  <= 32'(target - scaled_mid);
                                chord       <= (target < scaled_mid) ? chord_lo_mid : chord_mid_hi;
                                if (chord_lo_mid <= 17'sd0 || chord_mid_hi <= 17'sd0
                                        || chord_lo_mid > $signed({1'b0, CHORD_MAX})
                                        || chord_mid_hi > $signed({1'b0, CHORD_MAX}))
                                    fail(FAIL_GAIN_SIGN);
                                // Beyond the reach the band is left at once.
                                else if ((below_reach || above_reach) && retried && spare_valid)
                                    take(spare_band, spare_trim);
                                else if (below_reach || above_reach)
                                    other_band(FAIL_LOCK_RANGE, below_low);
                                past_taps <= below_low || above_high;
                            end
                            4'd4: ;
                            4'd5: gain_term <= 48'(product);
                            // Past the taps the parabola can bend to no gain at
                            // all, which refuses the lock point, not the band.
                            4'd6: begin
                                if (denominator <= 48'sd0 && !past_taps)
                                    fail(FAIL_GAIN_SIGN);
                                else if (denominator <= 48'sd0 && retried && spare_valid)
                                    take(spare_band, spare_trim);
                                else if (denominator <= 48'sd0)
                                    other_band(FAIL_LOCK_RANGE, lock_error < 32'sd0);
                            end
                            4'd7: ;
                            default: begin
                                step <= step;
                                // Hot with fast devices the lower half of a band can be
                                // too flat for the trim while the band below reaches the
                                // channel only past vfrc_hi, and cold with slow devices
                                // the same holds of the upper half. The first band is kept
                                // as a spare: past the taps within the reach with its
                                // trim, or within the taps and flat at the end code, with
                                // its loop gain 0.60 to 1 of nominal. On the second band
                                // a lock point within the reach with its trim comes first,
                                // then a flat band within the taps, the second before the
                                // first.
                                if (div_done) begin
                                    if (quotient_trims && (!past_taps || retried)) begin
                                        take(band, trim_code);
                                    end else if (quotient_flat && !past_taps && retried
                                            && !(spare_valid && spare_reach)) begin
                                        take(band, 6'd63);
                                    end else if (retried && spare_valid) begin
                                        take(spare_band, spare_trim);
                                    end else begin
                                        spare_valid <= quotient_trims || (quotient_flat && !past_taps);
                                        spare_reach <= quotient_trims;
                                        spare_band  <= band;
                                        spare_trim  <= quotient_trims ? trim_code : 6'd63;
                                        other_band(past_taps ? FAIL_LOCK_RANGE : FAIL_GAIN_RANGE,
                                                   lock_error < 32'sd0);
                                    end
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Filter RC from the cal_up ramp, PFD held
                    // --------------------------------------------------------

                    S_RC_SETTLE: begin
                        if (timer >= {1'b0, settle_cycles}) begin
                            state  <= S_RC_RAMP;
                            timer  <= '0;
                            frc    <= 1'b0;
                            cal_up <= 1'b1;
                        end
                    end

                    S_RC_RAMP: begin
                        if (ramp_hi) begin
                            ramp_count <= timer[15:0];
                            cal_up     <= 1'b0;
                            frc        <= 1'b1;
                            frc_sel    <= TAP_MID;
                            state      <= S_RC_PICK;
                            ctrim_step <= '0;
                            step       <= '0;
                            rc_best    <= '1;
                            if (ramp_short || ramp_long)
                                fail(FAIL_RC_RANGE);
                        end else if (timer >= {ramp_nominal, 1'b0}) begin
                            ramp_count <= timer[15:0];
                            fail(FAIL_RAMP_TIME);
                        end
                    end

                    // nearest of the eight capacitor codes, C = 0.835 + 0.055 k
                    S_RC_PICK: if (product_ready) begin
                        step <= step + 1'b1;
                        if (step != 4'd0) begin
                            if (rc_error < rc_best) begin
                                rc_best        <= rc_error;
                                ctrim_measured <= ctrim_step - 1'b1;
                            end
                        end
                        ctrim_step <= ctrim_step + 1'b1;
                        if (step == 4'd8) begin
                            state    <= S_PRESET;
                            timer    <= '0;
                            rc_valid <= 1'b1;
                        end
                    end

                    // --------------------------------------------------------
                    // Close the loop from vfrc_mid
                    // --------------------------------------------------------

                    S_PRESET: begin
                        trim  <= trim_measured;
                        ctrim <= ctrim_measured;
                        if (timer >= {1'b0, settle_cycles}) begin
                            state          <= S_CLOSED;
                            frc            <= 1'b0;
                            pfd_hold       <= 1'b0;
                            modulator_on   <= 1'b1;
                            cal_done_event <= !stepping;
                            stepping       <= 1'b0;
                        end
                    end

                    // A band step measures the gain again on the next band,
                    // because the lock point moves by most of a band and the
                    // gain with it. ctrim is kept and cal_done is not raised.
                    // The end bands have no neighbour, so there the watch
                    // starts a relock.
                    S_CLOSED: begin
                        if (loss && auto_relock) begin
                            search(1'b0);
                        end else if (watch_trip) begin
                            track_event <= 1'b1;
                            if (watch_high ? band != 5'd31 : band != 5'd0) begin
                                state        <= S_TAP_SETTLE;
                                timer        <= '0;
                                band         <= watch_high ? band + 1'b1 : band - 1'b1;
                                tap          <= TAP_LO;
                                retried      <= 1'b0;
                                spare_valid  <= 1'b0;
                                stepping     <= 1'b1;
                                frc          <= 1'b1;
                                frc_sel      <= TAP_LO;
                                pfd_hold     <= 1'b1;
                                modulator_on <= 1'b0;
                            end else begin
                                search(1'b0);
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
