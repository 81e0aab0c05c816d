* ot_hv_inv_1 with a diode, an element that extraction does not write
.subckt ot_hv_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u
D0 A VSS dantenna
.ends ot_hv_inv_1
