v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window: MP_W1, MP_W2 0.60 um and MN_W1, MN_W2 0.30 um, NOR on clk_d with 1.20 um series PMOS, MN_WC 0.45 um, MN_WR 0.30 um.
The window is open while CLK and clk_d are both high, 231 ps at tt and 346 ps at ss on the hand netlist (CLK at 50 % rising to clk_d at 50 % falling,
24 fF on Q and Q_N). It must outlast the fall of x and the rise of latch at ss with margin, and its length sets the hold time.
While RESET_B is low the NOR holds clk_d low, so the window stays shut, latch cannot be written and MN_RESET 0.60 um pulls latch low against the weak keeper only.
x stage: PMOS 0.60 um, NMOS stack 1.20 um with D at the top, so a D that arrives inside the open window discharges x through a stack that is already on.
Latch stage: MP_L 1.50 um, NMOS stack 1.20 um, one finger each in the 1.26 um NMOS band of the row. MP_KEEP and MN_KEEP are 0.30 um, so MP_L and the latch stack overpower the keeper at fs and sf.
latch_b inverter 0.90/0.45 um, Q and Q_N inverters 1.50/0.70 um.} -900 460 0 0 0.25 0.25 {}
N -740 220 -720 220 {lab=RESET_B}
N -740 220 -740 280 {lab=RESET_B}
N -740 280 -740 340 {lab=RESET_B}
N -740 340 -720 340 {lab=RESET_B}
N -680 250 -680 280 {lab=reset}
N -680 280 -680 310 {lab=reset}
N -680 280 -620 280 {lab=reset}
N -740 -60 -720 -60 {lab=CLK}
N -740 -60 -740 0 {lab=CLK}
N -740 0 -740 60 {lab=CLK}
N -740 60 -720 60 {lab=CLK}
N -680 -30 -680 0 {lab=window_1}
N -680 0 -680 30 {lab=window_1}
N -680 0 -620 0 {lab=window_1}
N -540 -60 -520 -60 {lab=window_1}
N -540 -60 -540 0 {lab=window_1}
N -540 0 -540 60 {lab=window_1}
N -540 60 -520 60 {lab=window_1}
N -480 -30 -480 0 {lab=window_2}
N -480 0 -480 30 {lab=window_2}
N -480 0 -420 0 {lab=window_2}
N -620 0 -540 0 {lab=window_1}
N -180 -70 -180 -50 {lab=window_stack}
N -180 -50 -180 -30 {lab=window_stack}
N -180 30 -180 60 {lab=clk_d}
N -180 60 -180 90 {lab=clk_d}
N -180 60 -20 60 {lab=clk_d}
N -20 60 -20 90 {lab=clk_d}
N -20 60 60 60 {lab=clk_d}
N 320 -230 320 -190 {lab=x}
N 320 -190 320 -150 {lab=x}
N 480 -230 480 -190 {lab=x}
N 640 -230 640 -190 {lab=x}
N 320 -190 480 -190 {lab=x}
N 480 -190 640 -190 {lab=x}
N 640 -190 720 -190 {lab=x}
N 320 -90 320 -70 {lab=x_stack_1}
N 320 -70 320 -50 {lab=x_stack_1}
N 320 10 320 30 {lab=x_stack_2}
N 320 30 320 50 {lab=x_stack_2}
N 920 -230 920 -190 {lab=latch}
N 920 -190 920 -150 {lab=latch}
N 920 -190 1100 -190 {lab=latch}
N 1100 -190 1100 -150 {lab=latch}
N 1100 -190 1180 -190 {lab=latch}
N 920 -90 920 -70 {lab=latch_stack_1}
N 920 -70 920 -50 {lab=latch_stack_1}
N 920 10 920 30 {lab=latch_stack_2}
N 920 30 920 50 {lab=latch_stack_2}
N 1360 -260 1380 -260 {lab=latch}
N 1360 -260 1360 -200 {lab=latch}
N 1360 -200 1360 -140 {lab=latch}
N 1360 -140 1380 -140 {lab=latch}
N 1420 -230 1420 -200 {lab=latch_b}
N 1420 -200 1420 -170 {lab=latch_b}
N 1420 -200 1480 -200 {lab=latch_b}
N 1640 -260 1660 -260 {lab=latch_b}
N 1640 -260 1640 -200 {lab=latch_b}
N 1640 -200 1640 -140 {lab=latch_b}
N 1640 -140 1660 -140 {lab=latch_b}
N 1700 -230 1700 -200 {lab=latch}
N 1700 -200 1700 -170 {lab=latch}
N 1700 -200 1760 -200 {lab=latch}
N 1920 -260 1940 -260 {lab=latch_b}
N 1920 -260 1920 -200 {lab=latch_b}
N 1920 -200 1920 -140 {lab=latch_b}
N 1920 -140 1940 -140 {lab=latch_b}
N 1980 -230 1980 -200 {lab=Q}
N 1980 -200 1980 -170 {lab=Q}
N 1980 -200 2040 -200 {lab=Q}
N 2200 -260 2220 -260 {lab=latch}
N 2200 -260 2200 -200 {lab=latch}
N 2200 -200 2200 -140 {lab=latch}
N 2200 -140 2220 -140 {lab=latch}
N 2260 -230 2260 -200 {lab=Q_N}
N 2260 -200 2260 -170 {lab=Q_N}
N 2260 -200 2320 -200 {lab=Q_N}
C {ipin.sym} -900 -360 0 0 {name=p1 lab=CLK}
C {ipin.sym} -900 -320 0 0 {name=p2 lab=D}
C {ipin.sym} -900 -280 0 0 {name=p3 lab=RESET_B}
C {iopin.sym} -900 -440 0 1 {name=p4 lab=VDD}
C {iopin.sym} -900 -400 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 220 0 0 {name=MP_RINV l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 340 0 0 {name=MN_RINV l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -60 0 0 {name=MP_W1 l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 60 0 0 {name=MN_W1 l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -60 0 0 {name=MP_W2 l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 60 0 0 {name=MN_W2 l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -100 0 0 {name=MP_WC l=0.40u w=1.20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=MP_WR l=0.40u w=1.20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 120 0 0 {name=MN_WC l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 120 0 0 {name=MN_WR l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 0 {name=MP_XC l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -260 0 0 {name=MP_XW l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -260 0 0 {name=MP_XD l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=MN_XD l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -20 0 0 {name=MN_XC l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MN_XW l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -260 0 0 {name=MP_L l=0.40u w=1.50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -120 0 0 {name=MN_LX l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -20 0 0 {name=MN_LC l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 0 {name=MN_LW l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -120 0 0 {name=MN_RESET l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -260 0 0 {name=MP_LB l=0.40u w=0.90u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -140 0 0 {name=MN_LB l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -260 0 0 {name=MP_KEEP l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -140 0 0 {name=MN_KEEP l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -260 0 0 {name=MP_Q l=0.40u w=1.50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -140 0 0 {name=MN_Q l=0.45u w=0.70u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {opin.sym} 2040 -200 0 0 {name=p6 lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -260 0 0 {name=MP_QN l=0.40u w=1.50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -140 0 0 {name=MN_QN l=0.45u w=0.70u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {opin.sym} 2320 -200 0 0 {name=p7 lab=Q_N}
C {lab_pin.sym} -680 190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -680 220 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -680 370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -680 340 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -740 280 0 0 {name=l5 lab=RESET_B}
C {lab_pin.sym} -620 280 0 1 {name=l6 lab=reset}
C {lab_pin.sym} -680 -90 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -680 -60 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -680 90 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -680 60 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -740 0 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} -480 -90 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -480 -60 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -480 90 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -480 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -420 0 0 1 {name=l16 lab=window_2}
C {lab_pin.sym} -680 0 0 1 {name=l17 lab=window_1}
C {lab_pin.sym} -180 -130 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -180 -100 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -220 -100 0 0 {name=l20 lab=window_2}
C {lab_pin.sym} -180 0 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l22 lab=reset}
C {lab_pin.sym} -180 150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -180 120 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -220 120 0 0 {name=l25 lab=window_2}
C {lab_pin.sym} -20 150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 120 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -60 120 0 0 {name=l28 lab=reset}
C {lab_pin.sym} -180 -50 0 0 {name=l29 lab=window_stack}
C {lab_pin.sym} 60 60 0 1 {name=l30 lab=clk_d}
C {lab_pin.sym} 320 -290 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 320 -260 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 280 -260 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 480 -290 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 480 -260 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 -260 0 0 {name=l36 lab=clk_d}
C {lab_pin.sym} 640 -290 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 640 -260 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 600 -260 0 0 {name=l39 lab=D}
C {lab_pin.sym} 320 -120 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 280 -120 0 0 {name=l41 lab=D}
C {lab_pin.sym} 320 -20 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 280 -20 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 320 110 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 320 80 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 280 80 0 0 {name=l46 lab=clk_d}
C {lab_pin.sym} 720 -190 0 1 {name=l47 lab=x}
C {lab_pin.sym} 320 -70 0 0 {name=l48 lab=x_stack_1}
C {lab_pin.sym} 320 30 0 0 {name=l49 lab=x_stack_2}
C {lab_pin.sym} 920 -290 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 920 -260 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 880 -260 0 0 {name=l52 lab=x}
C {lab_pin.sym} 920 -120 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 880 -120 0 0 {name=l54 lab=x}
C {lab_pin.sym} 920 -20 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 880 -20 0 0 {name=l56 lab=CLK}
C {lab_pin.sym} 920 110 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 880 80 0 0 {name=l59 lab=clk_d}
C {lab_pin.sym} 1100 -90 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1100 -120 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1060 -120 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1180 -190 0 1 {name=l63 lab=latch}
C {lab_pin.sym} 920 -70 0 0 {name=l64 lab=latch_stack_1}
C {lab_pin.sym} 920 30 0 0 {name=l65 lab=latch_stack_2}
C {lab_pin.sym} 1420 -290 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1420 -260 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1420 -110 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1420 -140 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1360 -200 0 0 {name=l70 lab=latch}
C {lab_pin.sym} 1480 -200 0 1 {name=l71 lab=latch_b}
C {lab_pin.sym} 1700 -290 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1700 -260 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1700 -110 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1700 -140 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1640 -200 0 0 {name=l76 lab=latch_b}
C {lab_pin.sym} 1760 -200 0 1 {name=l77 lab=latch}
C {lab_pin.sym} 1980 -290 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1980 -260 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1980 -110 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1980 -140 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1920 -200 0 0 {name=l82 lab=latch_b}
C {lab_pin.sym} 2260 -290 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2260 -260 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2260 -110 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2260 -140 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2200 -200 0 0 {name=l87 lab=latch}
