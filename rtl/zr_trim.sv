// ZARIN-RATIO trim unit

module zr_trim (
    input  logic [12:0] code,
    input  logic        code_win,
    input  logic [15:0] gain,
    input  logic [15:0] offset,
    output logic [15:0] temp
);

    logic [29:0] product;
    logic [29:0] rounded;
    logic [20:0] scaled;
    logic signed [22:0] sum;

    // Scale the code, rounding half up
    assign product = gain * code;
    assign rounded = product + (code_win ? 30'd4096 : 30'd256);
    assign scaled  = code_win ? 21'(rounded >> 13) : 21'(rounded >> 9);

    // Add the offset and saturate
    assign sum = $signed({2'b00, scaled}) + 23'(signed'(offset));

    // Only the top end can overflow, because the scaled code is never negative
    assign temp = (sum > 23'sd32767) ? 16'h7fff : sum[15:0];

endmodule
