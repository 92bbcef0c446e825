// ZARIN-RATIO logic bench
`timescale 1ns / 1fs

module zr_logic_tb;

    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        win = 1'b0;
    real         temp_c = 27.0;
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

    // Second trim unit for the sweep over every code
    logic [12:0] sweep_code = '0;
    logic        sweep_win = 1'b0;
    logic [15:0] sweep_gain = '0;
    logic [15:0] sweep_offset = '0;
    logic [15:0] sweep_temp;

    zr_trim sweep_trim (
        .code(sweep_code), .code_win(sweep_win), .gain(sweep_gain), .offset(sweep_offset), .temp(sweep_temp)
    );

    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Case frequencies in MHz, from the table and voltages of each case file
    string case_name;
    real   ptat_a_mhz, ref_b_mhz, ptat_b_mhz, ref_a_mhz;
    real   vptat_volts, vref_volts;
    real   wake_ns = 5000.0;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "zr_logic_tb: +case=<name> is missing");
        vref_volts = 0.25;
        if (case_name == "nominal") begin
            vptat_volts = 0.20;
            ptat_a_mhz  = 8.0;
            ref_b_mhz   = 10.0;
            ptat_b_mhz  = 8.0;
            ref_a_mhz   = 10.0;
        end else if (case_name == "mismatch") begin
            vptat_volts = 0.20;
            ptat_a_mhz  = 8.0;
            ref_b_mhz   = 9.7;
            ptat_b_mhz  = 7.76;
            ref_a_mhz   = 10.0;
        end else if (case_name == "saturate") begin
            vptat_volts = 0.55;
            ptat_a_mhz  = 22.0;
            ref_b_mhz   = 10.0;
            ptat_b_mhz  = 22.0;
            ref_a_mhz   = 10.0;
        end else begin
            $fatal(1, "zr_logic_tb: unknown case %s", case_name);
        end
    end

    // Longest and shortest REF period of the two channels
    function automatic real ref_period_ns();
        return 1000.0 / ((ref_a_mhz < ref_b_mhz) ? ref_a_mhz : ref_b_mhz);
    endfunction

    function automatic real short_ref_period_ns();
        return 1000.0 / ((ref_a_mhz > ref_b_mhz) ? ref_a_mhz : ref_b_mhz);
    endfunction

    // Each half window counts whole PTAT periods, so it lies within one count of
    // 2^(W-1) f_PTAT/f_REF, and the code lies between the sums of floors and ceilings.
    task automatic code_range(input bit wide, output int low, output int high);
        real half, first, second;
        half   = wide ? 2048.0 : 128.0;
        first  = half * ptat_a_mhz / ref_b_mhz;
        second = half * ptat_b_mhz / ref_a_mhz;
        low    = $rtoi($floor(first)) + $rtoi($floor(second));
        high   = $rtoi($ceil(first)) + $rtoi($ceil(second));
        if (low > 8191)  low = 8191;
        if (high > 8191) high = 8191;
    endtask

    // Compute the temperature word from the trim formula
    function automatic int expected_temp(input int code_value, input bit wide, input int gain_word, input int offset_word);
        longint width, scaled, sum;
        width  = wide ? 12 : 8;
        scaled = (longint'(gain_word) * code_value + (longint'(1) << width)) >>> (width + 1);
        sum    = offset_word + scaled;
        if (sum > 32767)  sum = 32767;
        if (sum < -32768) sum = -32768;
        return int'(sum);
    endfunction

    // Gain and offset words applied to every published code
    int word_gain [6]   = '{12000, 65535, 0,      65535,  1, 20000};
    int word_offset [6] = '{-4368, 32767, -32768, -32768, 0, -8000};

    // Check every published code
    int   published = 0;
    int   skipped_monitor = 0;
    real  last_publish_ns = -1.0;
    logic [12:0] seen_code = '0;
    logic        seen_win = 1'b0;
    logic        seen_done = 1'b0;

    task automatic check_published();
        int low, high;
        code_range(code_win, low, high);
        check((^{code, code_win}) !== 1'bx, $sformatf("published code %b with code_win %b is unknown", code, code_win));
        check(code >= low && code <= high,
              $sformatf("code %0d with code_win %0d, expected %0d to %0d", code, code_win, low, high));
        if (last_publish_ns >= 0.0)
            check($realtime - last_publish_ns >= (code_win ? 4096.0 : 256.0) * short_ref_period_ns(),
                  $sformatf("DONE toggled again %0.3f us after the last code", ($realtime - last_publish_ns) / 1000.0));
        for (int i = 0; i < 6; i++) begin
            gain   = word_gain[i][15:0];
            offset = word_offset[i][15:0];
            #0.001;
            check($signed(temp_word) == expected_temp(code, code_win, word_gain[i], word_offset[i]),
                  $sformatf("temp word %0d for code %0d, code_win %0d, gain %0d, offset %0d, expected %0d",
                            $signed(temp_word), code, code_win, word_gain[i], word_offset[i],
                            expected_temp(code, code_win, word_gain[i], word_offset[i])));
        end
    endtask

    always @(code, code_win, done) begin
        #0.001;
        if (rst_n !== 1'b1) begin
            last_publish_ns = -1.0;
        end else if (done !== seen_done) begin
            published++;
            check_published();
            last_publish_ns = $realtime;
        end else begin
            check(code === seen_code && code_win === seen_win,
                  $sformatf("CODE or CODE_WIN changed to %0d, %0d without DONE", code, code_win));
        end
        seen_code = code;
        seen_win  = code_win;
        seen_done = done;
    end

    // Check that the model follows the power-down pin
    real  power_up_ns = -1.0;
    real  swap_change_ns = 0.0;
    bit   first_edge_a, first_edge_b;

    always @(swap) swap_change_ns = $realtime;

    always @(ana_en) begin
        #0.001;
        if (ana_en === 1'b1) begin
            power_up_ns  = $realtime - 0.001;
            first_edge_a = 1'b1;
            first_edge_b = 1'b1;
            check(vptat == vptat_volts && vref == vref_volts,
                  $sformatf("model gives V_PTAT %g V and V_REF %g V after power-up", vptat, vref));
        end else begin
            check(vptat == 0.0 && vref == 0.0 && clk_a === 1'b0 && clk_b === 1'b0,
                  "model voltages and clocks are 0 in power-down");
        end
    end

    // Ring periods. A period is judged only when both of its halves began
    // after the last swap, because each half takes the input at its own edge.
    real last_rise_a = -1.0;
    real last_rise_b = -1.0;

    task automatic check_ring(input bit channel_b, inout real last_rise, inout bit first_edge);
        real want;
        check(ana_en === 1'b1, $sformatf("ring %s rises in power-down", channel_b ? "B" : "A"));
        if (first_edge) begin
            check($realtime - power_up_ns > wake_ns - 2e-6 && $realtime - power_up_ns < wake_ns + 2e-6,
                  $sformatf("ring %s starts %0.6f ns after power-up", channel_b ? "B" : "A", $realtime - power_up_ns));
            first_edge = 1'b0;
        end else if (last_rise > swap_change_ns) begin
            if (channel_b) want = 1000.0 / ((swap === 1'b1) ? ptat_b_mhz : ref_b_mhz);
            else           want = 1000.0 / ((swap === 1'b1) ? ref_a_mhz : ptat_a_mhz);
            check($realtime - last_rise > want - 2e-6 && $realtime - last_rise < want + 2e-6,
                  $sformatf("ring %s period %0.6f ns, expected %0.6f ns", channel_b ? "B" : "A", $realtime - last_rise, want));
        end
        last_rise = $realtime;
    endtask

    always @(posedge clk_a) check_ring(1'b0, last_rise_a, first_edge_a);
    always @(posedge clk_b) check_ring(1'b1, last_rise_b, first_edge_b);

    // Wait for DONE, bounded in REF periods
    task automatic wait_done(input int periods, output bit seen);
        logic last_done;
        last_done = done;
        seen = 1'b0;
        fork
            begin
                wait (done !== last_done);
                seen = 1'b1;
            end
            #(periods * ref_period_ns() + wake_ns);
        join_any
        disable fork;
        #0.01;
    endtask

    task automatic conversions(input bit wide, input int count, input string what);
        bit seen;
        for (int n = 0; n < count; n++) begin
            wait_done(2 * ((wide ? 4096 : 256) + 128), seen);
            check(seen, $sformatf("%s: DONE toggles for conversion %0d", what, n));
            if (seen) check(code_win === wide, $sformatf("%s: conversion %0d reports code_win %b", what, n, code_win));
        end
    endtask

    // Measure the time between two codes of one window length
    task automatic window_period(input bit wide, output real period_ns);
        bit  seen;
        real start_ns;
        wait_done(2 * ((wide ? 4096 : 256) + 128), seen);
        start_ns = $realtime;
        wait_done(2 * ((wide ? 4096 : 256) + 128), seen);
        period_ns = $realtime - start_ns;
        check(seen, $sformatf("DONE toggles twice in the %0d-bit window", wide ? 12 : 8));
    endtask

    // Check the trim unit over every code, both windows
    task automatic sweep_trim_words();
        int mismatches;
        mismatches = 0;
        for (int i = 0; i < 6; i++) begin
            for (int wide = 0; wide < 2; wide++) begin
                for (int value = 0; value < 8192; value++) begin
                    sweep_code   = value[12:0];
                    sweep_win    = wide[0];
                    sweep_gain   = word_gain[i][15:0];
                    sweep_offset = word_offset[i][15:0];
                    #0.001;
                    if ($signed(sweep_temp) != expected_temp(value, wide[0], word_gain[i], word_offset[i])) begin
                        mismatches++;
                        if (mismatches <= 20)
                            $display("FAIL: temp word %0d for code %0d, code_win %0d, gain %0d, offset %0d, expected %0d",
                                     $signed(sweep_temp), value, wide, word_gain[i], word_offset[i],
                                     expected_temp(value, wide[0], word_gain[i], word_offset[i]));
                    end
                end
            end
        end
        check(mismatches == 0, $sformatf("%0d temp words differ from the trim formula over every code", mismatches));
    endtask

    bit   seen;
    real  period_8_ns, period_12_ns;
    logic [12:0] held_code;
    logic held_done, held_win;
    int   held_published;
    int   old_length;

    initial begin
        #0.1;
        $display("logic bench, case %s", case_name);

        // Reset with EN low
        #1.0;
        rst_n = 1'b0;
        #(200.0);
        check(code === 13'd0 && done === 1'b0 && code_win === 1'b0 && busy === 1'b0 && ana_en === 1'b0,
              "reset values of CODE, DONE, CODE_WIN, BUSY and ana_en");
        rst_n = 1'b1;
        #(300.0);

        if (case_name == "nominal") begin
            $display("trim words over every code");
            sweep_trim_words();

            $display("8-bit conversions");
            en = 1'b1;
            #0.01;
            check(ana_en === 1'b1, "ana_en follows EN without a clock");
            conversions(1'b0, 4, "8-bit");

            $display("12-bit conversions");
            win = 1'b1;
            conversions(1'b1, 3, "12-bit");

            $display("WIN 12 to 8 mid-window");
            #(1500 * ref_period_ns());
            win = 1'b0;
            conversions(1'b0, 2, "after WIN fell");

            $display("WIN 8 to 12 mid-window");
            #(100 * ref_period_ns());
            win = 1'b1;
            conversions(1'b1, 2, "after WIN rose");

            // Sweep a WIN edge across the end of a window, both directions
            window_period(1'b1, period_12_ns);
            win = 1'b0;
            conversions(1'b0, 1, "back to 8 bits");
            window_period(1'b0, period_8_ns);
            $display("window periods: %0.3f us at 12 bits, %0.3f us at 8 bits", period_12_ns / 1000.0, period_8_ns / 1000.0);

            $display("WIN edges near the end of a window");
            old_length = 0;
            for (int step = -6; step <= 6; step++) begin
                for (int direction = 0; direction < 2; direction++) begin
                    win = direction[0];
                    wait_done(2 * (4096 + 128), seen);
                    wait_done(2 * (4096 + 128), seen);
                    #((direction ? period_12_ns : period_8_ns) + (step + 0.3) * ref_period_ns());
                    win = ~win;
                    wait_done(2 * (4096 + 128), seen);
                    check(seen, $sformatf("DONE after a WIN edge at step %0d", step));
                    if (code_win !== win) old_length++;
                    wait_done(2 * (4096 + 128), seen);
                    check(seen && code_win === win,
                          $sformatf("WIN edge at step %0d: the second code has the new length", step));
                end
            end

            $display("%0d of 26 WIN edges let the open window finish", old_length);

            $display("EN falling near the end of a window");
            win = 1'b0;
            conversions(1'b0, 2, "before EN edges");
            for (int step = -8; step <= 8; step++) begin
                wait_done(2 * (256 + 128), seen);
                #(period_8_ns + step * 0.5 * ref_period_ns());
                held_published = published;
                en = 1'b0;
                #(20 * ref_period_ns());
                check(ana_en === 1'b0, $sformatf("EN step %0d: ana_en falls within 20 REF periods", step));
                check(busy === 1'b0, $sformatf("EN step %0d: BUSY low after EN falls", step));
                check(published <= held_published + 1, $sformatf("EN step %0d: at most one code after EN falls", step));
                held_code = code;
                held_done = done;
                held_win  = code_win;
                #(10000.0);
                check(code === held_code && done === held_done && code_win === held_win,
                      $sformatf("EN step %0d: CODE, DONE and CODE_WIN hold in power-down", step));
                en = 1'b1;
                wait_done(2 * (256 + 128), seen);
                check(seen, $sformatf("EN step %0d: DONE after EN returns", step));
            end

            $display("short EN pulses near the end of a window");
            for (int width = 1; width <= 6; width++) begin
                wait_done(2 * (256 + 128), seen);
                #(period_8_ns - 3 * ref_period_ns());
                en = 1'b0;
                #(width * ref_period_ns());
                en = 1'b1;
                wait_done(2 * (256 + 128), seen);
                check(seen, $sformatf("EN pulse of %0d periods: DONE after it", width));
                wait_done(2 * (256 + 128), seen);
                check(seen, $sformatf("EN pulse of %0d periods: next DONE", width));
            end

        end else if (case_name == "mismatch") begin
            $display("swap-averaged codes with ring B 3%% slow");
            en = 1'b1;
            conversions(1'b0, 3, "8-bit");
            win = 1'b1;
            conversions(1'b1, 3, "12-bit");

        end else if (case_name == "saturate") begin
            $display("saturation at 8191 in the 12-bit window");
            win = 1'b1;
            en = 1'b1;
            conversions(1'b1, 2, "12-bit saturated");
            check(code === 13'h1fff, $sformatf("code %0d saturates at 8191", code));
            $display("ratio 2.2 in the 8-bit window");
            win = 1'b0;
            conversions(1'b0, 3, "8-bit");
        end

        check(published > 0, "at least one code published");
        $display("case %s: %0d codes, %0d checks, %0d failed", case_name, published, checks, failures);
        $finish;
    end

endmodule
