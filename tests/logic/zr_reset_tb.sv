// ZARIN-RATIO reset test
`timescale 1ns / 1fs

module zr_reset_tb;

    localparam int OUTPUT_BITS = 36;
    localparam int SAMPLES     = 60;

    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        win = 1'b0;
    real         temp_c = 27.0;
    logic [15:0] gain = 16'd12000;
    logic [15:0] offset = 16'hEEF0;
    logic        ana_en, swap, clk_a, clk_b, code_win, done, busy;
    logic [12:0] code;
    logic [15:0] temp_word;
    real         vptat, vref;

    zr_analog_model analog (
        .pd_n(ana_en), .swap(swap), .temp_c(temp_c),
        .clk_a(clk_a), .clk_b(clk_b), .vptat(vptat), .vref(vref)
    );

    zr_ctrl ctrl (
        .rst_n(rst_n), .en(en), .win(win), .clk_a(clk_a), .clk_b(clk_b),
        .ana_en(ana_en), .swap(swap), .code(code), .code_win(code_win), .done(done), .busy(busy)
    );

    zr_trim trim (.code(code), .code_win(code_win), .gain(gain), .offset(offset), .temp(temp_word));

    // Every logic output of zr_ctrl, zr_trim and the model, one bit each
    logic [OUTPUT_BITS-1:0] outputs;
    assign outputs = {ana_en, swap, code, code_win, done, busy, temp_word, clk_a, clk_b};

    int unknown_bits = 0;
    int samples = 0;
    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Count each bit that is not 0 or 1
    task automatic sample(input string what);
        int count;
        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        if (count > 0)
            $display("FAIL at %0.3f us: %s: %0d unknown output bits (%b)", $realtime / 1000.0, what, count, outputs);
        unknown_bits += count;
        samples++;
    endtask

    // Outputs after reset with EN low
    task automatic check_reset_values(input string what);
        check(code === 13'd0 && done === 1'b0 && code_win === 1'b0 && busy === 1'b0 && swap === 1'b0,
              $sformatf("%s: CODE, DONE, CODE_WIN, BUSY and SWAP reset to 0", what));
        check(temp_word === offset, $sformatf("%s: temp word equals the offset word for code 0", what));
    endtask

    bit seen;

    initial begin
        $display("reset test: %0d samples of %0d output bits", SAMPLES, OUTPUT_BITS);

        // Apply reset at power-up with EN low
        #1.0;
        rst_n = 1'b0;
        #(100.0);
        sample("in reset after power-up");
        check_reset_values("in reset after power-up");
        check(ana_en === 1'b0 && clk_a === 1'b0 && clk_b === 1'b0 && vptat == 0.0 && vref == 0.0,
              "in reset after power-up: analog core powered down");

        // Raise EN in reset, so the rings start while the logic holds
        en = 1'b1;
        #(100.0);
        sample("in reset with EN high");
        #(8000.0);
        sample("in reset with the rings running");
        check_reset_values("in reset with the rings running");

        // Release with EN low
        en = 1'b0;
        #(1000.0);
        rst_n = 1'b1;
        #(1000.0);
        sample("after reset with EN low");
        check_reset_values("after reset with EN low");
        check(ana_en === 1'b0, "after reset with EN low: ana_en low");

        // Sample through a first conversion after reset
        en = 1'b1;
        seen = 1'b0;
        for (int i = 0; i < SAMPLES - 6; i++) begin
            #(1000.0);
            sample($sformatf("first conversion, %0d us after EN", i + 1));
            if (done === 1'b1) seen = 1'b1;
        end
        check(seen, "a code is published within 54 us after EN");

        // Reset in the middle of a window
        wait (busy === 1'b1);
        #(3000.0);
        rst_n = 1'b0;
        #(100.0);
        sample("in reset during a window");
        check_reset_values("in reset during a window");
        en = 1'b0;
        #(200.0);
        rst_n = 1'b1;
        #(5000.0);
        sample("after a reset during a window");
        check_reset_values("after a reset during a window");
        check(ana_en === 1'b0 && clk_a === 1'b0 && clk_b === 1'b0, "after a reset during a window: powered down");

        // A sample not taken counts every output bit as unknown
        if (samples != SAMPLES) begin
            $display("FAIL: %0d of %0d samples taken", samples, SAMPLES);
            unknown_bits += (SAMPLES - samples) * OUTPUT_BITS;
        end
        $display("reset test: %0d checks, %0d failed, %0d unknown output bits in %0d samples",
                 checks, failures, unknown_bits, samples);
        $finish;
    end

endmodule
