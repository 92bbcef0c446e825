// ZARIN-RATIO model run
`timescale 1ns / 1fs

module zr_model_top;

    real         temp_c;
    int          win_value, gain_value, offset_value, conversions;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        win = 1'b0;
    logic [15:0] gain = '0;
    logic [15:0] offset = '0;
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

    // Read the run settings
    initial begin
        if (!$value$plusargs("temp_c=%f", temp_c))       $fatal(1, "zr_model_top: +temp_c=<C> is missing");
        if (!$value$plusargs("win=%d", win_value))        $fatal(1, "zr_model_top: +win=<0|1> is missing");
        if (!$value$plusargs("gain=%d", gain_value))      $fatal(1, "zr_model_top: +gain=<word> is missing");
        if (!$value$plusargs("offset=%d", offset_value))  $fatal(1, "zr_model_top: +offset=<word> is missing");
        if (!$value$plusargs("conversions=%d", conversions))
            $fatal(1, "zr_model_top: +conversions=<n> is missing");
        if (win_value != 0 && win_value != 1) $fatal(1, "zr_model_top: +win must be 0 or 1");
        if (gain_value < 0 || gain_value > 65535) $fatal(1, "zr_model_top: +gain must be 0 to 65535");
        if (offset_value < -32768 || offset_value > 32767) $fatal(1, "zr_model_top: +offset must be -32768 to 32767");
        if (conversions < 1) $fatal(1, "zr_model_top: +conversions must be at least 1");
        win    = win_value[0];
        gain   = gain_value[15:0];
        offset = offset_value[15:0];
    end

    // REF periods since the last code. The other ring gets a bound 16 times
    // longer, so that a stopped reference ring still ends the run.
    int limit_periods;
    bit stalled = 1'b0;
    int ref_periods = 0;
    int ptat_periods = 0;

    task automatic count_period(input bit carries_ref);
        if (carries_ref) ref_periods++;
        else             ptat_periods++;
        stalled = ref_periods > limit_periods || ptat_periods > 16 * limit_periods;
        if (ref_periods > limit_periods)
            $fatal(1, "zr_model_top: DONE did not toggle within %0d REF periods", limit_periods);
        if (ptat_periods > 16 * limit_periods)
            $fatal(1, "zr_model_top: DONE did not toggle within %0d PTAT periods", 16 * limit_periods);
    endtask

    always @(posedge clk_a) count_period(swap === 1'b1);
    always @(posedge clk_b) count_period(swap !== 1'b1);

    // Reset, then enable and print every published code
    int published = 0;

    initial begin
        // Drive the reset low after time 0, so that the registers see its edge
        #1.0;
        limit_periods = 2 * ((win ? 4096 : 256) + 128);
        rst_n = 1'b0;
        #(100.0);
        rst_n = 1'b1;
        #(100.0);
        en = 1'b1;

        while (published < conversions) begin
            @(done);
            ref_periods  = 0;
            ptat_periods = 0;
            #0.001;
            published++;
            $display("code = %0d code_win = %0d temp_word = %0d", code, code_win, $signed(temp_word));
        end
        $display("conversions = %0d", published);
        $finish;
    end

    // Running out of events means that the rings never started
    final begin
        if (published < conversions && !stalled)
            $fatal(1, "zr_model_top: the run ended after %0d of %0d conversions", published, conversions);
    end

endmodule
