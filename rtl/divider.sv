// ----------------------------------------------------------------------------
// divider.sv  sequential unsigned divider
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module divider #(
    parameter int unsigned WIDTH          = 48,
    parameter int unsigned QUOTIENT_WIDTH = 48
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic [WIDTH-1:0]          dividend,
    input  logic [WIDTH-1:0]          divisor,
    output logic [QUOTIENT_WIDTH-1:0] quotient,
    output logic                      overflow,
    output logic                      busy,
    output logic                      done
);

    localparam int unsigned STEP_BITS = $clog2(WIDTH + 1);
    localparam int unsigned CHUNK     = (WIDTH + 5) / 4;
    localparam int unsigned SPAN      = 4 * CHUNK;

    logic [WIDTH+1:0]     remainder;
    logic [WIDTH-1:0]     shifted;
    logic [WIDTH-1:0]     denominator;
    logic [STEP_BITS-1:0] steps;
    logic [1:0]           part;
    logic [3*CHUNK-1:0]   partial;
    logic                 carry;
    logic                 negative;
    logic [SPAN-1:0]      doubled;
    logic [SPAN-1:0]      operand;
    logic [CHUNK:0]       chunk_sum;
    logic [WIDTH+1:0]     next_remainder;

    // Non-restoring, so the choice between adding and subtracting comes
    // from the sign of the remainder and not from the adder. The remainder
    // stays within one divisor of the restoring one, and each quotient bit
    // is the sign of the new remainder, as in restoring division. Each bit
    // takes four cycles, a quarter of the sum a cycle with its carry
    // registered, so no adder is wider than a quarter. Only the low
    // QUOTIENT_WIDTH bits are kept, and overflow is set once a one is
    // shifted out above them.
    assign negative  = remainder[WIDTH+1];
    assign doubled   = SPAN'($signed({remainder[WIDTH:0], shifted[WIDTH-1]}));
    assign operand   = negative ? SPAN'(denominator) : ~SPAN'(denominator);
    assign chunk_sum = {1'b0, doubled[part*CHUNK +: CHUNK]} + {1'b0, operand[part*CHUNK +: CHUNK]}
                     + {{CHUNK{1'b0}}, (part == 2'd0) ? !negative : carry};
    assign next_remainder = (WIDTH+2)'({chunk_sum[CHUNK-1:0], partial[3*CHUNK-1:0]});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder   <= '0;
            shifted     <= '0;
            denominator <= '0;
            quotient    <= '0;
            overflow    <= 1'b0;
            steps       <= '0;
            part        <= '0;
            partial     <= '0;
            carry       <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                remainder   <= '0;
                shifted     <= dividend;
                denominator <= divisor;
                quotient    <= '0;
                overflow    <= 1'b0;
                steps       <= STEP_BITS'(WIDTH);
                part        <= '0;
                busy        <= 1'b1;
            end else if (busy && part != 2'd3) begin
                case (part)
                    2'd0:    partial[CHUNK-1:0]         <= chunk_sum[CHUNK-1:0];
                    2'd1:    partial[2*CHUNK-1:CHUNK]   <= chunk_sum[CHUNK-1:0];
                    default: partial[3*CHUNK-1:2*CHUNK] <= chunk_sum[CHUNK-1:0];
                endcase
                carry <= chunk_sum[CHUNK];
                part  <= part + 1'b1;
            end else if (busy) begin
                remainder <= next_remainder;
                quotient  <= {quotient[QUOTIENT_WIDTH-2:0], !next_remainder[WIDTH+1]};
                overflow  <= overflow || quotient[QUOTIENT_WIDTH-1];
                shifted   <= {shifted[WIDTH-2:0], 1'b0};
                steps     <= steps - 1'b1;
                part      <= '0;
                if (steps == STEP_BITS'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
