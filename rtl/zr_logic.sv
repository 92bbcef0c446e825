// ZARIN-RATIO logic

module zr_logic (
    input  logic        rst_n,
    input  logic        en,
    input  logic        win,
    input  logic        clk_a,
    input  logic        clk_b,
    input  logic [15:0] gain,
    input  logic [15:0] offset,
    output logic        ana_en,
    output logic        swap,
    output logic [12:0] code,
    output logic        code_win,
    output logic        done,
    output logic        busy,
    output logic [15:0] temp
);

    zr_ctrl control (
        .rst_n(rst_n),
        .en(en),
        .win(win),
        .clk_a(clk_a),
        .clk_b(clk_b),
        .ana_en(ana_en),
        .swap(swap),
        .code(code),
        .code_win(code_win),
        .done(done),
        .busy(busy)
    );

    zr_trim trim (
        .code(code),
        .code_win(code_win),
        .gain(gain),
        .offset(offset),
        .temp(temp)
    );

endmodule
