// Shell that lets ngspice run sar_ctrl through d_cosim and Icarus.

`timescale 1ns/1ps

// The Icarus shim of ngspice 45 keeps 32 bits a port, so a wider port loses its
// upper bits and a change below them hangs the run. The outputs are therefore
// split over two ports, which d_cosim joins in declaration order: the XSPICE
// output list is the same 39 nodes, MSB first, as for one vector.
module sar_ctrl_cosim (
    // in_vec, MSB first as listed on the d_cosim instance
    //   [10]     clk
    //   [9]      rst_n
    //   [8]      cmp
    //   [7]      pd
    //   [6]      trim_req
    //   [5]      trim_load
    //   [4:0]    trim_in4 ... trim_in0
    input  wire [10:0] in_vec,
    // out_upper and out_lower, MSB first as listed on the d_cosim instance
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
    output wire [6:0]  out_upper,
    output wire [31:0] out_lower
);

    wire [38:0] out_vec;
    wire [4:0]  trim_code;   // same bits as trim_sign and trim_mag, left out of the ports

    assign out_upper = out_vec[38:32];
    assign out_lower = out_vec[31:0];

    sar_ctrl ctrl (
        .clk       (in_vec[10]),
        .rst_n     (in_vec[9]),
        .cmp       (in_vec[8]),
        .pd        (in_vec[7]),
        .trim_req  (in_vec[6]),
        .trim_load (in_vec[5]),
        .trim_in   (in_vec[4:0]),
        .sample_en (out_vec[38]),
        .cmp_en    (out_vec[37]),
        .short_en  (out_vec[36]),
        .dac_hi    (out_vec[35:27]),
        .dac_lo    (out_vec[26:18]),
        .trim_sign (out_vec[17]),
        .trim_mag  (out_vec[16:13]),
        .trim_half (out_vec[12]),
        .trim_code (trim_code),
        .dout      (out_vec[11:2]),
        .dvalid    (out_vec[1]),
        .ready     (out_vec[0])
    );

endmodule
