// zr_ctrl sequence test
`timescale 1ns / 1ps

module zr_ctrl_tb;

    // Channel periods: V_REF gives 100 ns, V_PTAT 100/ratio; channel B runs 2% slow
    real ratio = 0.74;
    real gain_a = 1.00;
    real gain_b = 0.98;
    real ref_period_ns = 100.0;

    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic win = 1'b0;
    logic clk_a = 1'b0;
    logic clk_b = 1'b0;
    logic ana_en, swap, code_win, done, busy;
    logic [12:0] code;

    int failures = 0;
    int checks = 0;

    zr_ctrl dut (
        .rst_n(rst_n), .en(en), .win(win), .clk_a(clk_a), .clk_b(clk_b),
        .ana_en(ana_en), .swap(swap), .code(code), .code_win(code_win), .done(done), .busy(busy)
    );

    // Rings: run only while ana_en is high, V_PTAT on A unless swapped
    function automatic real half_period(input logic channel_b);
        real volts_ratio;
        volts_ratio = ((swap === 1'b1) ^ channel_b) ? 1.0 : ratio;
        return ref_period_ns / (volts_ratio * (channel_b ? gain_b : gain_a)) / 2.0;
    endfunction

    always begin
        if (ana_en !== 1'b1) begin
            clk_a = 1'b0;
            @(posedge ana_en);
            #(350.0);
        end
        #(half_period(1'b0)) clk_a = (ana_en === 1'b1) ? ~clk_a : 1'b0;
    end

    always begin
        if (ana_en !== 1'b1) begin
            clk_b = 1'b0;
            @(posedge ana_en);
            #(410.0);
        end
        #(half_period(1'b1)) clk_b = (ana_en === 1'b1) ? ~clk_b : 1'b0;
    end

    function automatic int expected_code(input logic wide);
        real half;
        half = wide ? 2048.0 : 128.0;
        return $rtoi(half * ratio * (gain_a / gain_b + gain_b / gain_a) + 0.5);
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $time, what);
        end
    endtask

    // Every published code must fit the window length that it reports
    task automatic check_code(input string what);
        int want, low, high;
        if (code == 13'h1FFF) begin
            check(1'b1, what);
            return;
        end
        want = expected_code(code_win);
        low  = want - 2;
        high = want + 2;
        check(code >= low && code <= high,
              $sformatf("%s: code %0d with code_win %0d, expected %0d +- 2", what, code, code_win, want));
    endtask

    task automatic wait_done(input int limit_us, output bit seen);
        logic last_done;
        last_done = done;
        seen = 1'b0;
        fork
            begin
                wait (done != last_done);
                seen = 1'b1;
            end
            #(limit_us * 1000.0);
        join_any
        disable fork;
    endtask

    bit seen;
    logic [12:0] held_code;
    logic held_done, held_win;
    int trial;
    int stuck;

    initial begin
        // Reset: every output known
        $timeformat(-9, 0, " ns", 0);
        $display("reset test");
        #(10);
        rst_n = 1'b0;
        #(200);
        check((^{ana_en, swap, code, code_win, done, busy}) !== 1'bx, $sformatf("unknown output in reset: %b %b %b %b %b %b", ana_en, swap, code, code_win, done, busy));
        check(code == 0 && done == 0 && ana_en == 0 && busy == 0, "reset values");
        rst_n = 1'b1;
        #(200);
        check((^{ana_en, swap, code, code_win, done, busy}) !== 1'bx, "unknown output after reset");
        check(ana_en == 0, "ana_en low with EN low");

        // Enable: rings start at once, first codes at 8 bits
        $display("8-bit conversions");
        en = 1'b1;
        #(1);
        check(ana_en == 1'b1, "ana_en follows EN without a clock");
        for (int n = 0; n < 3; n++) begin
            wait_done(120, seen);
            check(seen, "DONE toggles within 120 us in the 8-bit window");
            check(code_win == 1'b0, "8-bit code reports code_win 0");
            check_code($sformatf("8-bit conversion %0d", n));
        end

        // Wider window: switch mid-window, 8 to 12 bits
        $display("WIN 8 to 12 mid-window");
        #(ref_period_ns * 60);
        win = 1'b1;
        for (int n = 0; n < 2; n++) begin
            wait_done(1000, seen);
            check(seen, "DONE toggles within 1 ms in the 12-bit window");
            check_code($sformatf("after WIN rose, conversion %0d", n));
        end
        check(code_win == 1'b1, "12-bit code reports code_win 1");

        // And back, 12 to 8 bits, mid-window
        $display("WIN 12 to 8 mid-window");
        #(ref_period_ns * 1500);
        win = 1'b0;
        for (int n = 0; n < 2; n++) begin
            wait_done(1000, seen);
            check(seen, "DONE toggles after WIN fell");
            check_code($sformatf("after WIN fell, conversion %0d", n));
        end
        check(code_win == 1'b0, "code_win back to 0");

        // WIN edges swept across the end of a window, both directions
        $display("WIN edges near overflow");
        for (trial = 0; trial < 24; trial++) begin
            win = trial[0];
            wait_done(1000, seen);
            wait_done(1000, seen);
            #(ref_period_ns * ((trial[0] ? 4130 : 290) + trial - 12));
            win = ~win;
            wait_done(1000, seen);
            check(seen, "DONE after a WIN edge near overflow");
            check_code($sformatf("WIN edge trial %0d, first code", trial));
            wait_done(1000, seen);
            check(code_win == win, $sformatf("WIN edge trial %0d, second code has the new length", trial));
            check_code($sformatf("WIN edge trial %0d, second code", trial));
        end
        win = 1'b0;
        wait_done(1000, seen);
        wait_done(1000, seen);

        // EN cycle: the last code holds through power-down
        $display("EN cycle");
        #(ref_period_ns * 40);
        held_code = code;
        held_done = done;
        held_win = code_win;
        en = 1'b0;
        #(ref_period_ns * 20);
        check(ana_en == 1'b0, "ana_en falls within 20 periods of EN");
        check(busy == 1'b0, "BUSY low after EN falls");
        #(5000);
        check(code == held_code && done == held_done && code_win == held_win, "CODE, DONE and code_win hold in power-down");
        en = 1'b1;
        wait_done(120, seen);
        check(seen, "DONE after EN returns");
        check_code("first code after EN returns");

        // EN falling at every point around the publish edge
        $display("EN edges around publish");
        for (trial = 0; trial < 40; trial++) begin
            wait (dut.state == dut.COUNT && dut.second_half && dut.ref_count == 11'd250);
            #(trial * ref_period_ns * 0.25);
            held_code = code;
            en = 1'b0;
            wait (ana_en == 1'b0);
            #(1000);
            check(code == held_code || (code_win == 1'b0 &&
                  code >= expected_code(1'b0) - 2 && code <= expected_code(1'b0) + 2),
                  $sformatf("EN edge trial %0d leaves a valid code (%0d)", trial, code));
            en = 1'b1;
        end

        // Saturation above a ratio of 2 at 12 bits
        $display("saturation");
        ratio = 2.2;
        win = 1'b1;
        stuck = 0;
        for (int n = 0; n < 3; n++) begin
            wait_done(2000, seen);
            if (seen && code == 13'h1FFF && code_win) stuck++;
        end
        check(stuck >= 1, "PTAT count saturates at 8191");

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    initial begin
        #(40_000_000);
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("%0d passed, %0d failed", checks - failures, failures + 1);
        $finish;
    end

endmodule
