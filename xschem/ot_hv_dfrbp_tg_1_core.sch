v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wn 0.70 um and Wp 1.50 um in the output inverters give equal CLK to Q rise and fall at tt, 394 and 395 ps into 24 fF on this netlist.
The keeper and clocked feedback devices are at the least width because they never fight a write.
MP_SRESET needs no clock because the pass gate drives slave high from master_b whenever CLK is high during reset.} -1420 400 0 0 0.25 0.25 {}
N -1420 0 -1320 0 {lab=D}
N -1180 -140 -1180 -110 {lab=D}
N -1320 -140 -1180 -140 {lab=D}
N -1320 -140 -1320 0 {lab=D}
N -1320 0 -1320 140 {lab=D}
N -1320 140 -1180 140 {lab=D}
N -1180 110 -1180 140 {lab=D}
N -1180 -50 -1180 0 {lab=master}
N -1180 0 -1180 50 {lab=master}
N -980 -150 -980 -110 {lab=master_keep_p}
N -980 110 -980 150 {lab=master_keep_n}
N -980 -50 -980 0 {lab=master}
N -980 0 -980 50 {lab=master}
N -1180 0 -980 0 {lab=master}
N -980 0 -840 0 {lab=master}
N -840 -80 -820 -80 {lab=master}
N -840 -80 -840 0 {lab=master}
N -840 0 -840 80 {lab=master}
N -840 80 -820 80 {lab=master}
N -780 110 -780 150 {lab=nand_stack}
N -780 -50 -780 0 {lab=master_b}
N -780 0 -780 50 {lab=master_b}
N -580 -50 -580 0 {lab=master_b}
N -780 0 -580 0 {lab=master_b}
N -580 0 -480 0 {lab=master_b}
N -340 -140 -340 -110 {lab=master_b}
N -480 -140 -340 -140 {lab=master_b}
N -480 -140 -480 0 {lab=master_b}
N -480 0 -480 140 {lab=master_b}
N -480 140 -340 140 {lab=master_b}
N -340 110 -340 140 {lab=master_b}
N -340 -50 -340 0 {lab=slave}
N -340 0 -340 50 {lab=slave}
N -140 -150 -140 -110 {lab=slave_keep_p}
N -140 110 -140 150 {lab=slave_keep_n}
N -140 210 -140 250 {lab=slave_reset}
N -140 -50 -140 0 {lab=slave}
N -140 0 -140 50 {lab=slave}
N 60 -50 60 0 {lab=slave}
N -340 0 -140 0 {lab=slave}
N -140 0 60 0 {lab=slave}
N 60 0 180 0 {lab=slave}
N 180 -80 200 -80 {lab=slave}
N 180 -80 180 0 {lab=slave}
N 180 0 180 80 {lab=slave}
N 180 80 200 80 {lab=slave}
N 240 -50 240 0 {lab=slave_b}
N 240 0 240 50 {lab=slave_b}
N 240 0 400 0 {lab=slave_b}
N 400 -80 420 -80 {lab=slave_b}
N 400 -80 400 0 {lab=slave_b}
N 400 0 400 80 {lab=slave_b}
N 400 80 420 80 {lab=slave_b}
N 460 -50 460 0 {lab=Q_N}
N 460 0 460 50 {lab=Q_N}
N 460 0 540 0 {lab=Q_N}
N 780 -50 780 0 {lab=Q}
N 780 0 780 50 {lab=Q}
N 780 0 860 0 {lab=Q}
C {ipin.sym} -1420 -320 0 0 {name=p1 lab=CLK}
C {ipin.sym} -1420 -280 0 0 {name=p2 lab=CLKB}
C {ipin.sym} -1420 -240 0 0 {name=p3 lab=RESET_B}
C {ipin.sym} -1420 0 0 0 {name=p4 lab=D}
C {iopin.sym} -1420 280 0 1 {name=p5 lab=VDD}
C {iopin.sym} -1420 320 0 1 {name=p6 lab=VSS}
C {opin.sym} 540 0 0 0 {name=p7 lab=Q_N}
C {opin.sym} 860 0 0 0 {name=p8 lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -80 0 0 {name=MP_IN l=0.40u w=0.90u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 80 0 0 {name=MN_IN l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -180 0 0 {name=MP_MKEEP_D l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -80 0 0 {name=MP_MKEEP_C l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 80 0 0 {name=MN_MKEEP_C l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 180 0 0 {name=MN_MKEEP_D l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -80 0 0 {name=MP_NAND_M l=0.40u w=0.90u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -80 0 0 {name=MP_NAND_R l=0.40u w=0.90u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 80 0 0 {name=MN_NAND_M l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 180 0 0 {name=MN_NAND_R l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -80 0 0 {name=MP_PASS l=0.40u w=0.90u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 80 0 0 {name=MN_PASS l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -180 0 0 {name=MP_SKEEP_D l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -80 0 0 {name=MP_SKEEP_C l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 80 0 0 {name=MN_SKEEP_C l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 180 0 0 {name=MN_SKEEP_D l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 280 0 0 {name=MN_SRESET l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -80 0 0 {name=MP_SRESET l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -80 0 0 {name=MP_SLAVE l=0.40u w=0.70u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 80 0 0 {name=MN_SLAVE l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -80 0 0 {name=MP_QN l=0.40u w=1.50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 80 0 0 {name=MN_QN l=0.45u w=0.70u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -80 0 0 {name=MP_Q l=0.40u w=1.50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 80 0 0 {name=MN_Q l=0.45u w=0.70u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 -80 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -1180 -80 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -1220 80 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} -1180 80 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -1180 0 0 1 {name=l5 lab=master}
C {lab_pin.sym} -1020 -180 0 0 {name=l6 lab=master_b}
C {lab_pin.sym} -980 -210 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -980 -180 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -1020 -80 0 0 {name=l9 lab=CLKB}
C {lab_pin.sym} -980 -80 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -1020 80 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} -980 80 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -1020 180 0 0 {name=l13 lab=master_b}
C {lab_pin.sym} -980 210 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -980 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -980 -130 0 1 {name=l16 lab=master_keep_p}
C {lab_pin.sym} -980 130 0 1 {name=l17 lab=master_keep_n}
C {lab_pin.sym} -780 -110 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -780 -80 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -620 -80 0 0 {name=l20 lab=RESET_B}
C {lab_pin.sym} -580 -110 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -580 -80 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -780 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -820 180 0 0 {name=l24 lab=RESET_B}
C {lab_pin.sym} -780 210 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -780 180 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -780 130 0 1 {name=l27 lab=nand_stack}
C {lab_pin.sym} -580 0 0 1 {name=l28 lab=master_b}
C {lab_pin.sym} -380 -80 0 0 {name=l29 lab=CLKB}
C {lab_pin.sym} -340 -80 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -380 80 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} -340 80 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -340 0 0 1 {name=l33 lab=slave}
C {lab_pin.sym} -180 -180 0 0 {name=l34 lab=slave_b}
C {lab_pin.sym} -140 -210 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} -140 -180 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} -180 -80 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} -140 -80 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -180 80 0 0 {name=l39 lab=CLKB}
C {lab_pin.sym} -140 80 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -180 180 0 0 {name=l41 lab=slave_b}
C {lab_pin.sym} -140 180 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -180 280 0 0 {name=l43 lab=RESET_B}
C {lab_pin.sym} -140 310 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -140 280 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 -80 0 0 {name=l46 lab=RESET_B}
C {lab_pin.sym} 60 -110 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 60 -80 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -140 -130 0 1 {name=l49 lab=slave_keep_p}
C {lab_pin.sym} -140 130 0 1 {name=l50 lab=slave_keep_n}
C {lab_pin.sym} -140 230 0 1 {name=l51 lab=slave_reset}
C {lab_pin.sym} 240 -110 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 240 -80 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 240 110 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 240 80 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l56 lab=slave_b}
C {lab_pin.sym} 460 -110 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 460 -80 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 460 110 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 460 80 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 740 -80 0 0 {name=l61 lab=slave}
C {lab_pin.sym} 780 -110 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 780 -80 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 740 80 0 0 {name=l64 lab=slave}
C {lab_pin.sym} 780 110 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 780 80 0 1 {name=l66 lab=VSS}
