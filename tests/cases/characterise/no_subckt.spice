* a netlist that holds another cell only
.subckt ot_hv_inv_2 Y A VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u
.ends ot_hv_inv_2
