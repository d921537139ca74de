// Drives two channels of the ADC model, I and Q, with a coherent quadrature tone and writes both
// channels' codes, one conversion a line: the I code, then the Q code.

`timescale 1ns/1ps

module flensar_iq_bench;

    // 60 MHz to the picosecond of the time precision, as the tone bench, so the record stays coherent
    localparam real HALF_PERIOD = 8.333;            // ns
    localparam real PI = 3.14159265358979;

    // SHARED LINES
    // One clock, one reset and one reference for both channels, which therefore run the
    // same schedule and sample on the same clock edge.
    real vref;
    logic clk = 1'b0;
    logic rst_n = 1'b0;

    // CHANNELS
    real vinp_i, vinn_i, vinp_q, vinn_q;
    logic sample_en_i, cmp_en_i, short_en_i, trim_sign_i, trim_half_i, dvalid_i, ready_i, cmp_i;
    logic sample_en_q, cmp_en_q, short_en_q, trim_sign_q, trim_half_q, dvalid_q, ready_q, cmp_q;
    logic [8:0] dac_hi_i, dac_lo_i, dac_hi_q, dac_lo_q;
    logic [3:0] trim_mag_i, trim_mag_q;
    logic [4:0] trim_code_i, trim_code_q;
    logic [9:0] dout_i, dout_q;

    flensar_adc_model adc_i (
        .vinp(vinp_i), .vinn(vinn_i), .vref(vref), .clk(clk), .rst_n(rst_n),
        .sample_en(sample_en_i), .cmp_en(cmp_en_i), .short_en(short_en_i), .dac_hi(dac_hi_i), .dac_lo(dac_lo_i),
        .trim_sign(trim_sign_i), .trim_mag(trim_mag_i), .trim_half(trim_half_i), .trim_code(trim_code_i),
        .dout(dout_i), .dvalid(dvalid_i), .ready(ready_i), .cmp(cmp_i),
        .pd(1'b0), .trim_req(1'b0), .trim_load(1'b0), .trim_in(5'd0)
    );

    flensar_adc_model adc_q (
        .vinp(vinp_q), .vinn(vinn_q), .vref(vref), .clk(clk), .rst_n(rst_n),
        .sample_en(sample_en_q), .cmp_en(cmp_en_q), .short_en(short_en_q), .dac_hi(dac_hi_q), .dac_lo(dac_lo_q),
        .trim_sign(trim_sign_q), .trim_mag(trim_mag_q), .trim_half(trim_half_q), .trim_code(trim_code_q),
        .dout(dout_q), .dvalid(dvalid_q), .ready(ready_q), .cmp(cmp_q),
        .pd(1'b0), .trim_req(1'b0), .trim_load(1'b0), .trim_in(5'd0)
    );

    // SETTINGS
    // +params_i and +params_q name each channel's parameter file, in the model's
    // +model_params format. They are loaded at 1 ns, after the model's own defaults and
    // long before reset is released.
    real vcm, amplitude, frequency;
    integer count, tone_bin, file;
    integer taken = 0;
    string codes_path, params_i, params_q;

    initial begin
        if (!$value$plusargs("vcm=%f", vcm) || !$value$plusargs("vref=%f", vref)
            || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "+vcm, +vref and +codes must be given");
        if (!$value$plusargs("params_i=%s", params_i) || !$value$plusargs("params_q=%s", params_q))
            $fatal(1, "+params_i and +params_q must be given");
        if (!$value$plusargs("tone_amplitude=%f", amplitude) || !$value$plusargs("tone_bin=%d", tone_bin)
            || !$value$plusargs("count=%d", count))
            $fatal(1, "+tone_amplitude, +tone_bin and +count must be given");
        frequency = real'(tone_bin) / count / (24 * HALF_PERIOD);   // per ns
        file = $fopen(codes_path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", codes_path);
        #1;
        adc_i.load_parameters(params_i);
        adc_q.load_parameters(params_q);
    end

    // CLOCK AND RESET
    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        #(6.6 * HALF_PERIOD) rst_n = 1'b1;
    end

    // INPUTS
    // I is the cosine and Q the sine of one tone. Each channel's input is set once a
    // conversion, when its sample_en falls, to the tone at the instant that channel takes its
    // sample, sampler_delay_ns later; so a delay on one channel is a phase error of the pair.
    initial begin
        vinp_i = 0.0; vinn_i = 0.0; vinp_q = 0.0; vinn_q = 0.0;
        #0;
        vinp_i = vcm; vinn_i = vcm; vinp_q = vcm; vinn_q = vcm;
    end

    always @(negedge sample_en_i) begin
        vinp_i = vcm + amplitude * $cos(2.0 * PI * frequency * ($realtime + adc_i.sampler_delay_ns)) / 2;
        vinn_i = vcm - amplitude * $cos(2.0 * PI * frequency * ($realtime + adc_i.sampler_delay_ns)) / 2;
    end

    always @(negedge sample_en_q) begin
        vinp_q = vcm + amplitude * $sin(2.0 * PI * frequency * ($realtime + adc_q.sampler_delay_ns)) / 2;
        vinn_q = vcm - amplitude * $sin(2.0 * PI * frequency * ($realtime + adc_q.sampler_delay_ns)) / 2;
    end

    // OUTPUT CODES
    always @(posedge ready_i) $display("trim_code_i = %0d", trim_code_i);
    always @(posedge ready_q) $display("trim_code_q = %0d", trim_code_q);

    always @(posedge clk) begin
        if (dvalid_i !== dvalid_q)
            $fatal(1, "the channels' dvalid differ at %t", $realtime);
        if (dvalid_i) begin
            $fwrite(file, "%0d %0d\n", dout_i, dout_q);
            taken = taken + 1;
            if (taken == count) begin
                $fclose(file);
                $finish;
            end
        end
    end

endmodule
