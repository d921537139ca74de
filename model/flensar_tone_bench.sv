// Drives the ADC model with a coherent tone or a list of DC inputs and writes one code a line.

`timescale 1ns/1ps

module flensar_tone_bench;

    // 60 MHz to the picosecond of the time precision, so the record stays coherent
    localparam real HALF_PERIOD = 8.333;            // ns

    real vinp, vinn, vref;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b0, trim_req = 1'b0, trim_load = 1'b0;   // modes unused: start-up trim, then conversions
    logic [4:0] trim_in = 5'd0;
    logic sample_en, cmp_en, short_en, trim_sign, trim_half, dvalid, ready, cmp;
    logic [8:0] dac_hi, dac_lo;
    logic [3:0] trim_mag;
    logic [4:0] trim_code;
    logic [9:0] dout;

    flensar_adc_model adc (.*);

    // STIMULUS SETTINGS
    real vcm, amplitude, frequency, levels [$];
    integer count, tone_bin, file;
    integer taken = 0;
    string codes_path, dc_path;

    initial begin
        if (!$value$plusargs("vcm=%f", vcm) || !$value$plusargs("vref=%f", vref)
            || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "+vcm, +vref and +codes must be given");
        if ($value$plusargs("dc_file=%s", dc_path)) begin
            read_levels(dc_path);
            count = levels.size();
            amplitude = 0.0;
        end else if ($value$plusargs("tone_amplitude=%f", amplitude) && $value$plusargs("tone_bin=%d", tone_bin)
                     && $value$plusargs("count=%d", count)) begin
            frequency = real'(tone_bin) / count / (24 * HALF_PERIOD);   // per ns
        end else
            $fatal(1, "give +dc_file, or +tone_amplitude, +tone_bin and +count");
        file = $fopen(codes_path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", codes_path);
    end

    task automatic read_levels(input string path);
        integer handle, found;
        real level;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot read %s", path);
        while (!$feof(handle)) begin
            found = $fscanf(handle, "%f\n", level);
            if (found != 1)
                $fatal(1, "%s holds a line that is not a number", path);
            levels.push_back(level);
        end
        $fclose(handle);
        if (levels.size() == 0)
            $fatal(1, "%s holds no input", path);
    endtask

    // CLOCK AND RESET
    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        #(6.6 * HALF_PERIOD) rst_n = 1'b1;
    end

    // INPUT
    // The model takes its sample sampler_delay_ns after sample_en falls, so the
    // input is set once a conversion, at that edge, to its value at that instant.
    // This keeps a long record quick and its sampling instants exact.
    function automatic real differential(input real now);
        if (amplitude == 0.0)
            return levels[taken < count ? taken : count - 1];
        return amplitude * $sin(2.0 * 3.14159265358979 * frequency * now);
    endfunction

    initial begin
        #0;
        vinp = vcm;
        vinn = vcm;
    end

    always @(negedge sample_en) begin
        vinp = vcm + differential($realtime + adc.sampler_delay_ns) / 2;
        vinn = vcm - differential($realtime + adc.sampler_delay_ns) / 2;
    end

    // OUTPUT CODES
    always @(posedge ready) $display("trim_code = %0d", trim_code);

    always @(posedge clk) begin
        if (dvalid) begin
            $fwrite(file, "%0d\n", dout);
            taken = taken + 1;
            if (taken == count) begin
                $fclose(file);
                $finish;
            end
        end
    end

endmodule
