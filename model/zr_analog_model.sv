// ZARIN-RATIO analog core model
`timescale 1ns / 1fs

module zr_analog_model (
    input  logic pd_n,
    input  logic swap,
    input  real  temp_c,
    output logic clk_a,
    output logic clk_b,
    output real  vptat,
    output real  vref
);

    localparam int MAX_TEMPS  = 8;
    localparam int MAX_INPUTS = 16;

    // Parameters of one corner
    real wake_us;
    real vptat_coeff [3];
    real vref_coeff [3];
    int  temp_count;
    int  input_count;
    real table_temp [MAX_TEMPS];
    real table_input [MAX_INPUTS];
    real freq_a [MAX_TEMPS][MAX_INPUTS];
    real freq_b [MAX_TEMPS][MAX_INPUTS];
    bit  ready = 1'b0;

    // Stop on a table that the interpolation can't use. An entry that the include
    // never set is 0 MHz, so a missing row or point stops here too.
    task automatic check_table;
        if (temp_count < 1 || temp_count > MAX_TEMPS || input_count < 2 || input_count > MAX_INPUTS)
            $fatal(1, "zr_analog_model: table of %0d temperatures and %0d inputs", temp_count, input_count);
        for (int row = 0; row < temp_count; row++)
            for (int column = 0; column < input_count; column++) begin
                if (freq_a[row][column] <= 0.0)
                    $fatal(1, "zr_analog_model: ring A at %g C and %g V has %g MHz",
                           table_temp[row], table_input[column], freq_a[row][column]);
                if (freq_b[row][column] <= 0.0)
                    $fatal(1, "zr_analog_model: ring B at %g C and %g V has %g MHz",
                           table_temp[row], table_input[column], freq_b[row][column]);
            end
    endtask

    // Fill the parameters at time 0
    initial begin
        `include "zr_model_params.svh"
        check_table();
        ready = 1'b1;
    end

    // V_PTAT and V_REF, quadratic about 27 C
    function automatic real vptat_at(input real temp);
        return vptat_coeff[0] + vptat_coeff[1] * (temp - 27.0) + vptat_coeff[2] * (temp - 27.0) ** 2;
    endfunction

    function automatic real vref_at(input real temp);
        return vref_coeff[0] + vref_coeff[1] * (temp - 27.0) + vref_coeff[2] * (temp - 27.0) ** 2;
    endfunction

    // ln f at one table temperature, linear in ln V, end segments extended
    function automatic real log_freq_row(input bit channel_b, input int row, input real volts);
        int  segment;
        real low, high;
        segment = 0;
        while (segment < input_count - 2 && volts > table_input[segment + 1]) segment++;
        low  = $ln(channel_b ? freq_b[row][segment]     : freq_a[row][segment]);
        high = $ln(channel_b ? freq_b[row][segment + 1] : freq_a[row][segment + 1]);
        return low + (high - low) * $ln(volts / table_input[segment])
                     / $ln(table_input[segment + 1] / table_input[segment]);
    endfunction

    // ln f in temperature by the Lagrange polynomial through every table row
    function automatic real frequency_mhz(input bit channel_b, input real volts, input real temp);
        real log_freq, weight;
        log_freq = 0.0;
        for (int row = 0; row < temp_count; row++) begin
            weight = 1.0;
            for (int other = 0; other < temp_count; other++)
                if (other != row) weight = weight * (temp - table_temp[other]) / (table_temp[row] - table_temp[other]);
            log_freq = log_freq + weight * log_freq_row(channel_b, row, volts);
        end
        return $exp(log_freq);
    endfunction

    // Half period of a ring from the input that swap gives it now
    function automatic real half_period_ns(input bit channel_b);
        real volts;
        volts = ((swap === 1'b1) ^ channel_b) ? vref_at(temp_c) : vptat_at(temp_c);
        if (volts <= 0.0)
            $fatal(1, "zr_analog_model: ring %s input %g V at %g C", channel_b ? "B" : "A", volts, temp_c);
        return 500.0 / frequency_mhz(channel_b, volts, temp_c);
    endfunction

    // Run one ring from its wake-up edge on. The edge time is kept as a
    // real so that rounding each delay to the time precision never adds up.
    task automatic oscillate(input bit channel_b);
        real edge_time;
        edge_time = $realtime + wake_us * 1000.0;
        forever begin
            #(edge_time - $realtime);
            if (channel_b) clk_b = ~clk_b;
            else           clk_a = ~clk_a;
            edge_time = edge_time + half_period_ns(channel_b);
        end
    endtask

    // Drive the generator outputs
    always @(pd_n, temp_c, ready) begin
        if (ready && pd_n === 1'b1) begin
            vptat = vptat_at(temp_c);
            vref  = vref_at(temp_c);
        end else begin
            vptat = 0.0;
            vref  = 0.0;
        end
    end

    // Run the rings, held low whenever pd_n is not high
    always begin
        clk_a = 1'b0;
        wait (ready && pd_n === 1'b1);
        fork
            oscillate(1'b0);
            wait (pd_n !== 1'b1);
        join_any
        disable fork;
    end

    always begin
        clk_b = 1'b0;
        wait (ready && pd_n === 1'b1);
        fork
            oscillate(1'b1);
            wait (pd_n !== 1'b1);
        join_any
        disable fork;
    end

endmodule
