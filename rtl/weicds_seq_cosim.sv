// weicds_seq with one input vector and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module weicds_seq_cosim (
    input  logic [28:0] in_vec,
    output logic [14:0] out_vec
);

  weicds_seq sequencer (
      .clk      (in_vec[28]),
      .rst_n    (in_vec[27]),
      .pd       (in_vec[26]),
      .frame_len(in_vec[25:14]),
      .read_slot(in_vec[13:2]),
      .gain     (in_vec[1:0]),
      .rst      (out_vec[14]),
      .r1       (out_vec[13]),
      .s1       (out_vec[12]),
      .r2       (out_vec[11]),
      .s2       (out_vec[10]),
      .pre      (out_vec[9]),
      .sel_a    (out_vec[8]),
      .sel_b    (out_vec[7]),
      .pd_a     (out_vec[6]),
      .unit_b   (out_vec[5]),
      .units_cd (out_vec[4]),
      .ready    (out_vec[3]),
      .valid    (out_vec[2]),
      .range    (out_vec[1:0])
  );

endmodule
