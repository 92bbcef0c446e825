// ZARIN-RATIO analog model test
`timescale 1ns / 1fs

module zr_model_tb;

    logic pd_n = 1'b0;
    logic swap = 1'b0;
    real  temp_c = 27.0;
    logic clk_a, clk_b;
    real  vptat, vref;

    zr_analog_model analog (
        .pd_n(pd_n), .swap(swap), .temp_c(temp_c),
        .clk_a(clk_a), .clk_b(clk_b), .vptat(vptat), .vref(vref)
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

    // Closed form behind the table case file
    function automatic real vptat_expected(input real temp);
        real d;
        d = temp - 27.0;
        return 0.24 + 8e-4 * d + 2e-7 * d * d;
    endfunction

    function automatic real vref_expected(input real temp);
        real d;
        d = temp - 27.0;
        return 0.30 - 1e-5 * d + 1e-7 * d * d;
    endfunction

    function automatic real mhz_expected(input bit channel_b, input real volts, input real temp);
        real d, shift, power_a, power_low, power_high;
        d          = temp - 27.0;
        shift      = 0.002 * d - 1e-5 * d * d;
        power_a    = 0.85 + 0.001 * d + 2e-6 * d * d;
        power_low  = 0.9 - 0.0005 * d;
        power_high = 0.75 + 0.0015 * d - 3e-6 * d * d;
        if (!channel_b) return $exp($ln(30.0) + shift + power_a * $ln(volts));
        return $exp($ln(28.0) + shift + power_low * $ln(0.2)
                    + ((volts <= 0.2) ? power_low : power_high) * $ln(volts / 0.2));
    endfunction

    // Rising edges of each ring
    real rise_a [$];
    real rise_b [$];

    int  count_a = 0;
    int  count_b = 0;

    always @(posedge clk_a) begin
        rise_a.push_back($realtime);
        count_a = rise_a.size();
    end

    always @(posedge clk_b) begin
        rise_b.push_back($realtime);
        count_b = rise_b.size();
    end

    task automatic clear_edges();
        rise_a.delete();
        rise_b.delete();
        count_a = 0;
        count_b = 0;
    endtask

    // Period of each ring at one temperature and swap state
    task automatic check_periods(input real temp, input bit swapped);
        real volts_a, volts_b, want_a, want_b, got_a, got_b;
        temp_c = temp;
        swap   = swapped;

        // Let the edge in flight pass, then measure the next full period
        clear_edges();
        wait (count_a >= 3 && count_b >= 3);
        volts_a = swapped ? vref_expected(temp) : vptat_expected(temp);
        volts_b = swapped ? vptat_expected(temp) : vref_expected(temp);
        want_a  = 1000.0 / mhz_expected(1'b0, volts_a, temp);
        want_b  = 1000.0 / mhz_expected(1'b1, volts_b, temp);
        got_a   = rise_a[2] - rise_a[1];
        got_b   = rise_b[2] - rise_b[1];
        check(got_a > want_a * (1.0 - 1e-6) && got_a < want_a * (1.0 + 1e-6),
              $sformatf("ring A at %g C, swap %0d: period %0.6f ns, expected %0.6f ns", temp, swapped, got_a, want_a));
        check(got_b > want_b * (1.0 - 1e-6) && got_b < want_b * (1.0 + 1e-6),
              $sformatf("ring B at %g C, swap %0d: period %0.6f ns, expected %0.6f ns", temp, swapped, got_b, want_b));
        check(vptat > vptat_expected(temp) - 1e-12 && vptat < vptat_expected(temp) + 1e-12 &&
              vref > vref_expected(temp) - 1e-12 && vref < vref_expected(temp) + 1e-12,
              $sformatf("V_PTAT %g V and V_REF %g V at %g C", vptat, vref, temp));
    endtask

    real temps [8] = '{27.0, -20.0, 85.0, 0.0, 50.0, 70.0, -40.0, 100.0};
    real start_ns, want_ns;
    int  edges_before;

    initial begin
        $display("model test");

        // Power-down
        #(1000.0);
        check(clk_a === 1'b0 && clk_b === 1'b0 && vptat == 0.0 && vref == 0.0 && count_a == 0,
              "clocks and voltages are 0 with pd_n low");

        // Wake-up delay of 7.5 us
        $display("wake-up");
        start_ns = $realtime;
        pd_n = 1'b1;
        #0.001;
        check(vptat > 0.2399999 && vptat < 0.2400001 && vref > 0.2999999 && vref < 0.3000001,
              $sformatf("V_PTAT %g V and V_REF %g V at 27 C after power-up", vptat, vref));
        wait (count_a > 0 && count_b > 0);
        check(rise_a[0] - start_ns > 7500.0 - 2e-6 && rise_a[0] - start_ns < 7500.0 + 2e-6,
              $sformatf("ring A starts %0.6f ns after pd_n", rise_a[0] - start_ns));
        check(rise_b[0] - start_ns > 7500.0 - 2e-6 && rise_b[0] - start_ns < 7500.0 + 2e-6,
              $sformatf("ring B starts %0.6f ns after pd_n", rise_b[0] - start_ns));

        // Table temperatures, points between them and beyond, both swap states
        $display("periods against temperature and swap");
        foreach (temps[i]) begin
            check_periods(temps[i], 1'b0);
            check_periods(temps[i], 1'b1);
        end

        // A thousand periods with no drift from rounding the edges to 1 fs
        $display("edge timing over 1000 periods");
        temp_c = 61.3;
        swap   = 1'b0;
        clear_edges();
        wait (count_a >= 2);
        start_ns = rise_a[1];
        wait (count_a >= 1002);
        want_ns = 1000.0 * 1000.0 / mhz_expected(1'b0, vptat_expected(61.3), 61.3);
        check(rise_a[1001] - start_ns > want_ns - 2e-6 && rise_a[1001] - start_ns < want_ns + 2e-6,
              $sformatf("1000 periods of ring A last %0.6f ns, expected %0.6f ns", rise_a[1001] - start_ns, want_ns));

        // Power-down stops both rings at once, and the next wake-up waits again
        $display("power-down and restart");
        wait (clk_a === 1'b1);
        #(1.0);
        pd_n = 1'b0;
        #0.001;
        check(clk_a === 1'b0 && clk_b === 1'b0 && vptat == 0.0 && vref == 0.0, "pd_n low stops the rings at once");
        edges_before = count_a + count_b;
        #(3000.0);
        check(count_a + count_b == edges_before, "no ring edge in power-down");
        clear_edges();
        start_ns = $realtime;
        pd_n = 1'b1;
        wait (count_a > 0 && count_b > 0);
        check(rise_a[0] - start_ns > 7500.0 - 2e-6 && rise_a[0] - start_ns < 7500.0 + 2e-6,
              $sformatf("ring A restarts %0.6f ns after pd_n", rise_a[0] - start_ns));

        $display("model test: %0d checks, %0d failed", checks, failures);
        $finish;
    end

    // Stop a run whose rings never arrive
    initial begin
        #(20_000_000.0);
        failures++;
        $display("FAIL: model test still waiting for ring edges after 20 ms");
        $display("model test: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
