// Production tester's counter: rising edges of the divided output while window is high, reported two clock
// cycles after the window closes with a one-cycle count_valid
`timescale 1ps/1fs

module edge_counter #(
    parameter int REPLY_DELAY = 2
) (
    input  logic        clk,
    input  logic        window,
    input  logic        divided,
    output logic [16:0] count,
    output logic        count_valid
);

    int unsigned edges = 0;
    logic        was_open = 1'b0;

    initial begin
        count = '0;
        count_valid = 1'b0;
    end

    always @(posedge window) edges = 0;
    always @(posedge divided) if (window) edges++;

    always @(posedge clk) begin
        count_valid <= 1'b0;
        was_open <= window;
        if (was_open && !window) begin
            repeat (REPLY_DELAY - 1) @(posedge clk);
            count <= edges > 17'h1ffff ? 17'h1ffff : edges[16:0];
            count_valid <= 1'b1;
        end
    end

endmodule
