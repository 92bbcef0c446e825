// Glitch-free clock multiplexer

module zr_clock_mux (
    input  logic select_a,
    input  logic clk_a,
    input  logic clk_b,
    input  logic flop_clk_a,
    input  logic flop_clk_b,
    input  logic a_rst_n,
    input  logic b_rst_n,
    output logic clk
);

    logic a_meta, a_on, b_meta, b_on;

    // Each side turns on only after the other is seen off, and changes
    // while its own clock is low, so no runt pulse reaches the output.
    // The flops run on gated copies of the rings, which may stop only
    // while the select agrees with the state.
    always_ff @(posedge flop_clk_a or negedge a_rst_n) begin
        if (!a_rst_n) a_meta <= 1'b0;
        else          a_meta <= select_a & ~b_on;
    end

    always_ff @(negedge flop_clk_a or negedge a_rst_n) begin
        if (!a_rst_n) a_on <= 1'b0;
        else          a_on <= a_meta;
    end

    always_ff @(posedge flop_clk_b or negedge b_rst_n) begin
        if (!b_rst_n) b_meta <= 1'b0;
        else          b_meta <= ~select_a & ~a_on;
    end

    always_ff @(negedge flop_clk_b or negedge b_rst_n) begin
        if (!b_rst_n) b_on <= 1'b0;
        else          b_on <= b_meta;
    end

    assign clk = (clk_a & a_on) | (clk_b & b_on);

endmodule
