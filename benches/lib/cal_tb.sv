// ----------------------------------------------------------------------------
// cal_tb.sv  logic calibration on measured band frequencies
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module cal_tb;

    localparam real REF_PERIOD = 8.0;
    localparam real APB_PERIOD = 20.0;
    localparam int  BANDS      = 32;
    localparam int  TAPS       = 3;

    // sequencer states
    localparam int S_RC_SETTLE = 8;
    localparam int S_FAIL      = 13;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------

    int    cycles  = 400000;
    int    channel = (26 << 13) | 3276;
    string table_path;

    // frequency of each band at vfrc_lo, vfrc_mid and vfrc_hi, 0 where not measured
    real frequency_table [BANDS * TAPS];

    initial begin
        int file;
        int band;
        real low, mid, high;
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("channel=%d", channel));
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no +table given");
        file = $fopen(table_path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", table_path);
        for (int row = 0; row < BANDS; row++) begin
            if ($fscanf(file, "%d %f %f %f", band, low, mid, high) != 4 || band != row)
                $fatal(1, "%s: line %0d is not band %0d and three frequencies", table_path, row + 1, row);
            frequency_table[row * TAPS + 0] = low;
            frequency_table[row * TAPS + 1] = mid;
            frequency_table[row * TAPS + 2] = high;
        end
        $fclose(file);
    end

    // ------------------------------------------------------------------------
    // Logic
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
    logic        fb = 1'b0;

    stiquad_logic logic_top (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .pready, .pslverr, .irq, .refclk, .en, .band, .trim, .offset, .cal_up,
        .frc, .frc_sel, .ctrim, .pfd_hold, .p, .fb, .slip (1'b0), .ramp_hi (1'b0),
        .vctrl_low (1'b0), .vctrl_high (1'b0)
    );

    always #(APB_PERIOD / 2) pclk = !pclk;

    always #(REF_PERIOD / 2) refclk = !refclk;

    int cycle = 0;
    always @(posedge refclk) cycle <= cycle + 1;

    // ------------------------------------------------------------------------
    // Oscillator and divider, vctrl held at the force tap
    // ------------------------------------------------------------------------

    // Calibration ends before the force is first released, so vctrl always
    // sits on a tap and the oscillator runs at that tap's measured frequency.
    // The divider's period is taken at each edge, and the logic waits its
    // settle cycles after every change.
    function automatic real oscillator_hz();
        real value;
        if (!frc || frc_sel > 2'd2)
            $fatal(1, "calibration released the force tap at cycle %0d", cycle);
        value = frequency_table[int'(band) * TAPS + int'(frc_sel)];
        if (value <= 0.0)
            $fatal(1, "band %0d at tap %0d was not measured", band, frc_sel);
        return value;
    endfunction

    always begin
        real hz;
        real period;
        if (!en) begin
            @(posedge refclk);
        end else begin
            hz = oscillator_hz();
            period = 1e9 * real'(16 + int'(p)) / hz;
            #(period / 2) fb = 1'b1;
            #(period / 2) fb = 1'b0;
        end
    end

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
        if (pslverr)
            $fatal(1, "APB write of %h to %h refused", data, address);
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
    // Run, in the bring-up code's order
    // ------------------------------------------------------------------------

    logic [31:0] status;
    logic [31:0] value;

    initial begin
        repeat (4) @(posedge pclk);
        presetn = 1'b1;
        repeat (4) @(posedge pclk);

        apb_write(8'h0C, {16'd2048, 16'd4096});
        apb_write(8'h10, 32'd705);
        apb_write(8'h08, 32'd3);
        apb_write(8'h1C, 32'h1F);
        apb_write(8'h04, 32'(channel));
        apb_write(8'h18, 32'h1F);
        apb_write(8'h00, 32'd1);

        // ends when the trim is written and the RC ramp is next, or on a failure
        forever begin
            apb_read(8'h14, status);
            if (status[3:0] == 4'(S_RC_SETTLE) || status[3:0] == 4'(S_FAIL) || cycle >= cycles)
                break;
            repeat (64) @(posedge refclk);
        end

        $display("state = %0d",      status[3:0]);
        $display("cal_fail = %0d",   status[6]);
        $display("fail_cause = %0d", status[10:7]);
        $display("band = %0d",       status[15:11]);
        apb_read(8'h80 + 8'(4 * status[15:11]), value);
        $display("trim = %0d",       value[5:0]);
        $display("trim_valid = %0d", value[8]);
        apb_read(8'h20, value);
        $display("band_count = %0d", value[13:0]);
        apb_read(8'h24, value);
        $display("chord_low = %0d",  value[15:0]);
        $display("chord_high = %0d", value[31:16]);
        $display("cycles = %0d",     cycle);
        $finish;
    end

endmodule
