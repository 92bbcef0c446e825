// zr_trim case test

module zr_trim_tb;

    logic [12:0] code;
    logic        code_win;
    logic [15:0] gain;
    logic [15:0] offset;
    logic [15:0] temp;

    string path;
    int    file;
    int    checks = 0;
    int    failures = 0;

    zr_trim dut (.code(code), .code_win(code_win), .gain(gain), .offset(offset), .temp(temp));

    task automatic check_cases();
        string line;
        int    line_number = 0;
        int    fields;
        int    code_value, win_value, gain_value, offset_value, expected;

        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;

            fields = $sscanf(line, "%d %d %d %d %d", code_value, win_value, gain_value, offset_value, expected);
            checks++;
            if (fields != 5) begin
                $display("FAIL: line %0d is not a case: %s", line_number, line);
                failures++;
                continue;
            end

            // Apply the inputs and compare after they settle
            code     = 13'(code_value);
            code_win = 1'(win_value);
            gain     = 16'(gain_value);
            offset   = 16'(offset_value);
            #1;
            if (temp !== 16'(expected)) begin
                $display("FAIL: line %0d, code %0d, CODE_WIN %0d, gain %0d, offset %0d: temp %0d, expected %0d",
                         line_number, code_value, win_value, gain_value, offset_value,
                         $signed(temp), expected);
                failures++;
            end
            if (checks % 100 == 0) $display("%0d cases checked", checks);
        end
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/trim_cases.txt";
        $display("reading %s", path);

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("FAIL: cannot open %s", path);
        end else begin
            check_cases();
            $fclose(file);
        end

        // Count a missing or empty file as a failure
        if (checks == 0) begin
            $display("FAIL: no cases checked");
            checks++;
            failures++;
        end

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
