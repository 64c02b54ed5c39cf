`timescale 1ns / 1ps
module lna_seq_cosim (
    input  wire [4:0] controls,
    output wire [4:0] status
);

  // ngspice's d_cosim takes one input and one output vector, the first node as the top bit:
  // controls = {clk, rst_n, test_en, en, step}, status = {det_en, sel_bias, sel_det, state[1:0]}
  lna_seq sequencer (
      .clk     (controls[4]),
      .rst_n   (controls[3]),
      .test_en (controls[2]),
      .en      (controls[1]),
      .step    (controls[0]),
      .det_en  (status[4]),
      .sel_bias(status[3]),
      .sel_det (status[2]),
      .state   (status[1:0])
  );

endmodule
