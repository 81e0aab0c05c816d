// A design with no cells, for a floorplan that holds only taps.
module empty ();
endmodule
