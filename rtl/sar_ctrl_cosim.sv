// Two-vector shell that lets ngspice run sar_ctrl through d_cosim and Icarus.

`timescale 1ns/1ps

module sar_ctrl_cosim (
    // in_vec, MSB first as listed on the d_cosim instance
    //   [2]      clk
    //   [1]      rst_n
    //   [0]      cmp
    input  wire [2:0]  in_vec,
    // out_vec, MSB first as listed on the d_cosim instance
    //   [38]     sample_en
    //   [37]     cmp_en
    //   [36]     short_en
    //   [35:27]  dac_hi8 ... dac_hi0
    //   [26:18]  dac_lo8 ... dac_lo0
    //   [17]     trim_sign
    //   [16:13]  trim_mag3 ... trim_mag0
    //   [12]     trim_half
    //   [11:2]   dout9 ... dout0
    //   [1]      dvalid
    //   [0]      ready
    output wire [38:0] out_vec
);

    wire [4:0] trim_code;   // same bits as trim_sign and trim_mag, left out of the vector

    sar_ctrl ctrl (
        .clk       (in_vec[2]),
        .rst_n     (in_vec[1]),
        .cmp       (in_vec[0]),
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
