// Gated ripple counter

module zr_ripple #(
    parameter int WIDTH = 13
) (
    input  logic             clk,
    input  logic             enable,
    input  logic             clear,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic             gated_clk;
    logic             clear_n;
    logic [WIDTH-1:0] stage_clk;

    assign clear_n = rst_n & ~clear;

    zr_clock_gate gate (.clk(clk), .enable(enable), .gated_clk(gated_clk));

    // Clock each stage from the inverted stage below, so it toggles on that fall
    assign stage_clk = {~count[WIDTH-2:0], gated_clk};

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : stage
        zr_toggle flop (.clk(stage_clk[bit_index]), .clear_n(clear_n), .q(count[bit_index]));
    end

endmodule
