// Self-checking testbench for sar_ctrl with a behavioural comparator and CDAC.

`timescale 1ns/1ps

module tb_sar_ctrl;

    localparam real PERIOD   = 1000.0 / 60.0;
    localparam real VREF     = 1.2;
    localparam int  LAST     = 40 + 3 * 12 + 2;   // cycles simulated after release

    // STIMULUS SETTINGS
    real offset_mv = 0.0;     // comparator threshold before trim
    real trim_step_mv = 2.0;
    real vin_mv = 0.0;        // differential input, held from reset on
    int  contrary_mask = 0;   // trim strobe slots (bits 0 to 4) that decide the wrong way

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic       sample_en, cmp_en, short_en;
    logic [8:0] dac_hi, dac_lo;
    logic       trim_sign, trim_half;
    logic [3:0] trim_mag;
    logic [4:0] trim_code;
    logic [9:0] dout;
    logic       dvalid, ready;

    sar_ctrl dut (
        .clk, .rst_n, .cmp, .sample_en, .cmp_en, .short_en, .dac_hi, .dac_lo,
        .trim_sign, .trim_mag, .trim_half, .trim_code, .dout, .dvalid, .ready,
        .pd(1'b0), .trim_req(1'b0), .trim_load(1'b0), .trim_in(5'd0)   // no mode: start-up trim, then conversions
    );

    always #(PERIOD / 2.0) clk = !clk;

    // COMPARATOR AND CDAC MODEL
    real vsampled = 0.0;
    real vtop;
    real threshold;

    always @(negedge sample_en) vsampled = vin_mv * 1e-3;

    function automatic real dac_shift(input logic [8:0] hi, input logic [8:0] lo);
        dac_shift = 0.0;
        for (int k = 0; k < 9; k++)
            dac_shift += (real'(lo[k]) - real'(hi[k])) * VREF * (2.0 ** k) / 512.0;
    endfunction

    function automatic real trim_shift(input logic sign, input logic [3:0] mag, input logic half);
        real shift;
        shift = (real'(mag) - 0.5 * real'(half)) * trim_step_mv * 1e-3;
        trim_shift = sign ? shift : -shift;
    endfunction

    // The decision is latched at the strobe and held until the next one. With
    // at most two contrary slots a vote still has a true majority.
    int trim_strobe = 0;

    always @(negedge clk) begin
        if (cmp_en) begin
            logic contrary;
            vtop = short_en ? 0.0 : vsampled + dac_shift(dac_hi, dac_lo);
            threshold = offset_mv * 1e-3 + trim_shift(trim_sign, trim_mag, trim_half);
            contrary = !ready && contrary_mask[trim_strobe % 5];
            if (!ready)
                trim_strobe++;
            cmp <= #2 (vtop > threshold) ^ contrary;
        end
    end

    // REFERENCE SEARCH AND CONVERSION
    logic       expect_sign;
    logic [3:0] expect_mag;
    logic [9:0] expect_code;

    task automatic reference_trim();
        logic [3:0] trial;
        expect_sign = (0.0 > offset_mv * 1e-3);
        expect_mag = 4'd0;
        for (int b = 3; b >= 0; b--) begin
            trial = expect_mag | (4'd1 << b);
            if ((0.0 > offset_mv * 1e-3 + trim_shift(expect_sign, trial, 1'b1)) == expect_sign)
                expect_mag = trial;
        end
    endtask

    task automatic reference_conversion();
        real residue;
        real limit;
        residue = vin_mv * 1e-3;
        limit = offset_mv * 1e-3 + trim_shift(expect_sign, expect_mag, 1'b0);
        for (int j = 9; j >= 0; j--) begin
            expect_code[j] = residue > limit;
            if (j > 0)
                residue += (expect_code[j] ? -1.0 : 1.0) * VREF * (2.0 ** (j - 1)) / 512.0;
        end
    endtask

    // CHECKS
    int failures = 0;
    int unknowns = 0;
    int cycle = -2;           // the synchroniser takes two edges, so cycle 0 starts at the second
    int strobes = 0;
    int conversions = 0;
    logic released = 1'b0;

    task automatic expect_bit(input string name, input logic actual, input logic wanted);
        if (actual !== wanted) begin
            failures++;
            $display("FAIL cycle %0d: %s = %b, expected %b", cycle, name, actual, wanted);
        end
    endtask

    function automatic logic outputs_unknown();
        outputs_unknown = ^{sample_en, cmp_en, short_en, dac_hi, dac_lo, trim_sign, trim_mag,
                            trim_half, trim_code, dout, dvalid, ready} === 1'bx;
    endfunction

    always @(clk) begin
        #1;
        if ($realtime > 1.5 && outputs_unknown()) begin
            unknowns++;
            $display("FAIL at %0t ps: unknown output", $time);
        end
    end

    always @(posedge clk) if (released) cycle++;

    always @(negedge clk) if (released && cmp_en && !ready) strobes++;

    // Sampled 1 ns after each rising edge, when the flops have settled.
    always @(posedge clk) begin
        int phase;
        logic [8:0] decided;
        #1;
        if (released) begin
            if (cycle < 40) begin
                expect_bit("sample_en", sample_en, cycle >= 0 && cycle < 2);
                expect_bit("short_en", short_en, cycle >= 3 && cycle < 36);
                expect_bit("cmp_en", cmp_en, cycle >= 5 && cycle < 35 && (cycle - 5) % 6 != 5);
                expect_bit("trim_half", trim_half, cycle >= 10 && cycle < 34);
                expect_bit("ready", ready, 1'b0);
                expect_bit("dvalid", dvalid, 1'b0);
                if (dac_hi !== 9'd0 || dac_lo !== 9'd0) begin
                    failures++;
                    $display("FAIL cycle %0d: DAC lines active during trim", cycle);
                end
            end else begin
                phase = (cycle - 40) % 12;
                decided = (9'h1ff << (11 - phase)) & 9'h1ff;
                expect_bit("sample_en", sample_en, phase < 2);
                expect_bit("short_en", short_en, 1'b0);
                expect_bit("cmp_en", cmp_en, phase >= 2);
                expect_bit("trim_half", trim_half, 1'b0);
                expect_bit("ready", ready, 1'b1);
                expect_bit("dvalid", dvalid, phase == 0 && cycle >= 52);
                if (phase < 3 && (dac_hi !== 9'd0 || dac_lo !== 9'd0)) begin
                    failures++;
                    $display("FAIL cycle %0d: DAC lines not at their start state", cycle);
                end
                if (phase >= 3 && ((dac_hi ^ dac_lo) !== decided || (dac_hi & dac_lo) !== 9'd0)) begin
                    failures++;
                    $display("FAIL cycle %0d: DAC lines %b %b", cycle, dac_hi, dac_lo);
                end
                if (dvalid) begin
                    conversions++;
                    $display("dout = %0d", dout);
                    if (dout !== expect_code) begin
                        failures++;
                        $display("FAIL cycle %0d: dout = %0d, expected %0d", cycle, dout, expect_code);
                    end
                end
            end
        end
    end

    // SEQUENCE
    initial begin
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        void'($value$plusargs("vin_mv=%f", vin_mv));
        void'($value$plusargs("contrary_mask=%d", contrary_mask));
        if ($countones(contrary_mask[4:0]) > 2) begin
            $fatal(1, "contrary_mask %b leaves no true majority", contrary_mask[4:0]);
        end
        reference_trim();
        reference_conversion();

        #1 rst_n = 1'b0;

        // Release just after a rising edge, so that every cycle is a whole one.
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        released = 1'b1;

        wait (cycle == LAST);
        #1;
        if (strobes != 25) begin
            failures++;
            $display("FAIL: %0d trim strobes, expected 25", strobes);
        end
        if (trim_code !== {expect_sign, expect_mag}) begin
            failures++;
            $display("FAIL: trim_code = %b, expected %b", trim_code, {expect_sign, expect_mag});
        end
        if (conversions != 3) begin
            failures++;
            $display("FAIL: %0d conversions, expected 3", conversions);
        end
        $display("trim_code = %0d", trim_code);

        // A mid-run reset must clear every output at once.
        rst_n = 1'b0;
        #1;
        if ({sample_en, cmp_en, short_en, dac_hi, dac_lo, trim_code, trim_half, dout, dvalid, ready} !== '0) begin
            failures++;
            $display("FAIL: outputs not at reset values");
        end

        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures + unknowns);
        $finish;
    end

endmodule
