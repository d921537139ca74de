// Start-up offset trim, conversion sequencer and modes (re-trim, trim load,
// power-down) for one Flensar SAR channel.

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous, active low
    input  logic       cmp,        // comparator outp, held by its SR latch
    input  logic       pd,         // power-down request, a level
    input  logic       trim_req,   // re-trim request, taken on its rising edge
    input  logic       trim_load,  // trim override, taken on its rising edge
    input  logic [4:0] trim_in,    // code to load, {sign, magnitude[3:0]} like trim_code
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
    output logic       ready
);

    // SCHEDULE
    // The release of rst_n passes two flops, so cycle n starts at rising edge
    // n + 2 counted from the release. The trim code is final at edge 37 and the
    // first conversion starts at edge 42. After the trim, step is the conversion
    // phase.
    localparam int TRIM_CYCLES  = 40;
    localparam int CONV_CYCLES  = 12;
    localparam int SAMPLE_END   = 2;
    localparam int SHORT_START  = 3;
    localparam int SHORT_END    = 36;
    localparam int SEARCH_START = 5;
    localparam int SEARCH_END   = 35;
    localparam int GROUP_CYCLES = 6;   // five strobes and one update cycle

    // MODES
    // The controller is in one of three modes: a trim search (ready and down
    // low), conversions (ready high) or powered down (down high). It changes
    // mode only at a boundary: the edge that ends a conversion or a search, or
    // any edge while powered down. So a conversion or a search always runs to
    // its end, and the trim code never changes inside a conversion.
    //   pd high at a boundary: power down (kept while pd stays high).
    //   else a request pending: the search, from code zero as at start-up.
    //   else: a conversion, with a pending load applied at its first edge.

    logic [1:0] release_sync;
    logic       run_n;                 // rst_n released through the synchroniser
    logic [1:0] pd_sync, req_sync, load_sync;
    logic [4:0] trim_in_meta;          // first flop of trim_in's synchroniser
    logic       pd_s, req_s, load_s;   // synchronised levels
    logic [4:0] trim_in_s;
    logic       req_last, load_last;   // the synchronised levels one edge later
    logic       req_rise, load_rise;
    logic       req_pending;           // a request waits for the next boundary
    logic       load_pending;          // a load waits for the next conversion's start
    logic [4:0] load_code;
    logic       down;                  // powered down
    logic       searching;
    logic       boundary;
    logic       start_search;
    logic       start_conversion;
    logic [5:0] step;
    logic [5:0] step_next;
    logic       ready_next;
    logic       down_next;
    logic [2:0] ones;                  // ones seen in the current vote
    logic [2:0] group_slot;
    logic [2:0] group;
    logic       in_search;
    logic       vote_done;
    logic       majority;

    // RESET SYNCHRONISER
    // Assertion stays asynchronous. The release reaches every other flop on one
    // clock edge, so the whole state starts together whatever the phase of rst_n.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // MODE INPUT SYNCHRONISERS
    // Each mode input passes two flops, cleared by rst_n itself, so no mode
    // input acts while rst_n is low. trim_in passes its two flops beside
    // trim_load, so the code taken with a load is trim_in as sampled on the
    // edge that first sampled trim_load high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sync         <= 2'b00;
            req_sync        <= 2'b00;
            load_sync       <= 2'b00;
            trim_in_meta    <= 5'd0;
            trim_in_s       <= 5'd0;
        end else begin
            pd_sync         <= {pd_sync[0], pd};
            req_sync        <= {req_sync[0], trim_req};
            load_sync       <= {load_sync[0], trim_load};
            trim_in_meta    <= trim_in;
            trim_in_s       <= trim_in_meta;
        end
    end

    assign pd_s      = pd_sync[1];
    assign req_s     = req_sync[1];
    assign load_s    = load_sync[1];
    assign req_rise  = req_s && !req_last;
    assign load_rise = load_s && !load_last;

    // NEXT MODE AND STEP
    always_comb begin
        searching        = !ready && !down;
        boundary         = down || (ready ? step == CONV_CYCLES - 1 : step == TRIM_CYCLES - 1);
        start_search     = boundary && !pd_s && req_pending;
        start_conversion = boundary && !pd_s && !req_pending;
        if (boundary) begin
            down_next  = pd_s;
            ready_next = start_conversion;
            step_next  = 6'd0;
        end else begin
            down_next  = down;
            ready_next = ready;
            step_next  = step + 6'd1;
        end
    end

    // TRIM VOTE
    // Groups 0 to 4 test the sign, then magnitude bits 3 to 0. Slots 0 to 4
    // of a group are strobes and slot 5 lets the new code settle.
    always_comb begin
        in_search  = searching && step >= SEARCH_START && step < SEARCH_END;
        group      = 3'((step - SEARCH_START) / GROUP_CYCLES);
        group_slot = 3'((step - SEARCH_START) % GROUP_CYCLES);
        vote_done  = in_search && group_slot == 3'd4;
        majority   = (ones + {2'b00, cmp}) >= 3'd3;
    end

    function automatic logic strobe_cycle(input logic converting, input logic [5:0] cycle);
        if (converting)
            strobe_cycle = cycle >= SAMPLE_END;
        else
            strobe_cycle = cycle >= SEARCH_START && cycle < SEARCH_END
                           && ((cycle - SEARCH_START) % GROUP_CYCLES) != GROUP_CYCLES - 1;
    endfunction

    // SEQUENCER
    // While powered down, step stays 0 and ready low, at which cmp_en and
    // short_en are low.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            step     <= 6'd0;
            ready    <= 1'b0;
            down     <= 1'b0;
            cmp_en   <= 1'b0;
            short_en <= 1'b0;
        end else begin
            step     <= step_next;
            ready    <= ready_next;
            down     <= down_next;
            cmp_en   <= strobe_cycle(ready_next, step_next);
            short_en <= !ready_next && step_next >= SHORT_START && step_next < SHORT_END;
        end
    end

    // REQUESTS AND LOADS
    // A request is taken on the edge after the synchronised trim_req rises.
    // Taken during a search, or on the edge that starts one, it is served by
    // that search and dropped; otherwise it waits for the next boundary, also
    // through a power-down, and the search runs once pd has been released.
    // A load keeps the code and waits for the next conversion's first edge, so
    // a search that runs first (start-up or requested) ends with the loaded code.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            req_last     <= 1'b0;
            load_last    <= 1'b0;
            req_pending  <= 1'b0;
            load_pending <= 1'b0;
            load_code    <= 5'd0;
        end else begin
            req_last  <= req_s;
            load_last <= load_s;
            if (start_search)
                req_pending <= 1'b0;
            else if (req_rise && !searching)
                req_pending <= 1'b1;
            if (load_rise) begin
                load_pending <= 1'b1;
                load_code    <= trim_in_s;
            end else if (start_conversion) begin
                load_pending <= 1'b0;
            end
        end
    end

    // SAMPLING SWITCHES
    // Powered down, sample_en is low and the switches hold as they do in reset.
    // sample_en is cleared by rst_n itself, not by run_n, so the switches hold
    // and their boost capacitors recharge for as long as reset lasts. It rises
    // on the edge that ends the synchroniser, so cycles 0 and 1 are a fresh track.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sample_en <= 1'b0;
        else if (!run_n)
            sample_en <= release_sync[0];
        else
            sample_en <= !down_next && step_next < SAMPLE_END;
    end

    // TRIM CODE
    // A search starts from code zero, as the start-up one does after reset. A
    // loaded code replaces the code in use on the first edge of a conversion,
    // with trim_half low, since trim_half is only the search's half step.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            ones      <= 3'd0;
            trim_sign <= 1'b0;
            trim_mag  <= 4'd0;
            trim_half <= 1'b0;
        end else if (start_search) begin
            ones      <= 3'd0;
            trim_sign <= 1'b0;
            trim_mag  <= 4'd0;
            trim_half <= 1'b0;
        end else if (start_conversion && load_pending) begin
            trim_sign <= load_code[4];
            trim_mag  <= load_code[3:0];
            trim_half <= 1'b0;
        end else if (vote_done) begin
            ones <= 3'd0;
            if (group == 3'd0) begin
                trim_sign <= majority;
                trim_mag  <= 4'b1000;
                trim_half <= 1'b1;
            end else begin
                // Drop the bit under test once the polarity flips, then try the next one.
                if (majority != trim_sign)
                    trim_mag[4 - group] <= 1'b0;
                if (group == 3'd4)
                    trim_half <= 1'b0;
                else
                    trim_mag[3 - group] <= 1'b1;
            end
        end else if (in_search && group_slot < 3'd4) begin
            ones <= ones + {2'b00, cmp};
        end
    end

    assign trim_code = {trim_sign, trim_mag};

    // CONVERSION DATAPATH
    // dac_hi holds D9 to D1 as they are decided, so it doubles as the SAR register.
    // It is cleared on the edge that ends each conversion, so the DAC lines are
    // all low through a search and a power-down.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            dac_hi <= 9'd0;
            dac_lo <= 9'd0;
            dout   <= 10'd0;
            dvalid <= 1'b0;
        end else begin
            dvalid <= 1'b0;
            if (ready && step >= SAMPLE_END && step < CONV_CYCLES - 1) begin
                dac_hi[10 - step] <= cmp;
                dac_lo[10 - step] <= !cmp;
            end else if (ready && step == CONV_CYCLES - 1) begin
                dout   <= {dac_hi, cmp};
                dvalid <= 1'b1;
                dac_hi <= 9'd0;
                dac_lo <= 9'd0;
            end
        end
    end

endmodule
