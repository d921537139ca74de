// Decision counts of the comparator model around its threshold, for a probit fit of offset and noise.

`timescale 1ns/1ps

module tb_comparator_noise;

    localparam real PERIOD = 1000.0 / 60.0;
    localparam int  POINTS = 9;

    real  offset_mv = -0.8;
    real  noise_mv = 0.4;
    real  seed = 5.0;
    int   strobes = 1000;
    real  spacing_mv = 0.2;              // between inputs, centred on the threshold at -offset_mv

    real  vdiff = 0.0;
    logic clk = 1'b0;
    logic cmp_en = 1'b0;
    logic cmp;

    flensar_comparator_model comparator (
        .vdiff, .clk, .cmp_en, .trim_sign(1'b0), .trim_mag(4'd0), .trim_half(1'b0),
        .offset_mv, .trim_step_mv(2.0), .trimmed_code(-1.0), .trimmed_offset_mv(0.0), .noise_mv, .noise_on(1.0), .seed,
        .decision_time_ns(2.0), .regeneration_tau_ns(0.0), .cmp
    );

    always #(PERIOD / 2.0) clk = !clk;

    initial begin
        string path;
        int    file, ones;
        real   input_mv;

        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("noise_mv=%f", noise_mv));
        void'($value$plusargs("seed=%f", seed));
        void'($value$plusargs("strobes=%d", strobes));
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "+out=PATH is missing");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "%s cannot be written", path);

        @(posedge clk);
        cmp_en = 1'b1;
        for (int point = 0; point < POINTS; point++) begin
            input_mv = -offset_mv + (point - (POINTS - 1) / 2) * spacing_mv;
            vdiff = input_mv * 1e-3;
            ones = 0;
            repeat (strobes) begin
                @(posedge clk);
                ones += cmp;
            end
            $fdisplay(file, "%.4f %0d %0d", input_mv, ones, strobes);
        end
        $fclose(file);
        $finish;
    end

endmodule
