// Toggle flop with clear

module zr_toggle (
    input  logic clk,
    input  logic clear_n,
    output logic q
);

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) q <= 1'b0;
        else          q <= ~q;
    end

endmodule
