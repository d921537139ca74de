// Self-checking testbench of sar_ctrl inside the real-number channel model, driven by a case file.

`timescale 1ns/1ps

module tb_controller;

    localparam real PERIOD = 1000.0 / 60.0;
    localparam real VCM    = 0.9;
    localparam int  PATIENCE = 120;          // edges to wait for ready or dvalid
    localparam int  CONVERSION_EDGES = 12;   // from the edge that starts sampling to dvalid

    real        vinp = VCM, vinn = VCM, vref = 1.2;
    logic       clk = 1'b0, rst_n = 1'b0;
    logic       pd = 1'b0, trim_req = 1'b0, trim_load = 1'b0;
    logic [4:0] trim_in = 5'd0;
    logic       sample_en, cmp_en, short_en, trim_sign, trim_half, dvalid, ready, cmp;
    logic [8:0] dac_hi, dac_lo;
    logic [3:0] trim_mag;
    logic [4:0] trim_code;
    logic [9:0] dout;

    flensar_adc_model model (
        .vinp, .vinn, .vref, .clk, .rst_n, .pd, .trim_req, .trim_load, .trim_in, .sample_en, .cmp_en,
        .short_en, .dac_hi, .dac_lo, .trim_sign, .trim_mag, .trim_half, .trim_code, .dout, .dvalid, .ready, .cmp
    );

    always #(PERIOD / 2.0) clk = !clk;

    // ACTIVITY
    // +vcd=PATH dumps the controller instance for the flow bench's power figure.
    initial begin
        string vcd_path;
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, model.controller);
        end
    end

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

    // HISTORY
    // The lines just after each rising edge since the release, for the commands
    // that check a line over a range of edges.
    localparam int HISTORY_EDGES = 16384;
    logic [38:0] history [HISTORY_EDGES];
    int          history_last = 0;   // last edge in the history

    function automatic logic [38:0] snapshot();
        snapshot = {sample_en, cmp_en, short_en, dac_hi, dac_lo, dvalid, ready, trim_code, trim_half, dout};
    endfunction

    // A line's value in a snapshot; "dac" is every DAC line, dac_hi then dac_lo.
    function automatic logic [17:0] line_in(input string name, input logic [38:0] state);
        if (name == "sample_en")      line_in = 18'(state[38]);
        else if (name == "cmp_en")    line_in = 18'(state[37]);
        else if (name == "short_en")  line_in = 18'(state[36]);
        else if (name == "dac")       line_in = state[35:18];
        else if (name == "dvalid")    line_in = 18'(state[17]);
        else if (name == "ready")     line_in = 18'(state[16]);
        else if (name == "trim_code") line_in = 18'(state[15:11]);
        else if (name == "trim_half") line_in = 18'(state[10]);
        else begin
            line_in = 'x;
            $fatal(1, "%s:%0d: no line %s", path, line_number, name);
        end
    endfunction

    // CONVERSION MONITOR
    // Every conversion, from the edge that starts its sampling: it must end with
    // dvalid 12 edges later, with ready high and the trim code unchanged all the
    // way, and its dout must be the code that the model's own comparator and
    // CDAC give for the input it sampled with that trim code. A conversion cut
    // short by a search or a power-down, a dout from a partial code or a trim
    // change inside a conversion fails here.
    int         open_edge = -1;       // edge that started the conversion in progress
    logic [5:0] open_trim;            // its {trim_code, trim_half}
    logic       open_trim_moved;
    real        open_input;           // input difference at the end of its sampling
    real        open_offset_mv;
    int         monitored = 0;        // conversions whose dout the monitor checked

    always @(negedge sample_en)
        if (released && open_edge >= 0) begin
            open_input = vinp - vinn;
            open_offset_mv = model.offset_mv;
        end

    // The decisions of the model's comparator, from the model's own sampler and
    // CDAC functions and the comparator's trim sum, noise off. A decision within
    // 1 nV of its threshold cannot be told and fails: the case file must avoid it.
    task automatic expected_code(input real difference, input real offset_mv, input logic [5:0] trim,
                                 output logic [9:0] code);
        real held, held_shift, trimmed, overdrive;
        logic [8:0] hi, lo;
        if ((model.noise_on != 0.0 && model.noise_mv != 0.0) || model.trimmed_code >= 0.0)
            $fatal(1, "%s:%0d: the conversion monitor needs noise off and no trimmed_code", path, line_number);
        hi = 9'd0;
        lo = 9'd0;
        held = model.sampled(difference);
        held_shift = model.dac_shift(hi, lo);
        trimmed = offset_mv * 1e-3
                  - (trim[5] ? 1.0 : -1.0) * (real'(trim[4:1]) - 0.5 * real'(trim[0])) * model.trim_step_mv * 1e-3;
        for (int j = 9; j >= 0; j--) begin
            overdrive = held + model.dac_shift(hi, lo) - held_shift + trimmed;
            if (overdrive < 1e-9 && overdrive > -1e-9)
                fail($sformatf("the input %.6f mV puts bit %0d on its threshold", 1e3 * difference, j));
            code[j] = overdrive > 0.0;
            if (j > 0) begin
                hi[j - 1] = code[j];
                lo[j - 1] = !code[j];
            end
        end
    endtask

    task automatic close_conversion();
        logic [9:0] code;
        if (open_edge < 0) begin
            fail($sformatf("dvalid rose at edge %0d with no conversion in progress", edges));
            return;
        end
        if (edges - open_edge != CONVERSION_EDGES)
            fail($sformatf("dvalid %0d edges after the conversion's sampling started, expected %0d",
                           edges - open_edge, CONVERSION_EDGES));
        if (open_trim_moved)
            fail($sformatf("the trim code moved inside the conversion started at edge %0d", open_edge));
        else if (open_trim[0] !== 1'b0)
            fail($sformatf("the conversion started at edge %0d ran with trim_half high", open_edge));
        expected_code(open_input, open_offset_mv, open_trim, code);
        if (dout !== code)
            fail($sformatf("dout %0d at edge %0d for %.4f mV with trim code %0d, expected %0d", dout, edges,
                           1e3 * open_input, open_trim[5:1], code));
        monitored++;
        open_edge = -1;
    endtask

    task automatic monitor_edge();
        if (dvalid && !last_dvalid)
            close_conversion();
        if (open_edge >= 0) begin
            if (ready !== 1'b1 || (sample_en && !last_sample_en)) begin
                fail($sformatf("the conversion started at edge %0d was cut short at edge %0d", open_edge, edges));
                open_edge = -1;
            end else if ({trim_code, trim_half} !== open_trim) begin
                open_trim_moved = 1'b1;
            end
        end
        if (sample_en && !last_sample_en && ready === 1'b1) begin
            open_edge = edges;
            open_trim = {trim_code, trim_half};
            open_trim_moved = 1'b0;
        end
    endtask

    task automatic clear_events();
        for (int i = 0; i < EVENTS; i++)
            seen[i] = -1;
        conversions = 0;
        history_last = 0;
        open_edge = -1;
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
            if (edges >= HISTORY_EDGES)
                $fatal(1, "%s:%0d: more than %0d edges after a release", path, line_number, HISTORY_EDGES - 1);
            history[edges] = snapshot();
            history_last = edges;
            monitor_edge();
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
        open_edge = -1;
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

    task automatic set_input(input real input_mv);
        vinp = VCM + 0.5e-3 * input_mv;
        vinn = VCM - 0.5e-3 * input_mv;
    endtask

    // The next conversion's sampling phase, once ready is high.
    task automatic convert(input real input_mv, input int code);
        logic timed_out;
        if (!released)
            $fatal(1, "%s:%0d: convert with reset asserted", path, line_number);
        wait_for("ready", timed_out);
        if (timed_out)
            return;
        wait_for("sample_en", timed_out);
        if (timed_out)
            return;
        set_input(input_mv);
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

    // Conversions of random inputs, each in the middle of its code's step with the
    // trim code in use, so the monitor checks every dout. Returns after the last dvalid.
    task automatic random_conversions(input int count, input int seed);
        integer state;
        real    lsb_mv, residual_mv, input_mv;
        int     target, first;
        logic   timed_out;
        if (!released)
            $fatal(1, "%s:%0d: random_conversions with reset asserted", path, line_number);
        state = seed;
        first = monitored;
        for (int i = 0; i < count; i++) begin
            wait_for("ready", timed_out);
            if (timed_out)
                return;
            wait_for("sample_en", timed_out);
            if (timed_out)
                return;
            lsb_mv = 2.0e3 * model.gain * vref / 1024.0;
            residual_mv = model.offset_mv
                          - (trim_sign ? 1.0 : -1.0) * (real'(trim_mag) - 0.5 * real'(trim_half)) * model.trim_step_mv;
            target = $urandom(state) % 1024;
            state = state + 1;
            input_mv = (real'(target) - 511.5) * lsb_mv - residual_mv;
            set_input(input_mv);
            @(negedge sample_en);
            wait_for("dvalid", timed_out);
            if (timed_out)
                return;
            if (dout !== 10'(target))
                fail($sformatf("dout %0d for %.4f mV, expected %0d", dout, input_mv, target));
            @(negedge dvalid);
        end
        if (monitored - first != count)
            fail($sformatf("the monitor checked %0d of %0d conversions", monitored - first, count));
    endtask

    // Mode inputs, driven at once.
    task automatic drive(input string name, input int value);
        if (name == "pd")             pd = 1'(value);
        else if (name == "trim_req")  trim_req = 1'(value);
        else if (name == "trim_load") trim_load = 1'(value);
        else if (name == "trim_in")   trim_in = 5'(value);
        else
            $fatal(1, "%s:%0d: no mode input %s", path, line_number, name);
        if (value < 0 || value > (name == "trim_in" ? 31 : 1))
            $fatal(1, "%s:%0d: %0d does not fit %s", path, line_number, value, name);
    endtask

    task automatic pulse(input string name, input int cycles);
        drive(name, 1);
        #(cycles * PERIOD);
        drive(name, 0);
    endtask

    // The given time after the given edge after the release. A controller whose
    // lines came late can have passed the edge already: that fails, and the case
    // goes on from where it is.
    task automatic wait_edge(input int edge_number, input real phase_ns);
        if (!released)
            $fatal(1, "%s:%0d: at with reset asserted", path, line_number);
        if (edges >= edge_number) begin
            fail($sformatf("edge %0d had passed (edge %0d) when the case came to it", edge_number, edges));
            return;
        end
        wait (edges == edge_number);
        #(phase_ns);
    endtask

    // A line after every edge from first to last, read from the history once the last has passed.
    task automatic expect_line(input string name, input int value, input int first, input int last);
        logic [17:0] found;
        if (first > last || first < 1)
            $fatal(1, "%s:%0d: no edges from %0d to %0d", path, line_number, first, last);
        void'(line_in(name, '0));
        if (released && edges <= last)
            wait (edges == last + 1 || !released);
        #0.02;
        for (int e = first; e <= last; e++) begin
            if (e > history_last) begin
                fail($sformatf("%s: edge %0d was not reached", name, e));
                return;
            end
            found = line_in(name, history[e]);
            if (found !== 18'(value)) begin
                fail($sformatf("%s = %0d after edge %0d, expected %0d from edge %0d to %0d", name, found, e,
                               value, first, last));
                return;
            end
        end
    endtask

    // A one-bit line that changed to value at the given edge.
    task automatic expect_change(input string name, input int value, input int edge_number);
        expect_line(name, 1 - value, edge_number - 1, edge_number - 1);
        expect_line(name, value, edge_number, edge_number);
    endtask

    task automatic expect_code(input int sign, input int magnitude);
        if (!released)
            $fatal(1, "%s:%0d: expect_code with reset asserted", path, line_number);
        if (trim_code !== {1'(sign), 4'(magnitude)} || trim_half !== 1'b0)
            fail($sformatf("trim_code sign %b magnitude %0d trim_half %b at edge %0d, expected sign %0d magnitude %0d",
                           trim_code[4], trim_code[3:0], trim_half, edges, sign, magnitude));
    endtask

    // CASE FILE
    // One command a line, "#" starts a comment. Edges count from the release of rst_n.
    //   schedule EVENT EDGE, param NAME VALUE, start PHASE_NS, abort EDGE,
    //   expect_trim SIGN MAGNITUDE, convert INPUT_MV CODE, input INPUT_MV,
    //   random_conversions COUNT SEED,
    //   set MODE_INPUT VALUE, pulse MODE_INPUT CYCLES, at EDGE (0.3 period after it),
    //   expect LINE VALUE FIRST_EDGE LAST_EDGE, rises LINE EDGE, falls LINE EDGE,
    //   expect_code SIGN MAGNITUDE (trim_code now, with trim_half low)
    // Mode inputs: pd, trim_req, trim_load, trim_in (a code from 0 to 31).
    // Lines: sample_en, cmp_en, short_en, dac (every DAC line), dvalid, ready,
    // trim_code, trim_half.
    initial begin
        int    file, count;
        string line, text, command, word, extra;
        real   number_a, number_b, number_c;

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

            if (command == "schedule" || command == "param" || command == "set" || command == "pulse"
                || command == "rises" || command == "falls") begin
                count = $sscanf(text, "%s %s %f %s", command, word, number_a, extra);
                if (count != 3)
                    $fatal(1, "%s:%0d: %s takes a name and a number", path, line_number, command);
                if (command == "param") begin
                    if (!model.set_parameter(word, number_a))
                        $fatal(1, "%s:%0d: unknown model parameter %s", path, line_number, word);
                end else if (command == "set") begin
                    drive(word, $rtoi(number_a));
                end else if (command == "pulse") begin
                    pulse(word, $rtoi(number_a));
                end else if (command == "rises" || command == "falls") begin
                    expect_change(word, command == "rises", $rtoi(number_a));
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
            end else if (command == "expect") begin
                count = $sscanf(text, "%s %s %f %f %f %s", command, word, number_a, number_b, number_c, extra);
                if (count != 5)
                    $fatal(1, "%s:%0d: expect takes a line, a value and two edges", path, line_number);
                expect_line(word, $rtoi(number_a), $rtoi(number_b), $rtoi(number_c));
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
                else if (command == "input" && count == 2)
                    set_input(number_a);
                else if (command == "random_conversions" && count == 3)
                    random_conversions($rtoi(number_a), $rtoi(number_b));
                else if (command == "at" && count == 2)
                    wait_edge($rtoi(number_a), 0.3 * PERIOD);
                else if (command == "expect_code" && count == 3)
                    expect_code($rtoi(number_a), $rtoi(number_b));
                else
                    $fatal(1, "%s:%0d: cannot read '%s'", path, line_number, text);
            end
        end
        $fclose(file);

        $display("monitored_conversions = %0d", monitored);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
