// Rising-edge D flip-flop with asynchronous active-low reset on 3.3 V thick-oxide devices, functional model without timing.
`timescale 1ns / 1ps
`celldefine
module ot_hv_dfrbp_tg_1 (Q, Q_N, CLK, D, RESET_B);
  output Q;
  output Q_N;
  input CLK;
  input D;
  input RESET_B;

  reg state;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= D;

  buf (Q, state);
  not (Q_N, state);
endmodule
`endcelldefine
