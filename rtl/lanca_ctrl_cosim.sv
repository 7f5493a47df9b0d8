// lanca_ctrl for ngspice's d_cosim: one input vector and two output vectors, first node the MSB.
`timescale 1ns / 1ps

module lanca_ctrl_cosim (
    input  logic [8:0]  din,
    output logic [16:0] dcode,    // d_cosim with Icarus stalls on an output port wider than 32 bits
    output logic [16:0] dctl
);
    logic [33:0] dout;
    assign dcode = dout[33:17];
    assign dctl  = dout[16:0];

    lanca_ctrl u_ctrl (
        .clk        (din[8]),
        .rst_n      (din[7]),
        .entry      (din[6:5]),
        .run        (din[4]),
        .cal        (din[3]),
        .short_conv (din[2]),
        .range      (din[1]),
        .comp       (din[0]),
        .code       (dout[33:23]),
        .code_valid (dout[22]),
        .over_range (dout[21]),
        .trim       (dout[20:15]),
        .cal_done   (dout[14]),
        .sel        (dout[13]),
        .track      (dout[12]),
        .byp        (dout[11]),
        .keep       (dout[10]),
        .amp_step   (dout[9]),
        .amp_hold   (dout[8]),
        .conv_step  (dout[7]),
        .rng        (dout[6]),
        .inten      (dout[5]),
        .rst_int    (dout[4]),
        .ref_pos    (dout[3]),
        .ref_neg    (dout[2]),
        .adc_en     (dout[1]),
        .bias_en    (dout[0])
    );
endmodule
