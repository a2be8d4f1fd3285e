// ----------------------------------------------------------------------------
// cp_switch_tb.sv  pump model charge per cycle with its switching charge
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module cp_switch_tb;

    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic       frc = 1'b0;
    logic [5:0] trim = 6'd32;
    real        icp;
    real        vforce;
    logic       forced;
    logic       tick;

    cp pump (
        .ready    (1'b1),
        .up       (up),
        .dn       (dn),
        .trim     (trim),
        .offset   (2'd0),
        .cal_up   (1'b0),
        .frc      (frc),
        .frc_sel  (2'd1),
        .vfrc_lo  (0.45),
        .vfrc_mid (0.6),
        .vfrc_hi  (0.75),
        .vout     (0.6),
        .icp      (icp),
        .forced   (forced),
        .vforce   (vforce),
        .tick     (tick)
    );

    // ------------------------------------------------------------------------
    // Charge of the piecewise-constant current
    // ------------------------------------------------------------------------

    real charge = 0.0;
    real held   = 0.0;
    real since  = 0.0;

    always @(icp) begin
        charge = charge + held * ($realtime - since) * 1e-9;
        held   = icp;
        since  = $realtime;
    end

    // ------------------------------------------------------------------------
    // One cycle: up at 0, dn at lead, both reset 0.2 ns after the later one
    // ------------------------------------------------------------------------

    task automatic cycle(input int index, input real lead);
        real start;
        start = $realtime;
        charge = 0.0;
        if (lead >= 0) begin
            up = 1'b1;
            #(lead) dn = 1'b1;
        end else begin
            dn = 1'b1;
            #(-lead) up = 1'b1;
        end
        #0.2;
        up = 1'b0;
        dn = 1'b0;
        #5;
        charge = charge + held * ($realtime - since) * 1e-9;
        since  = $realtime;
        $display("charge_%0d = %.6e", index, charge);
    endtask

    initial begin
        #10;
        cycle(0, 0.8);
        cycle(1, 0.2);
        cycle(2, -0.2);
        frc = 1'b1;
        cycle(3, 0.8);
        $finish;
    end

endmodule
