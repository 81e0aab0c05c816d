* ot_hv_inv_1 with its wiring capacitance only
.subckt ot_hv_inv_1 Y A VDD VSS
Cw0 A VDD 7.34e-17
Cw1 A Y 1.5646e-16
.ends ot_hv_inv_1
