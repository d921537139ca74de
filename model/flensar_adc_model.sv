// Real-number model of one Flensar channel around the sar_ctrl controller.

`timescale 1ns/1ps

module flensar_adc_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       trim_req,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    output logic       sample_en,
    output logic       cmp_en,
    output logic       short_en,
    output logic [8:0] dac_hi,
    output logic [8:0] dac_lo,
    output logic       trim_sign,
    output logic [3:0] trim_mag,
    output logic       trim_half,
    output logic [4:0] trim_code,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       ready,
    output logic       cmp
);

    // PARAMETERS
    // Ideal values. A file named by +model_params replaces them at time 0, and a
    // testbench may set them hierarchically after that, before it releases reset.
    real gain = 1.0;                    // Carray / (Carray + Cp)
    real weight_p_a [1:8];              // vref halves of side p, share of the side
    real weight_p_b [1:8];              // ground halves of side p
    real weight_p_lsb = 1.0 / 512.0;
    real weight_n_a [1:8];
    real weight_n_b [1:8];
    real weight_n_lsb = 1.0 / 512.0;
    real offset_mv = 0.0;               // input-referred, before trim
    real trim_step_mv = 2.0;
    real trimmed_code = -1.0;           // trim code at which trimmed_offset_mv was measured
    real trimmed_offset_mv = 0.0;
    real noise_mv = 0.0;                // comparator noise, rms
    real noise_on = 1.0;
    real seed = 1.0;
    real decision_time_ns = 0.0;        // at 2.3 mV
    real regeneration_tau_ns = 0.0;
    real sampler_gain = 1.0;
    real sampler_delay_ns = 0.0;        // after the rising edge that lowers sample_en
    real sampler_offset_mv = 0.0;       // held plate difference at zero input
    real sampler_c2 = 0.0;              // 1/V
    real sampler_c3 = 0.0;              // 1/V^2
    real sampler_noise_mv = 0.0;        // kT/C and the sampler's residual, rms

    initial begin
        for (int k = 1; k <= 8; k++) begin
            weight_p_a[k] = (2.0 ** (k - 1)) / 512.0;
            weight_p_b[k] = (2.0 ** (k - 1)) / 512.0;
            weight_n_a[k] = (2.0 ** (k - 1)) / 512.0;
            weight_n_b[k] = (2.0 ** (k - 1)) / 512.0;
        end
    end

    // Icarus compares strings in a case statement by width, so names are matched with if.
    function automatic bit set_parameter(input string name, input real value);
        set_parameter = 1'b1;
        if (name == "gain")                     gain = value;
        else if (name == "weight_p_lsb")        weight_p_lsb = value;
        else if (name == "weight_n_lsb")        weight_n_lsb = value;
        else if (name == "offset_mv")           offset_mv = value;
        else if (name == "trim_step_mv")        trim_step_mv = value;
        else if (name == "trimmed_code")        trimmed_code = value;
        else if (name == "trimmed_offset_mv")   trimmed_offset_mv = value;
        else if (name == "noise_mv")            noise_mv = value;
        else if (name == "noise_on")            noise_on = value;
        else if (name == "seed")                seed = value;
        else if (name == "decision_time_ns")    decision_time_ns = value;
        else if (name == "regeneration_tau_ns") regeneration_tau_ns = value;
        else if (name == "sampler_gain")        sampler_gain = value;
        else if (name == "sampler_delay_ns")    sampler_delay_ns = value;
        else if (name == "sampler_offset_mv")   sampler_offset_mv = value;
        else if (name == "sampler_c2")          sampler_c2 = value;
        else if (name == "sampler_c3")          sampler_c3 = value;
        else if (name == "sampler_noise_mv")    sampler_noise_mv = value;
        else begin
            set_parameter = 1'b0;
            for (int k = 1; k <= 8; k++) begin
                if (name == $sformatf("weight_p_a%0d", k)) begin weight_p_a[k] = value; set_parameter = 1'b1; end
                if (name == $sformatf("weight_p_b%0d", k)) begin weight_p_b[k] = value; set_parameter = 1'b1; end
                if (name == $sformatf("weight_n_a%0d", k)) begin weight_n_a[k] = value; set_parameter = 1'b1; end
                if (name == $sformatf("weight_n_b%0d", k)) begin weight_n_b[k] = value; set_parameter = 1'b1; end
            end
        end
    endfunction

    // PARAMETER FILE
    // One "name value" a line, and "#" starts a comment.
    task automatic load_parameters(input string path);
        int    file, count, number;
        string line, text, name, extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameter file %s cannot be read", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            text = "";
            for (int i = 0; i < line.len() && line[i] != "#"; i++)
                text = {text, line.substr(i, i)};
            count = $sscanf(text, "%s %f %s", name, value, extra);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "%s line %0d: expected a name and a value", path, number);
            if (!set_parameter(name, value))
                $fatal(1, "%s line %0d: unknown model parameter %s", path, number, name);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        #0;
        if ($value$plusargs("model_params=%s", path))
            load_parameters(path);
    end

    // COMPARATOR AND CONTROLLER
    real vdiff;                         // top_p - top_n

    flensar_comparator_model comparator (
        .vdiff, .clk, .cmp_en, .trim_sign, .trim_mag, .trim_half,
        .offset_mv, .trim_step_mv, .trimmed_code, .trimmed_offset_mv, .noise_mv, .noise_on, .seed,
        .decision_time_ns, .regeneration_tau_ns, .cmp
    );

    sar_ctrl controller (
        .clk, .rst_n, .cmp, .pd, .trim_req, .trim_load, .trim_in, .sample_en, .cmp_en, .short_en, .dac_hi, .dac_lo,
        .trim_sign, .trim_mag, .trim_half, .trim_code, .dout, .dvalid, .ready
    );

    // SAMPLER
    // vs = sampler_offset + sampler_gain v + sampler_c2 v^2 + sampler_c3 v^3 on the input difference v
    function automatic real sampled(input real v);
        sampled = sampler_offset_mv * 1e-3 + sampler_gain * v + sampler_c2 * v * v + sampler_c3 * v * v * v;
    endfunction

    integer sampler_state = 0;

    always @(seed) sampler_state = $rtoi(seed) ^ 32'h5a5a5a5a;   // own stream, apart from the comparator's

    // CDAC
    // Plate difference that the bottom plates add. On side p a dac_hi line takes
    // a vref half to ground and a dac_lo line takes a ground half to vref, and
    // side n has the lines the other way round.
    function automatic real dac_shift(input logic [8:0] hi, input logic [8:0] lo);
        real units;
        units = 0.0;
        for (int k = 1; k <= 8; k++)
            units += real'(hi[k]) * (weight_p_a[k] + weight_n_b[k]) - real'(lo[k]) * (weight_p_b[k] + weight_n_a[k]);
        units += real'(hi[0]) * weight_p_lsb - real'(lo[0]) * weight_n_lsb;
        dac_shift = -gain * vref * units;
    endfunction

    // TOP PLATES
    // Once the sampling switches or the short open, the plates keep their charge,
    // so the difference moves only with the DAC lines from their state at that instant.
    logic tracking = 1'b1;
    real  held = 0.0;
    real  held_shift = 0.0;

    always @(posedge sample_en) tracking = 1'b1;

    always @(negedge sample_en) begin
        if (sampler_delay_ns < 0.0)
            $fatal(1, "sampler_delay_ns is %g, it must not be negative", sampler_delay_ns);
        #(sampler_delay_ns);
        held = sampled(vinp - vinn);
        if (noise_on != 0.0)
            held += real'($dist_normal(sampler_state, 0, 1_000_000)) * 1e-6 * sampler_noise_mv * 1e-3;
        held_shift = dac_shift(dac_hi, dac_lo);
        tracking = 1'b0;
    end

    always @(negedge short_en) begin
        held = 0.0;
        held_shift = dac_shift(dac_hi, dac_lo);
    end

    always @(clk, vinp, vinn, vref, sample_en, short_en, dac_hi, dac_lo, tracking, held, held_shift) begin
        if (short_en === 1'b1)
            vdiff = 0.0;
        else if (tracking)
            vdiff = sampled(vinp - vinn);
        else
            vdiff = held + dac_shift(dac_hi, dac_lo) - held_shift;
    end

endmodule
