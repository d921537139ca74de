// Self-checking testbench of sar_ctrl inside the real-number channel model, driven by a case file.

`timescale 1ns/1ps

module tb_controller;

    localparam real PERIOD = 1000.0 / 60.0;
    localparam real VCM    = 0.9;
    localparam int  PATIENCE = 120;          // edges to wait for ready or dvalid

    real        vinp = VCM, vinn = VCM, vref = 1.2;
    logic       clk = 1'b0, rst_n = 1'b0;
    logic       sample_en, cmp_en, short_en, trim_sign, trim_half, dvalid, ready, cmp;
    logic [8:0] dac_hi, dac_lo;
    logic [3:0] trim_mag;
    logic [4:0] trim_code;
    logic [9:0] dout;

    flensar_adc_model model (
        .vinp, .vinn, .vref, .clk, .rst_n, .sample_en, .cmp_en, .short_en, .dac_hi, .dac_lo,
        .trim_sign, .trim_mag, .trim_half, .trim_code, .dout, .dvalid, .ready, .cmp
    );

    always #(PERIOD / 2.0) clk = !clk;

    // FAILURES
    string path;
    int    line_number = 0;
    int    failures = 0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s:%0d: %s", path, line_number, text);
    endtask

    // EVENTS AFTER THE RELEASE
    // Each is the rising edge, counted from the release of rst_n, at which the
    // line first changed that way. The last trim change is the last edge that
    // moved trim_sign, trim_mag or trim_half before ready.
    localparam int EVENTS = 7;

    function automatic string event_name(input int index);
        case (index)
            0: event_name = "sample_end";
            1: event_name = "short_start";
            2: event_name = "first_strobe";
            3: event_name = "last_trim_change";
            4: event_name = "short_end";
            5: event_name = "ready";
            default: event_name = "first_dvalid";
        endcase
    endfunction

    int   edges = 0;
    logic released = 1'b0;
    int   seen [EVENTS];
    int   expected [EVENTS];
    int   conversions = 0;

    logic       last_sample_en, last_short_en, last_cmp_en, last_ready, last_dvalid;
    logic [5:0] last_trim;

    task automatic clear_events();
        for (int i = 0; i < EVENTS; i++)
            seen[i] = -1;
        conversions = 0;
        {last_sample_en, last_short_en, last_cmp_en, last_ready, last_dvalid} = {sample_en, short_en, cmp_en, ready, dvalid};
        last_trim = {trim_sign, trim_mag, trim_half};
    endtask

    function automatic void note(input int event_index);
        if (seen[event_index] < 0)
            seen[event_index] = edges;
    endfunction

    always @(posedge clk) begin
        if (released)
            edges++;
        #0.01;
        if (released) begin
            if (last_sample_en && !sample_en) note(0);
            if (!last_short_en && short_en)   note(1);
            if (!last_cmp_en && cmp_en)       note(2);
            if (last_trim !== {trim_sign, trim_mag, trim_half} && !ready)
                seen[3] = edges;
            if (last_short_en && !short_en)   note(4);
            if (!last_ready && ready)         note(5);
            if (!last_dvalid && dvalid)       note(6);
        end
        {last_sample_en, last_short_en, last_cmp_en, last_ready, last_dvalid} = {sample_en, short_en, cmp_en, ready, dvalid};
        last_trim = {trim_sign, trim_mag, trim_half};
    end

    task automatic check_event(input int event_index);
        if (expected[event_index] < 0)
            $fatal(1, "%s:%0d: no schedule line for %s", path, line_number, event_name(event_index));
        if (seen[event_index] != expected[event_index])
            fail($sformatf("%s at edge %0d, expected %0d", event_name(event_index), seen[event_index],
                           expected[event_index]));
    endtask

    // COMMANDS
    // Assert reset with the clock running, hold it three edges, then release it
    // the given time after a rising edge (before the next one if negative).
    task automatic start(input real phase_ns);
        rst_n = 1'b0;
        released = 1'b0;
        repeat (3) @(posedge clk);
        if (phase_ns < 0.0)
            #(PERIOD + phase_ns);
        else
            #(phase_ns);
        edges = 0;
        clear_events();
        rst_n = 1'b1;
        released = 1'b1;
    endtask

    task automatic abort(input int edge_number);
        if (!released || edges >= edge_number)
            $fatal(1, "%s:%0d: edge %0d after the release has passed", path, line_number, edge_number);
        wait (edges == edge_number);
        #(0.3 * PERIOD);
        rst_n = 1'b0;
        released = 1'b0;
        #0.001;
        if ({sample_en, cmp_en, short_en, dac_hi, dac_lo, trim_code, trim_half, dout, dvalid, ready} !== '0)
            fail("outputs not at their reset values just after reset was asserted");
    endtask

    // Outputs move only on rising edges or at reset, so a line is read just after each edge.
    function automatic logic line_value(input string name);
        if (name == "ready")
            line_value = ready;
        else if (name == "sample_en")
            line_value = sample_en;
        else
            line_value = dvalid;
    endfunction

    task automatic wait_for(input string name, output logic timed_out);
        int limit;
        limit = edges + PATIENCE;
        while (line_value(name) !== 1'b1 && edges < limit) begin
            @(posedge clk);
            #0.02;
        end
        timed_out = line_value(name) !== 1'b1;
        if (timed_out)
            fail($sformatf("%s did not rise within %0d edges", name, PATIENCE));
    endtask

    task automatic expect_trim(input int sign, input int magnitude);
        logic timed_out;
        if (!released)
            $fatal(1, "%s:%0d: expect_trim with reset asserted", path, line_number);
        wait_for("ready", timed_out);
        if (timed_out)
            return;
        for (int i = 0; i < 6; i++)
            check_event(i);
        if (trim_code !== {1'(sign), 4'(magnitude)})
            fail($sformatf("trim_code sign %b magnitude %0d, expected sign %0d magnitude %0d",
                           trim_code[4], trim_code[3:0], sign, magnitude));
    endtask

    task automatic convert(input real input_mv, input int code);
        logic timed_out;
        if (!released || ready !== 1'b1)
            $fatal(1, "%s:%0d: convert before the trim has ended", path, line_number);
        wait_for("sample_en", timed_out);
        if (timed_out)
            return;
        vinp = VCM + 0.5e-3 * input_mv;
        vinn = VCM - 0.5e-3 * input_mv;
        @(negedge sample_en);
        wait_for("dvalid", timed_out);
        if (timed_out)
            return;
        conversions++;
        if (conversions == 1)
            check_event(6);
        if (dout !== 10'(code))
            fail($sformatf("dout %0d for %.4f mV, expected %0d", dout, input_mv, code));
        @(negedge dvalid);
    endtask

    // CASE FILE
    // One command a line, "#" starts a comment:
    //   schedule EVENT EDGE, param NAME VALUE, start PHASE_NS, abort EDGE,
    //   expect_trim SIGN MAGNITUDE, convert INPUT_MV CODE
    initial begin
        int    file, count;
        string line, text, command, word, extra;
        real   number_a, number_b;

        for (int i = 0; i < EVENTS; i++)
            expected[i] = -1;
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "+cases=PATH is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s cannot be read", path);
        #1;

        while ($fgets(line, file)) begin
            line_number++;
            text = "";
            for (int i = 0; i < line.len() && line[i] != "#"; i++)
                text = {text, line.substr(i, i)};
            count = $sscanf(text, "%s", command);
            if (count <= 0)
                continue;

            if (command == "schedule" || command == "param") begin
                count = $sscanf(text, "%s %s %f %s", command, word, number_a, extra);
                if (count != 3)
                    $fatal(1, "%s:%0d: %s takes a name and a number", path, line_number, command);
                if (command == "param") begin
                    if (!model.set_parameter(word, number_a))
                        $fatal(1, "%s:%0d: unknown model parameter %s", path, line_number, word);
                end else begin
                    count = 0;
                    for (int i = 0; i < EVENTS; i++)
                        if (word == event_name(i)) begin
                            expected[i] = $rtoi(number_a);
                            count = 1;
                        end
                    if (count == 0)
                        $fatal(1, "%s:%0d: unknown event %s", path, line_number, word);
                end
            end else begin
                count = $sscanf(text, "%s %f %f %s", command, number_a, number_b, extra);
                if (command == "start" && count == 2)
                    start(number_a);
                else if (command == "abort" && count == 2)
                    abort($rtoi(number_a));
                else if (command == "expect_trim" && count == 3)
                    expect_trim($rtoi(number_a), $rtoi(number_b));
                else if (command == "convert" && count == 3)
                    convert(number_a, $rtoi(number_b));
                else
                    $fatal(1, "%s:%0d: cannot read '%s'", path, line_number, text);
            end
        end
        $fclose(file);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
