// Band edges of the model at one code and amplitude
`timescale 1ps/1fs

module band_tb;

    parameter MODEL_FILE = "model.par";
    parameter CODE = 8;
    parameter AMPLITUDE_MVPP = 400;

    logic [3:0] trim = 4'(CODE);
    logic       out_p, out_n;
    real        f_ghz = 0.0;
    real        a_mvpp = 0.0;
    real        lower, upper;

    hatrex_model #(.PARAMETERS(MODEL_FILE)) macro (
        .f_ghz(f_ghz), .a_mvpp(a_mvpp), .trim(trim), .out_p(out_p), .out_n(out_n)
    );

    initial begin
        #1;
        macro.band(real'(AMPLITUDE_MVPP), CODE, lower, upper);
        if (upper <= lower) $fatal(1, "band_tb: code %0d does not divide at %0d mVpp", CODE, AMPLITUDE_MVPP);
        $display("lower_ghz = %.4f", lower);
        $display("upper_ghz = %.4f", upper);
        $finish;
    end

endmodule
