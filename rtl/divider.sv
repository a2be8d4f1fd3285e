// ----------------------------------------------------------------------------
// divider.sv  sequential unsigned divider
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module divider #(
    parameter int unsigned WIDTH = 48
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic [WIDTH-1:0] quotient,
    output logic             busy,
    output logic             done
);

    localparam int unsigned STEP_BITS = $clog2(WIDTH + 1);

    logic [WIDTH-1:0]     remainder;
    logic [WIDTH-1:0]     shifted;
    logic [WIDTH-1:0]     denominator;
    logic [STEP_BITS-1:0] steps;
    logic [WIDTH:0]       trial;

    assign trial = {remainder, shifted[WIDTH-1]} - {1'b0, denominator};

    // One quotient bit a cycle, restoring
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder   <= '0;
            shifted     <= '0;
            denominator <= '0;
            quotient    <= '0;
            steps       <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                remainder   <= '0;
                shifted     <= dividend;
                denominator <= divisor;
                quotient    <= '0;
                steps       <= STEP_BITS'(WIDTH);
                busy        <= 1'b1;
            end else if (busy) begin
                if (trial[WIDTH]) begin
                    remainder <= {remainder[WIDTH-2:0], shifted[WIDTH-1]};
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end else begin
                    remainder <= trial[WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end
                shifted <= {shifted[WIDTH-2:0], 1'b0};
                steps   <= steps - 1'b1;
                if (steps == STEP_BITS'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
