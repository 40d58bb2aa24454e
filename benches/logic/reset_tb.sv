// Reset test of the trim search: counts output bits that are X or Z during and after reset
`timescale 1ps/1fs

module reset_tb;

    localparam int OUTPUTS = 23;
    localparam int TIMEOUT_CYCLES = 21000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [16:0] count = '0;
    logic        count_valid = 1'b0;
    logic [16:0] expected = 17'd49375;
    logic [11:0] tolerance = 12'd494;
    logic [3:0]  trim;
    logic        window, done, found;
    logic [15:0] pass_map;

    logic [OUTPUTS-1:0] outputs, unknown = '0;
    int samples = 0;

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

    function automatic string bit_name(int index);
        if (index >= 19) return $sformatf("trim[%0d]", index - 19);
        if (index == 18) return "window";
        if (index == 17) return "done";
        if (index == 16) return "found";
        return $sformatf("pass_map[%0d]", index);
    endfunction

    // Icarus 13 gets $isunknown of a concatenation wrong from its second call, so bits are tested one by one
    task automatic sample(input string when);
        outputs = {trim, window, done, found, pass_map};
        samples++;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("UNKNOWN %s reads %b %s", bit_name(index), outputs[index], when);
            end
    endtask

    // a count reply two cycles after each window, passing codes 4 to 6
    task automatic search(input string name);
        bit was_open = 1'b0;
        int elapsed = 0, reply_in = 0;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        sample($sformatf("after the start of the %s search", name));
        while (done !== 1'b1 && elapsed < TIMEOUT_CYCLES) begin
            @(negedge clk);
            elapsed++;
            sample($sformatf("in the %s search", name));
            count_valid = 1'b0;
            if (reply_in > 0) begin
                reply_in--;
                if (reply_in == 0) begin
                    count = trim >= 4'd4 && trim <= 4'd6 ? expected : 17'd0;
                    count_valid = 1'b1;
                end
            end
            if (was_open && window === 1'b0) reply_in = 2;
            was_open = window === 1'b1;
        end
        if (done !== 1'b1) $fatal(1, "reset_tb: the %s search gives no done within %0d cycles", name, TIMEOUT_CYCLES);
        $display("reset_tb: the %s search gives trim %0d, found %b, pass_map %h", name, trim, found, pass_map);
    endtask

    initial begin
        // reset from power-up, its first sample ahead of any clock edge
        #2000 rst_n = 1'b0;
        #1000 sample("before the first clock edge in reset");
        repeat (4) begin
            @(negedge clk);
            sample("in reset");
        end
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            sample("after reset");
        end

        search("first");
        repeat (4) begin
            @(negedge clk);
            sample("after done");
        end

        // reset in the middle of a window, away from a clock edge
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (700) @(negedge clk);
        #2500 rst_n = 1'b0;
        #1000 sample("just after a reset within a window");
        repeat (3) begin
            @(negedge clk);
            sample("in the second reset");
        end
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            sample("after the second reset");
        end
        search("second");

        $display("reset_tb: %0d samples", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
