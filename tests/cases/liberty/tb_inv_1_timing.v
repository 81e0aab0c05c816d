// Prints each change of Y with its delay after the last edge of A.
`timescale 1ns / 1ps
module tb_inv_1_timing;
  reg A = 1'b0;
  wire Y;
  realtime edge_time = -1.0;  // negative until the first edge, so power-up is not printed

  ot_hv_inv_1 dut (.Y(Y), .A(A));

  always @(Y)
    if (edge_time >= 0.0)
      $display("Y %b %0.3f", Y, $realtime - edge_time);

  initial begin
    #50 A = 1'b1; edge_time = $realtime;
    #50 A = 1'b0; edge_time = $realtime;
    #50 $finish;
  end
endmodule
