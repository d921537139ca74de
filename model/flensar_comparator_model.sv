// Real-number model of the Flensar comparator with its trim array and output SR latch.

`timescale 1ns/1ps

module flensar_comparator_model (
    input  real        vdiff,              // top_p - top_n, volts
    input  logic       clk,
    input  logic       cmp_en,
    input  logic       trim_sign,
    input  logic [3:0] trim_mag,
    input  logic       trim_half,
    input  real        offset_mv,
    input  real        trim_step_mv,
    input  real        trimmed_code,       // code whose offset was measured, or -1
    input  real        trimmed_offset_mv,  // offset at that code
    input  real        noise_mv,
    input  real        noise_on,
    input  real        seed,
    input  real        decision_time_ns,
    input  real        regeneration_tau_ns,
    output logic       cmp
);

    localparam real FULL_SPEED_INPUT = 2.3e-3;   // input at which decision_time_ns is given
    localparam real SETUP_NS = 0.1;              // controller flop setup ahead of its capture edge

    integer random_state = 0;

    always @(seed) random_state = $rtoi(seed);

    // The SR latch powers up low, so the controller never reads an unknown
    // decision even if the first strobe does not resolve.
    initial cmp = 1'b0;

    // CLOCK PERIOD
    realtime last_rise = -1.0;
    realtime period = 0.0;

    always @(posedge clk) begin
        if (last_rise >= 0.0)
            period = $realtime - last_rise;
        last_rise = $realtime;
    end

    // DECISION
    function automatic real trim_shift();
        trim_shift = (trim_sign ? 1.0 : -1.0) * (real'(trim_mag) - 0.5 * real'(trim_half)) * trim_step_mv * 1e-3;
    endfunction

    // The trim elements are not equal steps, so at the code whose offset was measured the
    // measured value replaces the one that the average step gives.
    function automatic real trimmed_offset();
        if (trimmed_code >= 0.0 && trim_half == 1'b0 && {trim_sign, trim_mag} == 5'($rtoi(trimmed_code)))
            trimmed_offset = trimmed_offset_mv * 1e-3;
        else
            trimmed_offset = offset_mv * 1e-3 - trim_shift();
    endfunction

    function automatic real decision_delay(input real overdrive);
        real magnitude;
        magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
        if (magnitude >= FULL_SPEED_INPUT || regeneration_tau_ns == 0.0)
            decision_delay = decision_time_ns;
        else if (magnitude == 0.0)
            decision_delay = 1.0e30;
        else
            decision_delay = decision_time_ns + regeneration_tau_ns * $ln(FULL_SPEED_INPUT / magnitude);
    endfunction

    real overdrive;
    real delay;
    bit  resolved;

    always @(negedge clk) begin
        if (cmp_en === 1'b1) begin
            overdrive = vdiff + trimmed_offset();
            if (noise_on != 0.0)
                overdrive += real'($dist_normal(random_state, 0, 1_000_000)) * 1e-6 * noise_mv * 1e-3;
            delay = decision_delay(overdrive);

            // A decision that lands after the next capture edge never sets the
            // SR latch, which keeps the previous one like a latch that stayed metastable.
            resolved = period == 0.0 ? delay < 1.0e29 : $realtime + delay <= last_rise + period - SETUP_NS;
            if (resolved)
                cmp <= #(delay) (overdrive > 0.0);
        end
    end

endmodule
