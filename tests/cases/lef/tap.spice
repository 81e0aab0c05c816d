* lefcase_tap
.subckt lefcase_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends
.end
