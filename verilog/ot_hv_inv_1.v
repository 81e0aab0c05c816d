// Inverter on 3.3 V thick-oxide devices, functional model without timing.
`timescale 1ns / 1ps
`celldefine
module ot_hv_inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
