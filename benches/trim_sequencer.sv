// Trim bench sequencer: the controller's own start-up search, then offset bisections on the comparator.
`timescale 1ns/1ps

module trim_sequencer #(
  parameter int STEPS = 12,              // bisection steps a phase, 40 uV apart
  parameter int SPAN  = 8192,            // half range, in input units of 10 uV
  parameter bit RANGE_ONLY = 1'b0        // pre-trim and full-code phases alone, from reset
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  output logic        sample_en,
  output logic        short_en,
  output logic        cmp_en,
  output logic        trim_sign,
  output logic [3:0]  trim_mag,
  output logic        trim_half,
  output logic [1:0]  phase,             // 0 search, 1 pre-trim, 2 full code, 3 after trim
  output logic [14:0] input_code         // offset binary, 16384 is zero input
);

  logic        ctrl_sample_en, ctrl_cmp_en, ctrl_short_en, ctrl_trim_sign, ctrl_trim_half;
  logic        ctrl_dvalid, ctrl_ready;
  logic [3:0]  ctrl_trim_mag;
  logic [4:0]  ctrl_trim_code;
  logic [8:0]  ctrl_dac_hi, ctrl_dac_lo;
  logic [9:0]  ctrl_dout;

  sar_ctrl controller (
    .clk(clk), .rst_n(rst_n), .cmp(cmp),
    // No mode is used here: the start-up search alone.
    .pd(1'b0), .trim_req(1'b0), .trim_load(1'b0), .trim_in(5'd0),
    .sample_en(ctrl_sample_en), .cmp_en(ctrl_cmp_en), .short_en(ctrl_short_en),
    .dac_hi(ctrl_dac_hi), .dac_lo(ctrl_dac_lo),
    .trim_sign(ctrl_trim_sign), .trim_mag(ctrl_trim_mag), .trim_half(ctrl_trim_half),
    .trim_code(ctrl_trim_code), .dout(ctrl_dout), .dvalid(ctrl_dvalid), .ready(ctrl_ready)
  );

  // BISECTION STATE
  logic signed [15:0] low, high;
  logic [4:0]         step;
  logic               pretrim_sign;      // trim sign that the pre-trim offset needs

  wire signed [15:0] middle = (low + high) >>> 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= RANGE_ONLY ? 2'd1 : 2'd0;
      low          <= -16'(SPAN);
      high         <= 16'(SPAN);
      step         <= '0;
      pretrim_sign <= 1'b0;
    end else if (phase == 2'd0) begin
      if (ctrl_ready) begin
        phase <= 2'd1;
        step  <= '0;
      end
    end else begin
      // A one decision means the input was above the threshold. The first
      // decision of a phase tests the middle set up on the phase's first edge.
      if (step != 0) begin
        if (cmp) high <= middle;
        else     low  <= middle;
      end

      if (step == 5'(STEPS)) begin
        if (phase == 2'd1)
          pretrim_sign <= (middle < 0);
        if (phase != 2'd3)
          phase <= phase + 2'd1;
        low  <= -16'(SPAN);
        high <= 16'(SPAN);
        step <= '0;
      end else begin
        step <= step + 5'd1;
      end
    end
  end

  // SWITCH AND COMPARATOR LINES
  // The bisections keep the sampling switches tracking, so in a whole-core
  // bench the input reaches the comparator through the top plates.
  always_comb begin
    sample_en = (phase == 2'd0) ? ctrl_sample_en : 1'b1;
    short_en  = (phase == 2'd0) ? ctrl_short_en : 1'b0;
    case (phase)
      2'd0: begin
        cmp_en     = ctrl_cmp_en;
        trim_sign  = ctrl_trim_sign;
        trim_mag   = ctrl_trim_mag;
        trim_half  = ctrl_trim_half;
        input_code = 15'd16384;
      end
      2'd1: begin
        cmp_en     = 1'b1;
        trim_sign  = 1'b0;
        trim_mag   = 4'd0;
        trim_half  = 1'b0;
        input_code = 15'(16384 + middle);
      end
      2'd2: begin
        cmp_en     = 1'b1;
        trim_sign  = pretrim_sign;
        trim_mag   = 4'd15;
        trim_half  = 1'b0;
        input_code = 15'(16384 + middle);
      end
      default: begin
        cmp_en     = 1'b1;
        trim_sign  = ctrl_trim_sign;
        trim_mag   = ctrl_trim_mag;
        trim_half  = 1'b0;
        input_code = 15'(16384 + middle);
      end
    endcase
  end

endmodule

// D_COSIM WRAPPER
// ngspice hands a d_cosim instance one input vector and one output vector,
// and the first node of each XSPICE port list is the most significant bit.
module trim_sequencer_cosim #(
  parameter bit RANGE_ONLY = 1'b0
) (
  input  logic [2:0]  in_vec,            // clk, rst_n, cmp
  output logic [25:0] out_vec            // sample_en, short_en, cmp_en, trim_sign, trim_mag[3:0], trim_half, phase[1:0], input_code[14:0]
);

  logic        sample_en, short_en, cmp_en, trim_sign, trim_half;
  logic [3:0]  trim_mag;
  logic [1:0]  phase;
  logic [14:0] input_code;

  trim_sequencer #(.RANGE_ONLY(RANGE_ONLY)) sequencer (
    .clk(in_vec[2]), .rst_n(in_vec[1]), .cmp(in_vec[0]),
    .sample_en(sample_en), .short_en(short_en), .cmp_en(cmp_en), .trim_sign(trim_sign), .trim_mag(trim_mag), .trim_half(trim_half),
    .phase(phase), .input_code(input_code)
  );

  assign out_vec = {sample_en, short_en, cmp_en, trim_sign, trim_mag, trim_half, phase, input_code};

endmodule
