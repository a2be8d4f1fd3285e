// ----------------------------------------------------------------------------
// lock_detect.sv  lock, slip-rate and frequency loss detection
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_detect #(
    parameter int unsigned LOCK_CYCLES    = 256,
    parameter int unsigned SLIP_WINDOW    = 256,
    parameter int unsigned SLIP_LIMIT     = 4,
    parameter int unsigned FREQ_CYCLES    = 65536,
    parameter int unsigned FREQ_TOLERANCE = 2,
    parameter int unsigned LOCK_TIMEOUT   = 65536
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        slip,
    input  logic [17:0] fb_count,
    output logic        locked,
    output logic        loss,
    output logic [1:0]  loss_cause
);

    localparam logic [1:0] CAUSE_SLIPS     = 2'd1;
    localparam logic [1:0] CAUSE_FREQUENCY = 2'd2;
    localparam logic [1:0] CAUSE_TIMEOUT   = 2'd3;

    // ------------------------------------------------------------------------
    // Acquisition
    // ------------------------------------------------------------------------

    logic [$clog2(LOCK_CYCLES+1)-1:0]  clean_run;
    logic [$clog2(LOCK_TIMEOUT+1)-1:0] waited;

    // ------------------------------------------------------------------------
    // Slip ages, oldest last
    // ------------------------------------------------------------------------

    // Four slips fall inside one window exactly when the third slip before
    // this one is younger than the window, so three ages replace a
    // 256-bit history.
    localparam int unsigned AGE_BITS = $clog2(SLIP_WINDOW + 1);
    logic [AGE_BITS-1:0] age [SLIP_LIMIT-1];
    logic                slip_burst;

    assign slip_burst = slip && (age[SLIP_LIMIT-2] < AGE_BITS'(SLIP_WINDOW - 1));

    // ------------------------------------------------------------------------
    // Frequency window
    // ------------------------------------------------------------------------

    logic [$clog2(FREQ_CYCLES)-1:0] freq_timer;
    logic [17:0]                    freq_start;
    logic [17:0]                    freq_edges;
    logic                           freq_off;

    assign freq_edges = fb_count - freq_start;
    assign freq_off   = (freq_edges >= 18'(FREQ_CYCLES + FREQ_TOLERANCE))
                     || (freq_edges <= 18'(FREQ_CYCLES - FREQ_TOLERANCE));

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            clean_run  <= '0;
            waited     <= '0;
            for (int k = 0; k < SLIP_LIMIT - 1; k++)
                age[k] <= '1;
            freq_timer <= '0;
            freq_start <= '0;
            locked     <= 1'b0;
            loss       <= 1'b0;
            loss_cause <= '0;
        end else begin
            loss <= 1'b0;

            if (!active) begin
                clean_run  <= '0;
                waited     <= '0;
                for (int k = 0; k < SLIP_LIMIT - 1; k++)
                    age[k] <= '1;
                locked     <= 1'b0;
            end else begin

                // slip ages
                for (int k = 0; k < SLIP_LIMIT - 1; k++)
                    if (age[k] != '1)
                        age[k] <= age[k] + 1'b1;
                if (slip) begin
                    age[0] <= '0;
                    for (int k = 1; k < SLIP_LIMIT - 1; k++)
                        age[k] <= (age[k-1] != '1) ? age[k-1] + 1'b1 : age[k-1];
                end

                if (!locked) begin
                    clean_run <= slip ? '0 : clean_run + 1'b1;
                    waited    <= waited + 1'b1;
                    freq_timer <= '0;
                    freq_start <= fb_count;
                    if (!slip && clean_run == ($bits(clean_run))'(LOCK_CYCLES - 1)) begin
                        locked <= 1'b1;
                    end else if (waited == ($bits(waited))'(LOCK_TIMEOUT - 1)) begin
                        loss       <= 1'b1;
                        loss_cause <= CAUSE_TIMEOUT;
                        waited     <= '0;
                    end
                end else begin
                    freq_timer <= freq_timer + 1'b1;
                    if (slip_burst) begin
                        locked     <= 1'b0;
                        loss       <= 1'b1;
                        loss_cause <= CAUSE_SLIPS;
                    end else if (freq_timer == '1) begin
                        freq_start <= fb_count;
                        if (freq_off) begin
                            locked     <= 1'b0;
                            loss       <= 1'b1;
                            loss_cause <= CAUSE_FREQUENCY;
                        end
                    end
                    clean_run <= '0;
                    waited    <= '0;
                end
            end
        end
    end

endmodule
