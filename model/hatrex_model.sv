// Real-number model of the prescaler. Regen divides at input frequency f and amplitude A while
// K(A, f) |H(f/2, code)| >= 1, where H is regen's loop gain with the quad held switched and K the quad's conversion
// gain under the LO, both from the trim bench's block simulations at one corner. While that holds the output
// toggles at f/16, otherwise it stays still, and after a code change it stays still for the settling time.
`timescale 1ps/1fs

module hatrex_model #(
    parameter PARAMETERS = "model.par"
) (
    input  real        f_ghz,
    input  real        a_mvpp,
    input  logic [3:0] trim,
    output logic       out_p,
    output logic       out_n
);

    localparam int MAX_LOOP = 512;
    localparam int MAX_AMPLITUDES = 8;
    localparam int MAX_FREQUENCIES = 16;

    // loop gain |H| on one frequency grid (f/2, GHz) for every code
    real loop_ghz [MAX_LOOP];
    real loop_gain [16][MAX_LOOP];
    int  loop_points;

    // conversion gain K on an amplitude (mVpp) by input frequency (GHz) grid
    real gain_mvpp [MAX_AMPLITUDES];
    real gain_ghz [MAX_FREQUENCIES];
    real conversion_gain [MAX_AMPLITUDES][MAX_FREQUENCIES];
    int  amplitudes, frequencies;

    real settle_ns;
    bit  loaded = 1'b0;

    // reader
    initial begin : read
        int    file, fields, code, count[16], index, gain_index;
        string line, key;
        real   x, y, z;

        loop_points = 0;
        amplitudes = 0;
        frequencies = 0;
        settle_ns = -1.0;
        foreach (count[i]) count[i] = 0;

        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "hatrex_model: cannot open %s", PARAMETERS);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s", key);
            if (key == "settle_ns") begin
                if ($sscanf(line, "settle_ns %f", x) != 1) $fatal(1, "hatrex_model: bad line: %s", line);
                settle_ns = x;
            end else if (key == "loop") begin
                if ($sscanf(line, "loop %f %d %f", x, code, y) != 3 || code < 0 || code > 15 || y < 0.0)
                    $fatal(1, "hatrex_model: bad line: %s", line);
                index = count[code];
                if (index >= MAX_LOOP) $fatal(1, "hatrex_model: more than %0d loop points", MAX_LOOP);
                if (code == 0) begin
                    if (index > 0 && x <= loop_ghz[index - 1]) $fatal(1, "hatrex_model: loop frequencies must rise: %s", line);
                    loop_ghz[index] = x;
                    loop_points = index + 1;
                end else if (index >= loop_points || x != loop_ghz[index]) begin
                    $fatal(1, "hatrex_model: code %0d is off code 0's frequency grid: %s", code, line);
                end
                loop_gain[code][index] = y;
                count[code] = index + 1;
            end else if (key == "gain") begin
                if ($sscanf(line, "gain %f %f %f", x, y, z) != 3 || z < 0.0) $fatal(1, "hatrex_model: bad line: %s", line);
                if (amplitudes == 0 || x != gain_mvpp[amplitudes - 1]) begin
                    if (amplitudes > 0 && x < gain_mvpp[amplitudes - 1]) $fatal(1, "hatrex_model: amplitudes must rise: %s", line);
                    if (amplitudes > 0 && gain_index != frequencies) $fatal(1, "hatrex_model: amplitude %g has %0d frequencies", gain_mvpp[amplitudes - 1], gain_index);
                    if (amplitudes == MAX_AMPLITUDES) $fatal(1, "hatrex_model: more than %0d amplitudes", MAX_AMPLITUDES);
                    gain_mvpp[amplitudes] = x;
                    amplitudes++;
                    gain_index = 0;
                end
                if (amplitudes == 1) begin
                    if (gain_index == MAX_FREQUENCIES) $fatal(1, "hatrex_model: more than %0d frequencies", MAX_FREQUENCIES);
                    if (gain_index > 0 && y <= gain_ghz[gain_index - 1]) $fatal(1, "hatrex_model: frequencies must rise: %s", line);
                    gain_ghz[gain_index] = y;
                    frequencies = gain_index + 1;
                end else if (gain_index >= frequencies || y != gain_ghz[gain_index]) begin
                    $fatal(1, "hatrex_model: amplitude %g is off the frequency grid: %s", x, line);
                end
                conversion_gain[amplitudes - 1][gain_index] = z;
                gain_index++;
            end else begin
                $fatal(1, "hatrex_model: unknown line: %s", line);
            end
        end
        $fclose(file);

        if (amplitudes > 0 && gain_index != frequencies) $fatal(1, "hatrex_model: the last amplitude has %0d frequencies", gain_index);
        if (settle_ns < 0.0) $fatal(1, "hatrex_model: %s gives no settle_ns", PARAMETERS);
        if (loop_points < 2 || amplitudes < 1 || frequencies < 1) $fatal(1, "hatrex_model: %s holds too few points", PARAMETERS);
        foreach (count[i]) if (count[i] != loop_points) $fatal(1, "hatrex_model: code %0d has %0d of %0d loop points", i, count[i], loop_points);
        loaded = 1'b1;
    end

    // |H(f/2, code)|, linear between points and zero outside the characterised range
    function automatic real loop_magnitude(real half_ghz, int code);
        int low, high, middle;
        if (loop_points < 2 || half_ghz < loop_ghz[0] || half_ghz > loop_ghz[loop_points - 1]) return 0.0;
        low = 0;
        high = loop_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (half_ghz < loop_ghz[middle]) high = middle;
            else low = middle;
        end
        return loop_gain[code][low] + (half_ghz - loop_ghz[low]) / (loop_ghz[high] - loop_ghz[low])
               * (loop_gain[code][high] - loop_gain[code][low]);
    endfunction

    // K(A, f): linear in frequency, held at the ends; linear in amplitude, falling to zero below the least one
    function automatic real conversion_at(int amplitude, real ghz);
        if (ghz <= gain_ghz[0]) return conversion_gain[amplitude][0];
        for (int i = 1; i < frequencies; i++)
            if (ghz <= gain_ghz[i])
                return conversion_gain[amplitude][i - 1] + (ghz - gain_ghz[i - 1]) / (gain_ghz[i] - gain_ghz[i - 1])
                       * (conversion_gain[amplitude][i] - conversion_gain[amplitude][i - 1]);
        return conversion_gain[amplitude][frequencies - 1];
    endfunction

    function automatic real conversion(real mvpp, real ghz);
        if (mvpp <= gain_mvpp[0]) return conversion_at(0, ghz) * (mvpp > 0.0 ? mvpp / gain_mvpp[0] : 0.0);
        for (int i = 1; i < amplitudes; i++)
            if (mvpp <= gain_mvpp[i])
                return conversion_at(i - 1, ghz) + (mvpp - gain_mvpp[i - 1]) / (gain_mvpp[i] - gain_mvpp[i - 1])
                       * (conversion_at(i, ghz) - conversion_at(i - 1, ghz));
        return conversion_at(amplitudes - 1, ghz);
    endfunction

    // regenerative condition
    function automatic real margin(real ghz, real mvpp, int code);
        return conversion(mvpp, ghz) * loop_magnitude(ghz / 2.0, code);
    endfunction

    function automatic bit divides(real ghz, real mvpp, int code);
        return ghz > 0.0 && margin(ghz, mvpp, code) >= 1.0;
    endfunction

    // band at one amplitude and code: the dividing range around the frequency of greatest margin, its edges
    // found to 1 MHz by bisection from a 0.1 GHz scan
    task automatic band(input real mvpp, input int code, output real lower_ghz, output real upper_ghz);
        real best, ghz, hit, miss;
        best = 2.0 * loop_ghz[0];
        for (ghz = 2.0 * loop_ghz[0]; ghz <= 2.0 * loop_ghz[loop_points - 1]; ghz += 0.1)
            if (margin(ghz, mvpp, code) > margin(best, mvpp, code)) best = ghz;
        lower_ghz = 0.0;
        upper_ghz = 0.0;
        if (!divides(best, mvpp, code)) return;
        for (ghz = best; divides(ghz - 0.1, mvpp, code); ghz -= 0.1);
        hit = ghz;
        miss = ghz - 0.1;
        while (hit - miss > 0.001)
            if (divides((hit + miss) / 2.0, mvpp, code)) hit = (hit + miss) / 2.0;
            else miss = (hit + miss) / 2.0;
        lower_ghz = hit;

        for (ghz = best; divides(ghz + 0.1, mvpp, code); ghz += 0.1);
        hit = ghz;
        miss = ghz + 0.1;
        while (miss - hit > 0.001)
            if (divides((hit + miss) / 2.0, mvpp, code)) hit = (hit + miss) / 2.0;
            else miss = (hit + miss) / 2.0;
        upper_ghz = hit;
    endtask

    // output
    realtime changed_at = -1.0e12;
    always @(trim) changed_at = $realtime;

    // the regenerative condition, once for each change of the inputs rather than every half period
    bit dividing = 1'b0;
    always @(trim or f_ghz or a_mvpp or loaded) dividing = loaded && !$isunknown(trim) && divides(f_ghz, a_mvpp, trim);

    // Time is kept in whole femtoseconds, so the settling check allows one of them, or a wait that rounds to zero
    // would repeat for ever.
    function automatic real unsettled_ps();
        return settle_ns * 1.0e3 - ($realtime - changed_at);
    endfunction

    function automatic bit holds();
        return dividing && unsettled_ps() < 0.001;
    endfunction

    initial out_p = 1'b0;
    assign out_n = ~out_p;

    always begin : toggle
        if (holds()) begin
            #(8.0e3 / f_ghz);
            if (holds()) out_p = ~out_p;
        end else if (!$isunknown(trim) && unsettled_ps() >= 0.001) begin
            #(unsettled_ps());
        end else begin
            @(trim or f_ghz or a_mvpp or dividing);
        end
    end

endmodule
