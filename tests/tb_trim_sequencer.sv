// Self-checking testbench for the trim bench sequencer with a behavioural comparator.

`timescale 1ns/1ps

module tb_trim_sequencer #(
    parameter bit RANGE_ONLY = 1'b0
);

    localparam real PERIOD     = 1000.0 / 60.0;
    localparam real INPUT_UNIT = 10e-3;          // mV a step of input_code
    localparam int  ZERO_CODE  = 16384;
    localparam int  STEPS      = 14;
    localparam int  LAST_PHASE_STROBES = 20;
    // The sequencer sees ready one edge after it rises. Without the search it
    // holds its first bisection's middle from reset, so the strobe before the
    // first edge after the release tests that middle once more.
    localparam int  FIRST_BISECTION = RANGE_ONLY ? -2 : 41;
    localparam int  FIRST_DECISIONS = RANGE_ONLY ? STEPS + 1 : STEPS;
    localparam int  PHASES = RANGE_ONLY ? 2 : 3;

    // STIMULUS SETTINGS
    real offset_mv    = 7.337;   // comparator threshold before trim
    real trim_step_mv = 2.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cmp = 1'b0;
    logic        sample_en, short_en, cmp_en, trim_sign, trim_half;
    logic [3:0]  trim_mag;
    logic [1:0]  phase;
    logic [14:0] input_code;

    trim_sequencer #(.STEPS(STEPS), .RANGE_ONLY(RANGE_ONLY)) dut (
        .clk, .rst_n, .cmp, .sample_en, .short_en, .cmp_en, .trim_sign, .trim_mag, .trim_half, .phase, .input_code
    );

    always #(PERIOD / 2.0) clk = !clk;

    // COMPARATOR MODEL
    function automatic real trim_shift(input logic sign, input logic [3:0] mag, input logic half);
        real shift;
        shift = (real'(mag) - 0.5 * real'(half)) * trim_step_mv;
        trim_shift = sign ? shift : -shift;
    endfunction

    function automatic real input_mv(input logic [14:0] code);
        input_mv = (real'(code) - real'(ZERO_CODE)) * INPUT_UNIT;
    endfunction

    real        strobe_input;
    logic [1:0] strobe_phase;
    logic       strobe_pending = 1'b0;

    always @(negedge clk) begin
        if (cmp_en) begin
            strobe_input = input_mv(input_code);
            strobe_phase = phase;
            strobe_pending = 1'b1;
            cmp <= #2 (strobe_input > offset_mv + trim_shift(trim_sign, trim_mag, trim_half));
        end
    end

    // REFERENCE
    logic       expect_sign, pretrim_sign;
    logic [3:0] expect_mag;
    real        expect_threshold [1:3];

    task automatic reference();
        logic [3:0] trial;
        expect_sign = (0.0 > offset_mv);
        expect_mag = 4'd0;
        for (int b = 3; b >= 0; b--) begin
            trial = expect_mag | (4'd1 << b);
            if ((0.0 > offset_mv + trim_shift(expect_sign, trial, 1'b1)) == expect_sign)
                expect_mag = trial;
        end
        pretrim_sign = (offset_mv < 0.0);
        expect_threshold[1] = offset_mv;
        expect_threshold[2] = offset_mv + trim_shift(pretrim_sign, 4'd15, 1'b0);
        expect_threshold[3] = offset_mv + trim_shift(expect_sign, expect_mag, 1'b0);
    endtask

    // THRESHOLDS FROM THE DECISIONS
    // As in the trim bench, the first strobe of every phase is left out.
    real        highest_zero [1:3];
    real        lowest_one [1:3];
    int         decisions [1:3];
    logic [1:0] previous_phase = 2'd0;
    int         failures = 0;
    int         cycle = -2;          // cycle 0 starts at the second edge after the release
    logic       released = 1'b0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL cycle %0d: %s", cycle, text);
    endtask

    always @(posedge clk) if (released) cycle++;

    // The decision of the strobe before this edge is settled, the sequencer has not moved yet.
    always @(posedge clk) begin
        if (strobe_pending) begin
            strobe_pending = 1'b0;
            if (released && strobe_phase != 2'd0 && strobe_phase == previous_phase) begin
                decisions[strobe_phase]++;
                if (cmp && strobe_input < lowest_one[strobe_phase])
                    lowest_one[strobe_phase] = strobe_input;
                if (!cmp && strobe_input > highest_zero[strobe_phase])
                    highest_zero[strobe_phase] = strobe_input;
            end
            previous_phase = strobe_phase;
        end
    end

    // Lines sampled 1 ns after each rising edge.
    always @(posedge clk) begin
        #1;
        if (released) begin
            if (cycle < FIRST_BISECTION) begin
                if (phase !== 2'd0) fail($sformatf("phase %0d during the controller's search", phase));
                if (input_code !== 15'(ZERO_CODE)) fail("input not at zero during the search");
                if (cmp_en !== (cycle >= 5 && cycle < 35 && (cycle - 5) % 6 != 5))
                    fail($sformatf("cmp_en = %b during the search", cmp_en));
                if (trim_half !== (cycle >= 10 && cycle < 34))
                    fail($sformatf("trim_half = %b during the search", trim_half));
                // The controller tracks again from the edge that raises ready.
                if (sample_en !== ((cycle >= 0 && cycle < 2) || cycle >= 40))
                    fail($sformatf("sample_en = %b during the search", sample_en));
                if (short_en !== (cycle >= 3 && cycle < 36))
                    fail($sformatf("short_en = %b during the search", short_en));
            end else begin
                if (phase !== 2'(1 + (cycle - FIRST_BISECTION) / (STEPS + 1))
                        && !(phase === 2'd3 && cycle >= FIRST_BISECTION + 2 * (STEPS + 1)))
                    fail($sformatf("phase %0d", phase));
                if (cmp_en !== 1'b1) fail("cmp_en low during a bisection");
                if (sample_en !== 1'b1) fail("sampling switches open during a bisection");
                if (short_en !== 1'b0) fail("short switch closed during a bisection");
                if (trim_half !== 1'b0) fail("trim_half high during a bisection");
                case (phase)
                    2'd1: if ({trim_sign, trim_mag} !== 5'd0) fail("trim applied before trim");
                    2'd2: if ({trim_sign, trim_mag} !== {pretrim_sign, 4'd15}) fail("full code not applied");
                    2'd3: if (!RANGE_ONLY && {trim_sign, trim_mag} !== {expect_sign, expect_mag})
                              fail($sformatf("trim %b%b applied, expected %b%b", trim_sign, trim_mag,
                                             expect_sign, expect_mag));
                    default: fail("phase 0 after the search");
                endcase
            end
        end
    end

    // SEQUENCE
    initial begin
        real estimate, width;
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        reference();
        for (int p = 1; p <= 3; p++) begin
            highest_zero[p] = -1.0e9;
            lowest_one[p] = 1.0e9;
            decisions[p] = 0;
        end

        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        released = 1'b1;

        wait (cycle == FIRST_BISECTION + 2 * (STEPS + 1) + (RANGE_ONLY ? 0 : LAST_PHASE_STROBES) + 1);
        #2;
        for (int p = 1; p <= PHASES; p++) begin
            estimate = 0.5 * (lowest_one[p] + highest_zero[p]);
            width = lowest_one[p] - highest_zero[p];
            $display("phase %0d: %0d decisions, threshold %.3f mV (expected %.3f mV), bracket %.3f mV",
                     p, decisions[p], estimate, expect_threshold[p], width);
            if (width <= 0.0 || width > INPUT_UNIT + 1e-9)
                fail($sformatf("phase %0d bracket %.4f mV", p, width));
            if (estimate - expect_threshold[p] > INPUT_UNIT || expect_threshold[p] - estimate > INPUT_UNIT)
                fail($sformatf("phase %0d threshold off", p));
        end
        if (decisions[1] != FIRST_DECISIONS || decisions[2] != STEPS)
            fail($sformatf("%0d and %0d decisions in phases 1 and 2, expected %0d and %0d",
                           decisions[1], decisions[2], FIRST_DECISIONS, STEPS));
        // Beyond the range the code saturates at 15 and the residual is whatever is left.
        if (!RANGE_ONLY && offset_mv < 15.5 * trim_step_mv && offset_mv > -15.5 * trim_step_mv
                && (expect_threshold[3] > trim_step_mv / 2.0 || expect_threshold[3] < -trim_step_mv / 2.0))
            fail("residual beyond half a step");
        $display("trim_code = %0d", {trim_sign, trim_mag});
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
