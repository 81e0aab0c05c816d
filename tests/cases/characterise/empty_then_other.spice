* an empty ot_hv_inv_1 followed by another cell with devices
.subckt ot_hv_inv_1 Y A VDD VSS
Cw0 A VDD 7.34e-17
.ends ot_hv_inv_1
.subckt ot_hv_inv_2 Y A VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u
.ends ot_hv_inv_2
