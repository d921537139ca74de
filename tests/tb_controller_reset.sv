// Reset test of sar_ctrl: every output known and cleared once reset is asserted,
// whatever the mode inputs do while rst_n is low.

`timescale 1ns/1ps

module tb_controller_reset;

    localparam real PERIOD = 1000.0 / 60.0;
    localparam int  OUTPUTS = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       cmp = 1'bx;
    logic       pd = 1'bx, trim_req = 1'bx, trim_load = 1'bx;
    logic [4:0] trim_in = 5'bx;
    logic       sample_en, cmp_en, short_en, trim_sign, trim_half, dvalid, ready;
    logic [8:0] dac_hi, dac_lo;
    logic [3:0] trim_mag;
    logic [4:0] trim_code;
    logic [9:0] dout;

    sar_ctrl dut (
        .clk, .rst_n, .cmp, .pd, .trim_req, .trim_load, .trim_in, .sample_en, .cmp_en, .short_en, .dac_hi, .dac_lo,
        .trim_sign, .trim_mag, .trim_half, .trim_code, .dout, .dvalid, .ready
    );

    bit clock_stopped = 1'b0;

    always #(PERIOD / 2.0) clk = clock_stopped ? 1'b0 : !clk;

    // OUTPUTS
    function automatic string output_name(input int index);
        case (index)
            0: output_name = "sample_en";
            1: output_name = "cmp_en";
            2: output_name = "short_en";
            3: output_name = "dac_hi";
            4: output_name = "dac_lo";
            5: output_name = "trim_sign";
            6: output_name = "trim_mag";
            7: output_name = "trim_half";
            8: output_name = "trim_code";
            9: output_name = "dout";
            10: output_name = "dvalid";
            default: output_name = "ready";
        endcase
    endfunction

    // Value of an output, zero-extended, and its reset value.
    function automatic logic [9:0] output_value(input int index);
        case (index)
            0: output_value = 10'(sample_en);
            1: output_value = 10'(cmp_en);
            2: output_value = 10'(short_en);
            3: output_value = 10'(dac_hi);
            4: output_value = 10'(dac_lo);
            5: output_value = 10'(trim_sign);
            6: output_value = 10'(trim_mag);
            7: output_value = 10'(trim_half);
            8: output_value = 10'(trim_code);
            9: output_value = dout;
            10: output_value = 10'(dvalid);
            default: output_value = 10'(ready);
        endcase
    endfunction

    // CHECKS
    bit checking = 1'b0;                 // from the first assertion of reset on
    bit unknown [OUTPUTS];
    int wrong_values = 0;
    int sampling_in_reset = 0;           // checks that found sample_en not low under reset
    int checks = 0;

    task automatic check_known(input string when);
        checks++;
        for (int i = 0; i < OUTPUTS; i++) begin
            logic [9:0] value;
            value = output_value(i);
            if ((^value === 1'bx) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("FAIL %s at %.3f ns: %s = %b", when, $realtime, output_name(i), output_value(i));
            end
        end
        if (rst_n === 1'b0 && sample_en !== 1'b0) begin
            sampling_in_reset++;
            $display("FAIL %s at %.3f ns: sample_en = %b while rst_n is low", when, $realtime, sample_en);
        end
    endtask

    task automatic check_reset_values(input string when);
        check_known(when);
        for (int i = 0; i < OUTPUTS; i++) begin
            if (output_value(i) !== 10'd0) begin
                wrong_values++;
                $display("FAIL %s at %.3f ns: %s = %b, not its reset value", when, $realtime, output_name(i),
                         output_value(i));
            end
        end
    endtask

    always @(clk) begin
        #0.5;
        if (checking)
            check_known("clocked check");
    end

    // MODE INPUTS
    // While rst_n is low they change between edges (each on its own random
    // draw), then stay high, so a mode that acted in reset would move an output.
    integer mode_seed = 29;

    task automatic modes_high();
        {pd, trim_req, trim_load, trim_in} = 8'hff;
    endtask

    task automatic modes_random();
        {pd, trim_req, trim_load, trim_in} = 8'($random(mode_seed));
    endtask

    // A long reset is held in part with the clock stopped, as the whole-circuit bench does.
    task automatic hold_reset(input string when);
        rst_n = 1'b0;
        #0.001 check_reset_values({when, ", just after assertion"});
        repeat (4) begin
            @(posedge clk);
            #0.5 check_reset_values({when, ", clock running"});
        end
        repeat (6) begin
            @(negedge clk) modes_random();
            @(posedge clk);
            #0.5 check_reset_values({when, ", mode inputs moving"});
        end
        modes_high();
        repeat (4) begin
            @(posedge clk);
            #0.5 check_reset_values({when, ", mode inputs high"});
        end
        clock_stopped = 1'b1;
        #(20 * PERIOD) check_reset_values({when, ", clock stopped"});
        clock_stopped = 1'b0;
        repeat (2) @(posedge clk);
        #0.5 check_reset_values({when, ", clock restarted"});
    endtask

    // Random decisions from the fifth edge after the release, two edges before the search first reads cmp.
    integer seed = 13;

    task automatic run_after_release(input int edges);
        for (int edge_number = 1; edge_number <= edges; edge_number++) begin
            @(negedge clk);
            if (edge_number >= 5)
                cmp <= #2 $random(seed) & 1;
        end
    endtask

    // SEQUENCE
    initial begin
        int count;

        // from power-up, with rst_n, cmp and the mode inputs unknown
        #(3.3 * PERIOD);
        checking = 1'b1;
        hold_reset("first reset");

        // release between edges with cmp still unknown and the mode inputs low,
        // then a trim and two conversions
        {pd, trim_req, trim_load, trim_in} = 8'h00;
        #(0.4 * PERIOD) rst_n = 1'b1;
        run_after_release(42 + 2 * 12 + 5);

        // again in the middle of a conversion, cmp unknown
        cmp = 1'bx;
        #(0.2 * PERIOD);
        hold_reset("reset during a conversion");

        // a release a few ps before a rising edge, the mode inputs held high
        // through it: a trim, a load and then power-down
        @(posedge clk);
        #(PERIOD - 0.003) rst_n = 1'b1;
        run_after_release(60);

        // reset while powered down, then a release with a request and a load
        // rising with it
        cmp = 1'bx;
        #(0.3 * PERIOD);
        hold_reset("reset while powered down");
        {pd, trim_req, trim_load, trim_in} = 8'h00;
        @(posedge clk);
        #(0.5 * PERIOD) begin
            rst_n = 1'b1;
            {trim_req, trim_load} = 2'b11;
        end
        run_after_release(42 + 12 + 4);

        // between edges, in the high half of the clock
        cmp = 1'bx;
        wait (clk === 1'b1);
        #1 rst_n = 1'b0;
        #0.001 check_reset_values("reset between edges");

        $display("checks = %0d", checks);
        $display("wrong_reset_values = %0d", wrong_values);
        $display("sampling_in_reset = %0d", sampling_in_reset);
        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
