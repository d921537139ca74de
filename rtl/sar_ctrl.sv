// Start-up offset trim and conversion sequencer for one Flensar SAR channel.

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous, active low
    input  logic       cmp,        // comparator outp, held by its SR latch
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

    logic [1:0] release_sync;
    logic       run_n;                 // rst_n released through the synchroniser
    logic [5:0] step;
    logic [5:0] step_next;
    logic       ready_next;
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

    always_comb begin
        if (ready) begin
            ready_next = 1'b1;
            step_next  = (step == CONV_CYCLES - 1) ? 6'd0 : step + 6'd1;
        end else if (step == TRIM_CYCLES - 1) begin
            ready_next = 1'b1;
            step_next  = 6'd0;
        end else begin
            ready_next = 1'b0;
            step_next  = step + 6'd1;
        end
    end

    // TRIM VOTE
    // Groups 0 to 4 test the sign, then magnitude bits 3 to 0. Slots 0 to 4
    // of a group are strobes and slot 5 lets the new code settle.
    always_comb begin
        in_search  = !ready && step >= SEARCH_START && step < SEARCH_END;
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
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            step     <= 6'd0;
            ready    <= 1'b0;
            cmp_en   <= 1'b0;
            short_en <= 1'b0;
        end else begin
            step     <= step_next;
            ready    <= ready_next;
            cmp_en   <= strobe_cycle(ready_next, step_next);
            short_en <= !ready_next && step_next >= SHORT_START && step_next < SHORT_END;
        end
    end

    // SAMPLING SWITCHES
    // sample_en is cleared by rst_n itself, not by run_n, so the switches hold
    // and their boost capacitors recharge for as long as reset lasts. It rises
    // on the edge that ends the synchroniser, so cycles 0 and 1 are a fresh track.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sample_en <= 1'b0;
        else if (!run_n)
            sample_en <= release_sync[0];
        else
            sample_en <= step_next < SAMPLE_END;
    end

    // TRIM SEARCH
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            ones      <= 3'd0;
            trim_sign <= 1'b0;
            trim_mag  <= 4'd0;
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
