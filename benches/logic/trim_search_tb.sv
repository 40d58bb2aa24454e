// Self-checking bench of the trim search around the real-number model and the tester's counter
`timescale 1ps/1fs

module trim_search_tb;

    localparam int CASES = 14;
    localparam int STALLED = 7;
    localparam int CODES = 16;
    localparam int SETTLE_CYCLES = 200;
    localparam int WINDOW_CYCLES = 1000;
    localparam int CODE_CYCLES = 1216;
    localparam int SEARCH_CYCLES = 19488;
    localparam int TIMEOUT_CYCLES = SEARCH_CYCLES + 2000;

    // a stalled regen's chain running free at 79 GHz / 13.19, a case for the logic and not the circuit's rate
    localparam real FREE_RUNNING_HALF_PS = 13.19 / 79.0 * 1.0e3 / 2.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [16:0] expected = '0;
    logic [11:0] tolerance = '0;
    logic [16:0] count, prompt_count, late_count, missing_count;
    logic        count_valid, prompt_valid, late_valid, missing_valid;
    int          reply_cycles = 2;
    logic [3:0]  trim;
    logic        window, done, found;
    logic [15:0] pass_map;
    logic [22:0] outputs;

    int          selected = 0;
    real         f_ghz = 0.0;
    real         a_mvpp = 0.0;
    logic [CASES-1:0] model_out;
    bit          chain_runs_free = 1'b0;
    bit          regen_stalled;
    logic        free_running = 1'b0;
    logic        divided;

    int first = 0, last = CASES - 1;
    int failures = 0;
    int cases_run = 0, cases_wanted;

    always #5000 clk = ~clk;

    trim_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .count(count),
        .count_valid(count_valid),
        .expected(expected),
        .tolerance(tolerance),
        .trim(trim),
        .window(window),
        .done(done),
        .found(found),
        .pass_map(pass_map)
    );

    // The tester's counter replies 2 cycles after the window as in production, in the slot's last cycle, or one
    // cycle after the slot. Only the counter in use sees the divided output, to save its events.
    edge_counter #(.REPLY_DELAY(2)) prompt_counter (
        .clk(clk), .window(window), .divided(reply_cycles == 2 && divided),
        .count(prompt_count), .count_valid(prompt_valid));
    edge_counter #(.REPLY_DELAY(15)) late_counter (
        .clk(clk), .window(window), .divided(reply_cycles == 15 && divided),
        .count(late_count), .count_valid(late_valid));
    edge_counter #(.REPLY_DELAY(16)) missing_counter (
        .clk(clk), .window(window), .divided(reply_cycles == 16 && divided),
        .count(missing_count), .count_valid(missing_valid));

    always @* begin
        case (reply_cycles)
            15:      {count, count_valid} = {late_count, late_valid};
            16:      {count, count_valid} = {missing_count, missing_valid};
            2:       {count, count_valid} = {prompt_count, prompt_valid};
            default: {count, count_valid} = 'x;
        endcase
    end

    // One model per case, each reading its own file. Only the selected one sees the VCO, so the others stay
    // still and cost no events.
    hatrex_model #(.PARAMETERS("tests/cases/logic_full_run.par")) full_run (
        .f_ghz(selected == 0 ? f_ghz : 0.0), .a_mvpp(selected == 0 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[0]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_no_pass.par")) no_pass (
        .f_ghz(selected == 1 ? f_ghz : 0.0), .a_mvpp(selected == 1 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[1]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_single.par")) single (
        .f_ghz(selected == 2 ? f_ghz : 0.0), .a_mvpp(selected == 2 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[2]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_even_low.par")) even_low (
        .f_ghz(selected == 3 ? f_ghz : 0.0), .a_mvpp(selected == 3 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[3]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_late_reply.par")) late_reply (
        .f_ghz(selected == 4 ? f_ghz : 0.0), .a_mvpp(selected == 4 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[4]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_equal_runs.par")) equal_runs (
        .f_ghz(selected == 5 ? f_ghz : 0.0), .a_mvpp(selected == 5 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[5]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_off_frequency.par")) off_frequency (
        .f_ghz(selected == 6 ? f_ghz : 0.0), .a_mvpp(selected == 6 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[6]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_stalled.par")) stalled (
        .f_ghz(selected == 7 ? f_ghz : 0.0), .a_mvpp(selected == 7 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[7]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_even_run.par")) even_run (
        .f_ghz(selected == 8 ? f_ghz : 0.0), .a_mvpp(selected == 8 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[8]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_exact.par")) exact (
        .f_ghz(selected == 9 ? f_ghz : 0.0), .a_mvpp(selected == 9 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[9]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_odd_run.par")) odd_run (
        .f_ghz(selected == 10 ? f_ghz : 0.0), .a_mvpp(selected == 10 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[10]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_drift.par")) drift (
        .f_ghz(selected == 11 ? f_ghz : 0.0), .a_mvpp(selected == 11 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[11]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_even_high.par")) even_high (
        .f_ghz(selected == 12 ? f_ghz : 0.0), .a_mvpp(selected == 12 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[12]), .out_n());

    hatrex_model #(.PARAMETERS("tests/cases/logic_no_reply.par")) no_reply (
        .f_ghz(selected == 13 ? f_ghz : 0.0), .a_mvpp(selected == 13 ? a_mvpp : 0.0), .trim(trim),
        .out_p(model_out[13]), .out_n());

    // The stalled case alone lets its ECL chain run free, so the counter sees the chain's own rate on every
    // code that its model does not divide.
    always begin
        if (chain_runs_free) #(FREE_RUNNING_HALF_PS) free_running = ~free_running;
        else @(chain_runs_free);
    end

    always @(chain_runs_free, f_ghz, a_mvpp, trim)
        regen_stalled = chain_runs_free && !$isunknown(trim) && !stalled.divides(f_ghz, a_mvpp, trim);

    always @* divided = regen_stalled ? free_running : model_out[selected];

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    task automatic run_case(
        input string       name,
        input int          index,
        input real         f_start_ghz,
        input real         f_end_ghz,
        input real         mvpp,
        input int          expected_count,
        input int          tolerance_count,
        input int          reply,
        input logic [3:0]  want_trim,
        input logic        want_found,
        input logic [15:0] want_map
    );
        int  elapsed, windows, high_cycles, counts[CODES];
        bit  was_high, trim_wrong, unknown_seen, finished;

        if (index < first || index > last) return;
        cases_run++;

        selected = index;
        f_ghz = f_start_ghz;
        a_mvpp = mvpp;
        expected = expected_count;
        tolerance = tolerance_count;
        reply_cycles = reply;
        chain_runs_free = index == STALLED;
        foreach (counts[code]) counts[code] = -1;

        // start, sampled by the next rising edge
        @(negedge clk) start = 1'b1;
        @(posedge clk);
        @(negedge clk) start = 1'b0;
        elapsed = 0;
        if (done !== 1'b0) fail($sformatf("%s: done still high after the start edge", name));

        windows = 0;
        high_cycles = 0;
        was_high = 1'b0;
        trim_wrong = 1'b0;
        unknown_seen = 1'b0;
        finished = 1'b0;

        // one pass a cycle, sampled at the falling edge
        while (!finished && elapsed < TIMEOUT_CYCLES) begin
            @(posedge clk);
            @(negedge clk);
            elapsed++;
            f_ghz = f_start_ghz + (f_end_ghz - f_start_ghz) * elapsed / SEARCH_CYCLES;

            // Icarus 13 gets $isunknown of a concatenation wrong from its second call, so it is given a variable
            outputs = {trim, window, done, found, pass_map};
            if ($isunknown(outputs) && !unknown_seen) begin
                fail($sformatf("%s: unknown output %b after %0d cycles", name, outputs, elapsed));
                unknown_seen = 1'b1;
            end

            if (count_valid === 1'b1 && windows > 0) counts[windows - 1] = count;

            if (window === 1'b1) begin
                if (!was_high) begin
                    windows++;
                    high_cycles = 0;
                    trim_wrong = 1'b0;
                    if (elapsed != (windows - 1) * CODE_CYCLES + SETTLE_CYCLES)
                        fail($sformatf("%s: window %0d opens %0d cycles after start, want %0d", name, windows,
                                       elapsed, (windows - 1) * CODE_CYCLES + SETTLE_CYCLES));
                end
                high_cycles++;
                if (trim !== windows - 1 && !trim_wrong) begin
                    fail($sformatf("%s: trim reads %0d in window %0d, want %0d", name, trim, windows, windows - 1));
                    trim_wrong = 1'b1;
                end
            end else if (was_high && high_cycles != WINDOW_CYCLES) begin
                fail($sformatf("%s: window %0d high for %0d cycles, want %0d", name, windows, high_cycles,
                               WINDOW_CYCLES));
            end
            was_high = window === 1'b1;

            finished = done === 1'b1;
        end

        // results
        if (!finished) begin
            fail($sformatf("%s: no done within %0d cycles", name, TIMEOUT_CYCLES));
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
        end else begin
            if (elapsed != SEARCH_CYCLES)
                fail($sformatf("%s: done %0d cycles after the start edge, want %0d", name, elapsed, SEARCH_CYCLES));
            if (trim !== want_trim) fail($sformatf("%s: trim %0d, want %0d", name, trim, want_trim));
            if (found !== want_found) fail($sformatf("%s: found %b, want %b", name, found, want_found));
            if (pass_map !== want_map) begin
                fail($sformatf("%s: pass_map %h, want %h", name, pass_map, want_map));
                for (int code = 0; code < CODES; code++)
                    if (pass_map[code] !== want_map[code])
                        $display("     code %0d counted %0d against %0d within %0d", code, counts[code],
                                 expected_count, tolerance_count);
            end
        end
        if (was_high) fail($sformatf("%s: window %0d still open at the end", name, windows));
        if (windows != CODES) fail($sformatf("%s: %0d windows, want %0d", name, windows, CODES));

        chain_runs_free = 1'b0;
    endtask

    // +first and +last pick a range of cases
    initial begin
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("last=%d", last));
        if (first < 0 || last >= CASES || first > last)
            $fatal(1, "trim_search_tb: no cases from %0d to %0d", first, last);
        cases_wanted = last - first + 1;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // The cases with a tolerance of 0 or 1 run at 80 GHz, where the model's half period of 100 ps is exact in
        // its 1 fs steps. At 79 GHz it rounds to 101.266 ps, a window then holds 49,374.9 periods, and such a
        // tight code would pass or fail with the phase.
        //        name             index  VCO from, to (GHz)  mVpp   expected  tolerance  reply  trim   found  pass_map
        run_case("full_run",       0,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd8,  1'b1,  16'hffff);
        run_case("no_pass",        1,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd8,  1'b0,  16'h0000);
        run_case("single",         2,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd13, 1'b1,  16'h2000);
        run_case("even_low",       3,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd0,  1'b1,  16'h0003);
        run_case("late_reply",     4,    80.0,   80.0,        300.0, 50001,    1,         15,    4'd8,  1'b1,  16'h0180);
        run_case("equal_runs",     5,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd4,  1'b1,  16'h1818);
        run_case("off_frequency",  6,    79.079, 79.079,      300.0, 49375,    494,       2,     4'd7,  1'b1,  16'h00c0);
        run_case("stalled",        7,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd4,  1'b1,  16'h0018);
        run_case("even_run",       8,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd10, 1'b1,  16'h0600);
        run_case("exact",          9,    80.0,   80.0,        300.0, 50000,    0,         2,     4'd3,  1'b1,  16'h000c);
        run_case("odd_run",       10,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd6,  1'b1,  16'h00e0);
        run_case("drift",         11,    79.0,   78.605,      300.0, 49375,    494,       2,     4'd13, 1'b1,  16'h3000);
        run_case("even_high",     12,    79.0,   79.0,        300.0, 49375,    494,       2,     4'd15, 1'b1,  16'hc000);
        run_case("no_reply",      13,    79.0,   79.0,        300.0, 49375,    494,       16,    4'd8,  1'b0,  16'h0000);

        if (cases_run != cases_wanted) fail($sformatf("%0d of %0d cases ran", cases_run, cases_wanted));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
