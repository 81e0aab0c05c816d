// Prints each change of Q and Q_N with its delay after the last edge of CLK or RESET_B.
`timescale 1ns / 1ps
module tb_dfrbp_tg_1_timing;
  reg CLK = 1'b0;
  reg D = 1'b0;
  reg RESET_B = 1'b0;
  wire Q, Q_N;
  realtime edge_time = -1.0;  // negative until the first edge, so power-up is not printed

  ot_hv_dfrbp_tg_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));

  always @(Q)
    if (edge_time >= 0.0)
      $display("Q %b %0.3f", Q, $realtime - edge_time);
  always @(Q_N)
    if (edge_time >= 0.0)
      $display("Q_N %b %0.3f", Q_N, $realtime - edge_time);

  task clock_edge;
    begin
      #50 CLK = 1'b1; edge_time = $realtime;
      #50 CLK = 1'b0;
    end
  endtask

  initial begin
    #50 RESET_B = 1'b1;
    #20 D = 1'b1;
    clock_edge;  // capture 1
    #20 D = 1'b0;
    clock_edge;  // capture 0
    #20 D = 1'b1;
    clock_edge;  // capture 1
    #50 RESET_B = 1'b0; edge_time = $realtime;
    #50 $finish;
  end
endmodule
