// Shell that lets ngspice run the I/Q pair's two controllers through one d_cosim
// instance and Icarus.

`timescale 1ns/1ps

// Why one shell holds both controllers: ngspice 45's Icarus shim loads one libvvp
// into the process, and libvvp runs one simulation a process. A deck with two
// d_cosim instances of sar_ctrl_cosim (one compiled file, or two copies of it
// under different names) stops with "This VVP simulation has already run and can
// not be reused" and a segmentation fault as the second instance starts. So the
// pair's bench runs both sar_ctrl instances in one simulation. They share clk and
// rst_n, as the pair's channels do, and each has its own comparator input, its
// own synchroniser and its own state. The pair's bench exercises no mode, so each
// controller's mode inputs (pd, trim_req, trim_load, trim_in) are tied low here.
//
// The shim keeps 32 bits a port, so each channel's 39 outputs are split over two
// ports as in sar_ctrl_cosim, and d_cosim joins the four in declaration order:
// the XSPICE output list is channel I's 39 nodes, MSB first, then channel Q's.
module sar_ctrl_pair_cosim (
    // in_vec, MSB first as listed on the d_cosim instance
    //   [3]      clk
    //   [2]      rst_n
    //   [1]      cmp of channel I
    //   [0]      cmp of channel Q
    input  wire [3:0]  in_vec,
    // Each channel's outputs, bit for bit as sar_ctrl_cosim's out_upper and out_lower:
    //   upper [6]      sample_en
    //   upper [5]      cmp_en
    //   upper [4]      short_en
    //   upper [3:0]    dac_hi8 ... dac_hi5
    //   lower [31:27]  dac_hi4 ... dac_hi0
    //   lower [26:18]  dac_lo8 ... dac_lo0
    //   lower [17]     trim_sign
    //   lower [16:13]  trim_mag3 ... trim_mag0
    //   lower [12]     trim_half
    //   lower [11:2]   dout9 ... dout0
    //   lower [1]      dvalid
    //   lower [0]      ready
    output wire [6:0]  out_i_upper,
    output wire [31:0] out_i_lower,
    output wire [6:0]  out_q_upper,
    output wire [31:0] out_q_lower
);

    wire [38:0] out_i, out_q;
    wire [4:0]  trim_code_i, trim_code_q;   // same bits as trim_sign and trim_mag, left out of the ports

    assign out_i_upper = out_i[38:32];
    assign out_i_lower = out_i[31:0];
    assign out_q_upper = out_q[38:32];
    assign out_q_lower = out_q[31:0];

    sar_ctrl ctrl_i (
        .clk       (in_vec[3]),
        .rst_n     (in_vec[2]),
        .cmp       (in_vec[1]),
        .pd        (1'b0),
        .trim_req  (1'b0),
        .trim_load (1'b0),
        .trim_in   (5'd0),
        .sample_en (out_i[38]),
        .cmp_en    (out_i[37]),
        .short_en  (out_i[36]),
        .dac_hi    (out_i[35:27]),
        .dac_lo    (out_i[26:18]),
        .trim_sign (out_i[17]),
        .trim_mag  (out_i[16:13]),
        .trim_half (out_i[12]),
        .trim_code (trim_code_i),
        .dout      (out_i[11:2]),
        .dvalid    (out_i[1]),
        .ready     (out_i[0])
    );

    sar_ctrl ctrl_q (
        .clk       (in_vec[3]),
        .rst_n     (in_vec[2]),
        .cmp       (in_vec[0]),
        .pd        (1'b0),
        .trim_req  (1'b0),
        .trim_load (1'b0),
        .trim_in   (5'd0),
        .sample_en (out_q[38]),
        .cmp_en    (out_q[37]),
        .short_en  (out_q[36]),
        .dac_hi    (out_q[35:27]),
        .dac_lo    (out_q[26:18]),
        .trim_sign (out_q[17]),
        .trim_mag  (out_q[16:13]),
        .trim_half (out_q[12]),
        .trim_code (trim_code_q),
        .dout      (out_q[11:2]),
        .dvalid    (out_q[1]),
        .ready     (out_q[0])
    );

endmodule
