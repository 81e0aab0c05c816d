* lefcase_inv
.subckt lefcase_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XM1 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM2 Y A VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
.ends
.end
