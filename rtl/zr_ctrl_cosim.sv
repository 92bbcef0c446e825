// Co-simulation wrapper of zr_ctrl

// vlnggen orders ports its own way, so the control takes one input vector
// and one output vector, packed LSB first as the bench lists them.
module zr_ctrl_cosim (
    input  logic [4:0]  pins_in,
    output logic [17:0] pins_out
);

    logic [12:0] code;
    logic        ana_en, swap, code_win, done, busy;

    zr_ctrl control (
        .rst_n(pins_in[0]),
        .en(pins_in[1]),
        .win(pins_in[2]),
        .clk_a(pins_in[3]),
        .clk_b(pins_in[4]),
        .ana_en(ana_en),
        .swap(swap),
        .code(code),
        .code_win(code_win),
        .done(done),
        .busy(busy)
    );

    assign pins_out = {busy, done, code_win, code, swap, ana_en};

endmodule
