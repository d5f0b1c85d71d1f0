// weicds_seq with one input vector and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module weicds_seq_cosim (
    input  logic [26:0] in_vec,
    output logic [10:0] out_vec
);

  weicds_seq sequencer (
      .clk      (in_vec[26]),
      .rst_n    (in_vec[25]),
      .pd       (in_vec[24]),
      .frame_len(in_vec[23:12]),
      .read_slot(in_vec[11:0]),
      .rst      (out_vec[10]),
      .r1       (out_vec[9]),
      .s1       (out_vec[8]),
      .r2       (out_vec[7]),
      .s2       (out_vec[6]),
      .pre      (out_vec[5]),
      .sel_a    (out_vec[4]),
      .sel_b    (out_vec[3]),
      .pd_a     (out_vec[2]),
      .ready    (out_vec[1]),
      .valid    (out_vec[0])
  );

endmodule
