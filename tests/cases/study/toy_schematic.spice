* Schematic of a toy cell with a core, for the wiring estimate.
.subckt toy Q CLK D VDD VSS
XMP_CLKN clk_n CLK VDD VDD sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
XMN_CLKN clk_n CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
x1 Q CLK clk_n D VDD VSS toy_core
.ends

.subckt toy_core Q CLK CLKB D VDD VSS
XMN_IN inner CLK D VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMP_IN inner CLKB D VDD sg13_hv_pmos w=0.90u l=0.40u ng=1 m=1
XMP_Q Q inner VDD VDD sg13_hv_pmos w=1.50u l=0.40u ng=1 m=1
XMN_Q Q inner VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
.ends
