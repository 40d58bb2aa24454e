// Trim search on the model at 79 GHz and 300 mVpp with the counter's reply taken from the model's own condition,
// then the band of every code at 400 mVpp
`timescale 1ps/1fs

module shift_tb;

    parameter MODEL_FILE = "model.par";

    localparam real VCO_GHZ = 79.0;
    localparam real SEARCH_MVPP = 300.0;
    localparam real BAND_MVPP = 400.0;
    localparam int  EXPECTED = 49375;
    localparam int  TOLERANCE = 494;
    localparam real CLOCK_PS = 10000.0;
    localparam real SETTLE_WAIT_NS = 2000.0;
    localparam int  REPLY_DELAY = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [16:0] count = '0;
    logic        count_valid = 1'b0;
    logic [3:0]  trim;
    logic        window, done, found;
    logic [15:0] pass_map;
    real         lower, upper;

    always #(CLOCK_PS / 2) clk = ~clk;

    // The model sees no input, so it never toggles: a search that counts its edges takes 8 s in Icarus, and the
    // count it gives is EXPECTED on a code that divides and 0 on one that does not, once the code has settled.
    hatrex_model #(.PARAMETERS(MODEL_FILE)) macro (
        .f_ghz(0.0), .a_mvpp(0.0), .trim(trim), .out_p(), .out_n()
    );

    trim_search search (
        .clk(clk), .rst_n(rst_n), .start(start), .count(count), .count_valid(count_valid),
        .expected(17'(EXPECTED)), .tolerance(12'(TOLERANCE)),
        .trim(trim), .window(window), .done(done), .found(found), .pass_map(pass_map)
    );

    // the tester's reply, two cycles after the window closes
    logic was_open = 1'b0;
    always @(posedge clk) begin
        count_valid <= 1'b0;
        was_open <= window;
        if (was_open && !window) begin
            repeat (REPLY_DELAY - 1) @(posedge clk);
            count <= macro.divides(VCO_GHZ, SEARCH_MVPP, trim) ? 17'(EXPECTED) : '0;
            count_valid <= 1'b1;
        end
    end

    initial begin
        wait (macro.loaded);
        if (macro.settle_ns >= SETTLE_WAIT_NS)
            $fatal(1, "shift_tb: settle_ns %g is not inside the search's 2 us wait", macro.settle_ns);

        repeat (5) @(posedge clk);
        rst_n <= 1'b1;
        repeat (5) @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        fork
            @(posedge done);
            begin
                #(30000 * CLOCK_PS);
                $fatal(1, "shift_tb: no done within 30,000 cycles");
            end
        join_any
        disable fork;

        $display("# pass map, code 15 first: %b", pass_map);
        for (int code = 0; code < 16; code++) begin
            macro.band(BAND_MVPP, code, lower, upper);
            $display("# code %0d at 400 mVpp: %.3f to %.3f GHz", code, lower, upper);
        end
        $display("code = %0d", trim);
        $display("found = %0d", found);
        $finish;
    end

endmodule
