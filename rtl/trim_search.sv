// Trim search for the prescaler's varactor bank. After start it steps the codes 0 to 15, lets each settle for
// 200 cycles, opens the count window for exactly 1,000 cycles and waits 16 cycles for the bench's count, which
// passes when it lies within tolerance of expected. Once every code is tried it keeps the longest run of passing
// codes (the lowest on a tie) and puts out its middle. An even run that touches code 0 alone takes the lower of its
// two middle codes, and every other even run the upper one. With no passing code the result is 8 with found low.
module trim_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [16:0] count,
    input  logic        count_valid,
    input  logic [16:0] expected,
    input  logic [11:0] tolerance,
    output logic [3:0]  trim,
    output logic        window,
    output logic        done,
    output logic        found,
    output logic [15:0] pass_map
);

    localparam int unsigned SETTLE_CYCLES = 200;
    localparam int unsigned WINDOW_CYCLES = 1000;
    localparam int unsigned REPLY_CYCLES = 16;
    localparam int unsigned PICK_CYCLES = 32;
    localparam logic [3:0] NOMINAL = 4'd8;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, REPLY, PICK, DONE} state_t;

    state_t      state;
    logic [9:0]  cycles;
    logic [3:0]  code;
    logic        replied;
    logic        passed;
    logic [3:0]  result;

    // longest run, scanned one code a cycle during PICK
    logic [4:0]  run_start, run_length;
    logic [4:0]  best_start, best_length;
    logic [4:0]  scan;

    // count against expected
    logic [17:0] difference;
    always_comb begin
        if (count >= expected) difference = {1'b0, count} - {1'b0, expected};
        else                   difference = {1'b0, expected} - {1'b0, count};
    end

    // middle of the best run
    // The upper middle code of an even run lands nearer 79 GHz over tank shifts of a step either way, because the
    // bank's steps grow with the code and the run's middle leans low (doc/middle_rule.md).
    logic [4:0] best_end, middle_low;
    logic       even_length, touches_low, touches_high;
    always_comb begin
        best_end     = best_start + best_length - 5'd1;
        middle_low   = best_start + ((best_length - 5'd1) >> 1);
        even_length  = (best_length & 5'd1) == 5'd0;
        touches_low  = best_start == 5'd0;
        touches_high = best_end == 5'd15;
        if (best_length == 5'd0)
            result = NOMINAL;
        else if (even_length && (touches_high || !touches_low))
            result = 4'(middle_low + 5'd1);
        else
            result = 4'(middle_low);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            cycles      <= '0;
            code        <= '0;
            replied     <= 1'b0;
            passed      <= 1'b0;
            trim        <= NOMINAL;
            window      <= 1'b0;
            done        <= 1'b0;
            found       <= 1'b0;
            pass_map    <= '0;
            run_start   <= '0;
            run_length  <= '0;
            best_start  <= '0;
            best_length <= '0;
            scan        <= '0;
        end else begin
            case (state)
                // a start edge begins a search from reset or after the last one; DONE holds trim and found until then
                IDLE, DONE: begin
                    if (start) begin
                        state    <= SETTLE;
                        cycles   <= '0;
                        code     <= '0;
                        trim     <= '0;
                        done     <= 1'b0;
                        found    <= 1'b0;
                        pass_map <= '0;
                    end
                end

                SETTLE: begin
                    if (cycles == SETTLE_CYCLES - 1) begin
                        state  <= COUNT;
                        cycles <= '0;
                        window <= 1'b1;
                    end else begin
                        cycles <= cycles + 10'd1;
                    end
                end

                COUNT: begin
                    if (cycles == WINDOW_CYCLES - 1) begin
                        state   <= REPLY;
                        cycles  <= '0;
                        window  <= 1'b0;
                        replied <= 1'b0;
                        passed  <= 1'b0;
                    end else begin
                        cycles <= cycles + 10'd1;
                    end
                end

                // the first count_valid in the slot is taken, later ones are ignored
                REPLY: begin
                    if (count_valid && !replied) begin
                        replied <= 1'b1;
                        passed  <= difference <= {6'd0, tolerance};
                    end
                    if (cycles == REPLY_CYCLES - 1) begin
                        pass_map[code] <= (count_valid && !replied) ? (difference <= {6'd0, tolerance}) : passed;
                        cycles <= '0;
                        if (code == 4'd15) begin
                            state      <= PICK;
                            scan       <= '0;
                            run_start  <= '0;
                            run_length <= '0;
                            best_start <= '0;
                            best_length <= '0;
                        end else begin
                            state <= SETTLE;
                            code  <= code + 4'd1;
                            trim  <= code + 4'd1;
                        end
                    end else begin
                        cycles <= cycles + 10'd1;
                    end
                end

                // 16 cycles of scanning, then the result, PICK_CYCLES in all
                PICK: begin
                    cycles <= cycles + 10'd1;
                    if (scan < 5'd16) begin
                        scan <= scan + 5'd1;
                        if (pass_map[scan[3:0]]) begin
                            if (run_length == 5'd0) run_start <= scan;
                            run_length <= run_length + 5'd1;
                            if (run_length + 5'd1 > best_length) begin
                                best_length <= run_length + 5'd1;
                                best_start  <= (run_length == 5'd0) ? scan : run_start;
                            end
                        end else begin
                            run_length <= '0;
                        end
                    end
                    if (cycles == PICK_CYCLES - 1) begin
                        state <= DONE;
                        trim  <= result;
                        found <= best_length != 5'd0;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
