// Production trim on the model at one corner: VCO at 79 GHz and 300 mVpp, 1 % count tolerance, then the picked
// code's band at 400 mVpp
`timescale 1ps/1fs

module search_tb;

    parameter MODEL_FILE = "model.par";

    localparam real VCO_GHZ = 79.0;
    localparam real SEARCH_MVPP = 300.0;
    localparam real BAND_MVPP = 400.0;
    localparam int  EXPECTED = 49375;
    localparam int  TOLERANCE = 494;
    localparam real CLOCK_PS = 10000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [16:0] count;
    logic        count_valid;
    logic [3:0]  trim;
    logic        window, done, found;
    logic [15:0] pass_map;
    logic        out_p, out_n;
    real         f_ghz = VCO_GHZ;
    real         a_mvpp = SEARCH_MVPP;

    always #(CLOCK_PS / 2) clk = ~clk;

    hatrex_model #(.PARAMETERS(MODEL_FILE)) macro (
        .f_ghz(f_ghz), .a_mvpp(a_mvpp), .trim(trim), .out_p(out_p), .out_n(out_n)
    );

    trim_search search (
        .clk(clk), .rst_n(rst_n), .start(start), .count(count), .count_valid(count_valid),
        .expected(17'(EXPECTED)), .tolerance(12'(TOLERANCE)),
        .trim(trim), .window(window), .done(done), .found(found), .pass_map(pass_map)
    );

    edge_counter counter (.clk(clk), .window(window), .divided(out_p), .count(count), .count_valid(count_valid));

    // run of passing codes
    task automatic longest_run(input logic [15:0] map, output int first, output int last);
        int length = 0, best = 0;
        first = -1;
        last = -1;
        for (int code = 0; code < 16; code++) begin
            length = map[code] ? length + 1 : 0;
            if (length > best) begin
                best = length;
                first = code - length + 1;
                last = code;
            end
        end
    endtask

    // least amplitude that divides at one frequency and code, to 0.1 mVpp
    function automatic real least_input(real ghz, int code);
        real hit = 1000.0, miss = 0.0;
        if (!macro.divides(ghz, hit, code)) return -1.0;
        while (hit - miss > 0.1)
            if (macro.divides(ghz, (hit + miss) / 2.0, code)) hit = (hit + miss) / 2.0;
            else miss = (hit + miss) / 2.0;
        return hit;
    endfunction

    realtime started;
    real     lower, upper, centre, untrimmed, f_max;
    int      first, last;

    initial begin
        repeat (5) @(posedge clk);
        rst_n <= 1'b1;
        repeat (5) @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        started = $realtime;
        start <= 1'b0;
        fork
            @(posedge done);
            begin
                #(30000 * CLOCK_PS);
                $fatal(1, "search_tb: no done within 30,000 cycles");
            end
        join_any
        disable fork;

        $display("# pass map, code 15 first: %b", pass_map);
        macro.band(BAND_MVPP, trim, lower, upper);
        centre = (lower + upper) / 2.0;
        $display("# band of the picked code at 400 mVpp: %.3f to %.3f GHz", lower, upper);
        macro.band(BAND_MVPP, 8, lower, upper);
        untrimmed = (lower + upper) / 2.0;
        $display("# band of code 8 at 400 mVpp: %.3f to %.3f GHz", lower, upper);
        f_max = 0.0;
        for (int code = 0; code < 16; code++) begin
            macro.band(BAND_MVPP, code, lower, upper);
            $display("# code %0d at 400 mVpp: %.3f to %.3f GHz", code, lower, upper);
            if (upper > f_max) f_max = upper;
        end
        for (int code = 0; code < 16; code++) begin
            macro.band(SEARCH_MVPP, code, lower, upper);
            $display("# code %0d at 300 mVpp: %.3f to %.3f GHz", code, lower, upper);
        end
        for (real ghz = 70.0; ghz <= 90.01; ghz += 1.0)
            $display("# picked code at %.1f GHz: least input %.1f mVpp", ghz, least_input(ghz, trim));
        longest_run(pass_map, first, last);

        $display("code = %0d", trim);
        $display("found = %0d", found);
        $display("search_us = %.4f", ($realtime - started) / 1.0e6);
        $display("centre_ghz = %.4f", centre);
        $display("centre_error_ghz = %.4f", centre > VCO_GHZ ? centre - VCO_GHZ : VCO_GHZ - centre);
        $display("centre_untrimmed_ghz = %.4f", untrimmed);
        $display("f_max_ghz = %.4f", f_max);
        $display("run_bounded = %0d", found && first > 0 && last < 15);
        $display("run_lean_ghz = %.4f", centre - VCO_GHZ);
        $display("least_input_mvpp = %.4f", least_input(VCO_GHZ, trim));
        $finish;
    end

endmodule
