// DC conversions of the Flensar model, one input a line from +inputs.

`timescale 1ns/1ps

module tb_model_dc;

    localparam real PERIOD = 1000.0 / 60.0;

    real        vinp = 0.9, vinn = 0.9, vref = 1.2;
    logic       clk = 1'b0, rst_n = 1'b0;
    logic       sample_en, cmp_en, short_en, trim_sign, trim_half, dvalid, ready, cmp;
    logic [8:0] dac_hi, dac_lo;
    logic [3:0] trim_mag;
    logic [4:0] trim_code;
    logic [9:0] dout;

    flensar_adc_model model (
        .vinp, .vinn, .vref, .clk, .rst_n, .sample_en, .cmp_en, .short_en, .dac_hi, .dac_lo,
        .trim_sign, .trim_mag, .trim_half, .trim_code, .dout, .dvalid, .ready, .cmp,
        .pd(1'b0), .trim_req(1'b0), .trim_load(1'b0), .trim_in(5'd0)   // no mode: start-up trim, then conversions
    );

    always #(PERIOD / 2.0) clk = !clk;

    initial begin
        string path;
        int    file;
        real   input_mv;

        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "+inputs=PATH is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s cannot be read", path);

        repeat (3) @(posedge clk);
        #(0.3 * PERIOD) rst_n = 1'b1;
        wait (ready === 1'b1);
        $display("trim_code = %0d", trim_code);

        while ($fscanf(file, "%f", input_mv) == 1) begin
            wait (sample_en === 1'b1);
            vinp = 0.9 + input_mv * 0.5e-3;
            vinn = 0.9 - input_mv * 0.5e-3;
            @(negedge sample_en);
            @(posedge dvalid);
            #1 $display("code %.6f %0d", input_mv, dout);
        end
        $finish;
    end

endmodule
