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

    // Parameters read from the file
    real wake_us;
    real vptat_coeff [3];
    real vref_coeff [3];
    int  temp_count;
    int  input_count;
    real table_temp [MAX_TEMPS];
    real table_input [MAX_INPUTS];
    real log_freq_a [MAX_TEMPS * MAX_INPUTS];
    real log_freq_b [MAX_TEMPS * MAX_INPUTS];
    bit  ready = 1'b0;

    // Parser state
    string params_path;
    string words [$];
    int    line_number;

    // Split a line into words, dropping any comment
    task automatic split_words(input string line);
        string word;
        byte   character;
        words.delete();
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (character == "#") break;
            if (character == " " || character == "\t" || character == "\n" || character == 8'd13) begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(character)};
            end
        end
        if (word.len() > 0) words.push_back(word);
    endtask

    task automatic read_number(input int index, output real value);
        string word, rest;
        rest = "";
        word = words[index];
        if ($sscanf(word, "%f%s", value, rest) != 1)
            $fatal(1, "zr_analog_model: %s line %0d: '%s' is not a number", params_path, line_number, word);
    endtask

    task automatic read_count(input int low, input int high, output int count);
        string item, word, rest;
        item = words[0];
        rest = "";
        word = "";
        if (words.size() > 1) word = words[1];
        if ($sscanf(word, "%d%s", count, rest) != 1 || count < low || count > high)
            $fatal(1, "zr_analog_model: %s line %0d: %s needs a count from %0d to %0d",
                   params_path, line_number, item, low, high);
    endtask

    task automatic expect_words(input int count);
        string item;
        item = words[0];
        if (words.size() != count)
            $fatal(1, "zr_analog_model: %s line %0d: %s takes %0d values, found %0d",
                   params_path, line_number, item, count - 1, words.size() - 1);
    endtask

    // Read one frequency row, in the order of the table temperatures
    task automatic read_row(input bit channel_b, inout int rows);
        string item;
        real   temp, mhz;
        item = words[0];
        if (temp_count == 0 || input_count == 0)
            $fatal(1, "zr_analog_model: %s line %0d: %s before temps and inputs", params_path, line_number, item);
        if (rows >= temp_count)
            $fatal(1, "zr_analog_model: %s line %0d: more %s lines than temperatures", params_path, line_number, item);
        expect_words(input_count + 2);
        read_number(1, temp);
        if (temp != table_temp[rows])
            $fatal(1, "zr_analog_model: %s line %0d: %s at %g C, expected %g C",
                   params_path, line_number, item, temp, table_temp[rows]);
        for (int i = 0; i < input_count; i++) begin
            read_number(i + 2, mhz);
            if (mhz <= 0.0)
                $fatal(1, "zr_analog_model: %s line %0d: frequency %g MHz", params_path, line_number, mhz);
            if (channel_b) log_freq_b[rows * MAX_INPUTS + i] = $ln(mhz);
            else           log_freq_a[rows * MAX_INPUTS + i] = $ln(mhz);
        end
        rows++;
    endtask

    task automatic read_params;
        real   value;
        string item;
        int    file, count;
        int    rows_a, rows_b;
        bit    have_wake, have_vptat, have_vref;
        string line;

        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "zr_analog_model: +model_params=<file> is missing");
        file = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "zr_analog_model: can't open %s", params_path);

        temp_count  = 0;
        input_count = 0;
        rows_a      = 0;
        rows_b      = 0;
        have_wake   = 1'b0;
        have_vptat  = 1'b0;
        have_vref   = 1'b0;
        line_number = 0;

        while ($fgets(line, file) != 0) begin
            line_number++;
            split_words(line);
            if (words.size() == 0) continue;

            item = words[0];
            if (item == "wake_us") begin
                expect_words(2);
                read_number(1, wake_us);
                if (wake_us < 0.0)
                    $fatal(1, "zr_analog_model: %s line %0d: negative wake_us", params_path, line_number);
                have_wake = 1'b1;
            end else if (item == "vptat") begin
                expect_words(4);
                for (int i = 0; i < 3; i++) begin
                    read_number(i + 1, value);
                    vptat_coeff[i] = value;
                end
                have_vptat = 1'b1;
            end else if (item == "vref") begin
                expect_words(4);
                for (int i = 0; i < 3; i++) begin
                    read_number(i + 1, value);
                    vref_coeff[i] = value;
                end
                have_vref = 1'b1;
            end else if (item == "temps") begin
                read_count(1, MAX_TEMPS, count);
                expect_words(count + 2);
                for (int i = 0; i < count; i++) begin
                    read_number(i + 2, value);
                    table_temp[i] = value;
                    if (i > 0 && table_temp[i] <= table_temp[i - 1])
                        $fatal(1, "zr_analog_model: %s line %0d: temperatures must rise", params_path, line_number);
                end
                temp_count = count;
            end else if (item == "inputs") begin
                read_count(2, MAX_INPUTS, count);
                expect_words(count + 2);
                for (int i = 0; i < count; i++) begin
                    read_number(i + 2, value);
                    table_input[i] = value;
                    if (table_input[i] <= 0.0 || (i > 0 && table_input[i] <= table_input[i - 1]))
                        $fatal(1, "zr_analog_model: %s line %0d: inputs must be positive and rise",
                               params_path, line_number);
                end
                input_count = count;
            end else if (item == "freq_a") begin
                read_row(1'b0, rows_a);
            end else if (item == "freq_b") begin
                read_row(1'b1, rows_b);
            end else begin
                $fatal(1, "zr_analog_model: %s line %0d: unknown item '%s'", params_path, line_number, item);
            end
        end
        $fclose(file);

        if (!have_wake || !have_vptat || !have_vref || temp_count == 0 || input_count == 0)
            $fatal(1, "zr_analog_model: %s lacks one of wake_us, vptat, vref, temps, inputs", params_path);
        if (rows_a != temp_count || rows_b != temp_count)
            $fatal(1, "zr_analog_model: %s has %0d freq_a and %0d freq_b lines for %0d temperatures",
                   params_path, rows_a, rows_b, temp_count);
    endtask

    // Evaluate V_PTAT and V_REF, quadratic about 27 C
    function automatic real quadratic(input real c0, input real c1, input real c2, input real temp);
        real delta;
        delta = temp - 27.0;
        return c0 + c1 * delta + c2 * delta * delta;
    endfunction

    function automatic real vptat_at(input real temp);
        return quadratic(vptat_coeff[0], vptat_coeff[1], vptat_coeff[2], temp);
    endfunction

    function automatic real vref_at(input real temp);
        return quadratic(vref_coeff[0], vref_coeff[1], vref_coeff[2], temp);
    endfunction

    // Interpolate ln f in ln V at one table temperature, end segments extended
    function automatic real log_freq_row(input bit channel_b, input int row, input real volts);
        int  segment;
        real x0, x1, y0, y1;
        segment = 0;
        while (segment < input_count - 2 && volts > table_input[segment + 1]) segment++;
        x0 = $ln(table_input[segment]);
        x1 = $ln(table_input[segment + 1]);
        y0 = channel_b ? log_freq_b[row * MAX_INPUTS + segment]     : log_freq_a[row * MAX_INPUTS + segment];
        y1 = channel_b ? log_freq_b[row * MAX_INPUTS + segment + 1] : log_freq_a[row * MAX_INPUTS + segment + 1];
        return y0 + (y1 - y0) * ($ln(volts) - x0) / (x1 - x0);
    endfunction

    // Interpolate ln f in temperature by the Lagrange polynomial through every row
    function automatic real frequency_mhz(input bit channel_b, input real volts, input real temp);
        real log_freq, weight;
        log_freq = 0.0;
        for (int k = 0; k < temp_count; k++) begin
            weight = 1.0;
            for (int j = 0; j < temp_count; j++)
                if (j != k) weight = weight * (temp - table_temp[j]) / (table_temp[k] - table_temp[j]);
            log_freq = log_freq + weight * log_freq_row(channel_b, k, volts);
        end
        return $exp(log_freq);
    endfunction

    // Take a ring's half period from its input at this edge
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

    // Read the parameters at time 0
    initial begin
        read_params();
        ready = 1'b1;
    end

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
