v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Both core clocks are made inside from CLK by two inverters, so a slow CLK edge reaches the
transmission gates as two sharp, nearly simultaneous edges.} -460 300 0 0 0.25 0.25 {}
N -460 -30 -340 -30 {lab=CLK}
N -340 -110 -320 -110 {lab=CLK}
N -340 -110 -340 -30 {lab=CLK}
N -340 -30 -340 50 {lab=CLK}
N -340 50 -320 50 {lab=CLK}
N -280 -80 -280 -30 {lab=clk_n}
N -280 -30 -280 20 {lab=clk_n}
N -280 -30 -140 -30 {lab=clk_n}
N -140 -110 -120 -110 {lab=clk_n}
N -140 -110 -140 -30 {lab=clk_n}
N -140 -30 -140 50 {lab=clk_n}
N -140 50 -120 50 {lab=clk_n}
N -80 -80 -80 -30 {lab=clk_p}
N -80 -30 -80 20 {lab=clk_p}
N -80 -30 180 -30 {lab=clk_p}
N 100 -10 180 -10 {lab=clk_n}
N -460 190 120 190 {lab=D}
N 120 10 120 190 {lab=D}
N 120 10 180 10 {lab=D}
N -460 230 160 230 {lab=RESET_B}
N 160 30 160 230 {lab=RESET_B}
N 160 30 180 30 {lab=RESET_B}
N 420 -20 500 -20 {lab=Q}
N 420 0 500 0 {lab=Q_N}
C {ipin.sym} -460 -30 0 0 {name=p1 lab=CLK}
C {ipin.sym} -460 190 0 0 {name=p2 lab=D}
C {ipin.sym} -460 230 0 0 {name=p3 lab=RESET_B}
C {iopin.sym} -460 -220 0 1 {name=p4 lab=VDD}
C {iopin.sym} -460 -180 0 1 {name=p5 lab=VSS}
C {opin.sym} 500 -20 0 0 {name=p6 lab=Q}
C {opin.sym} 500 0 0 0 {name=p7 lab=Q_N}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -110 0 0 {name=MP_CLKN l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 50 0 0 {name=MN_CLKN l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -110 0 0 {name=MP_CLKP l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 50 0 0 {name=MN_CLKP l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ot_hv_dfrbp_tg_1_core.sym} 300 0 0 0 {name=x1}
C {lab_pin.sym} -280 -140 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -280 -110 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -280 80 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 50 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -280 -30 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} -80 -140 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -80 -110 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -80 80 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -80 50 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -80 -30 0 1 {name=l10 lab=clk_p}
C {lab_pin.sym} 100 -10 0 0 {name=l11 lab=clk_n}
C {lab_pin.sym} 300 -70 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 300 70 0 1 {name=l13 lab=VSS}
