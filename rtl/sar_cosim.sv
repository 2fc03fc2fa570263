`timescale 1ns/1ps

// one input and one output vector for d_cosim
module sar_cosim (
  input  logic [10:0] in,
  output logic [16:0] out
);

  sar core (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .cal_en  (in[2]),
    .comp    (in[3]),
    .code_in (in[9:4]),
    .range2  (in[10]),
    .code    (out[5:0]),
    .done    (out[6]),
    .en_cal  (out[7]),
    .sel_pos (out[8]),
    .sel_neg (out[9]),
    .pre     (out[10]),
    .park    (out[11]),
    .win_s   (out[12]),
    .win_c   (out[13]),
    .strobe  (out[14]),
    .bank_on (out[15]),
    .bank_slow (out[16])
  );


endmodule
