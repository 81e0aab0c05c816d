* toy, extracted
.subckt toy Q CLK D VDD VSS
X0 clk_n CLK VDD VDD sg13_hv_pmos w=1u l=0.4u
X1 clk_n CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u
X2 x1_inner CLK D VSS sg13_hv_nmos w=0.6u l=0.45u
X3 x1_inner clk_n D VDD sg13_hv_pmos w=0.9u l=0.4u
X4 Q x1_inner VDD VDD sg13_hv_pmos w=1.5u l=0.4u
X5 Q x1_inner VSS VSS sg13_hv_nmos w=0.7u l=0.45u
Cw0 x1_inner VSS 1e-15
Cw1 x1_inner VDD 0.5f
Cw2 x1_inner Q 2e-16
Cw3 clk_n VSS 3e-16
Cw4 CLK clk_n 1e-16
Cw5 D untied_substrate 4e-16
Cw6 CLK VSS 9e-16
Rsubstrate untied_substrate 0 1m
.ends toy
