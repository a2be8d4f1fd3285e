// ----------------------------------------------------------------------------
// edge_counter.sv  divider edge count in the reference domain
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module edge_counter #(
    parameter int unsigned WIDTH = 18
) (
    input  logic             fbclk,
    input  logic             fb_rst_n,
    input  logic             refclk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] count
);

    // ------------------------------------------------------------------------
    // Gray counter on the divider output
    // ------------------------------------------------------------------------

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;

    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Synchronize and decode
    // ------------------------------------------------------------------------

    // Only one Gray bit can be moving at a sampling edge, so every sample is
    // a count the divider really held.
    logic [WIDTH-1:0] gray_ref;

    sync_bits #(.WIDTH(WIDTH)) gray_sync (
        .clk   (refclk),
        .rst_n (ref_rst_n),
        .d     (gray),
        .q     (gray_ref)
    );

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int k = WIDTH - 2; k >= 0; k--)
            value[k] = value[k+1] ^ code[k];
        return value;
    endfunction

    // The decode is registered, so the count reaches its readers a cycle
    // later and no XOR chain sits in front of their arithmetic.
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            count <= '0;
        else
            count <= gray_to_binary(gray_ref);
    end

endmodule
