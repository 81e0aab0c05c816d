// Well and substrate tie, which has no logic.
`timescale 1ns / 1ps
`celldefine
module ot_hv_tap ();
endmodule
`endcelldefine
