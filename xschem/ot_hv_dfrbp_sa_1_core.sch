v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense stage: input pair and cross-coupled NMOS 0.60 um, tail 1.20 um, cross-coupled PMOS and shorting device 0.30 um, precharge 0.45 um.
Reset: MP_RESET_S 0.45 um and the series pair MN_RESET_R, MN_RESET_CLK 0.60 um each. Drawn at the least width 0.30 um they still flip a stage
that holds a 1 at ss, fs and sf, so the drawn widths keep a margin of 1.5 and 2. MN_RESET_CLK cuts the path from the precharge PMOS through MN_RESET_R while CLK is low.
The NAND devices on s_b and r_b are 1.20 um for a CLK to Q of about 0.5 ns rising and 0.7 ns falling into 24 fF at tt, and the latch feedback PMOS 0.60 um.} -900 460 0 0 0.25 0.25 {}
N -900 0 -760 0 {lab=D}
N -760 -60 -760 0 {lab=D}
N -760 0 -760 60 {lab=D}
N -760 -60 -720 -60 {lab=D}
N -760 60 -720 60 {lab=D}
N -680 -30 -680 0 {lab=d_b}
N -680 0 -680 30 {lab=d_b}
N -680 0 -600 0 {lab=d_b}
N -900 280 -760 280 {lab=RESET_B}
N -760 220 -760 280 {lab=RESET_B}
N -760 280 -760 340 {lab=RESET_B}
N -760 220 -720 220 {lab=RESET_B}
N -760 340 -720 340 {lab=RESET_B}
N -680 250 -680 280 {lab=reset}
N -680 280 -680 310 {lab=reset}
N -680 280 -600 280 {lab=reset}
N -420 -230 -260 -230 {lab=s_b}
N -260 -230 -100 -230 {lab=s_b}
N -100 -230 60 -230 {lab=s_b}
N -100 -230 -100 -170 {lab=s_b}
N 260 -230 100 -230 {lab=r_b}
N 100 -230 100 -170 {lab=r_b}
N -60 -170 100 -170 {lab=r_b}
N 100 -170 420 -170 {lab=r_b}
N -60 -260 -60 -170 {lab=r_b}
N -60 -170 -60 -140 {lab=r_b}
N 60 -260 60 -230 {lab=s_b}
N 60 -230 60 -140 {lab=s_b}
N -100 -110 -100 -60 {lab=s_stack}
N -100 -60 -100 30 {lab=s_stack}
N -100 -60 -30 -60 {lab=s_stack}
N 100 -110 100 -60 {lab=r_stack}
N 100 -60 100 30 {lab=r_stack}
N 30 -60 100 -60 {lab=r_stack}
N -100 90 -100 130 {lab=tail}
N -100 130 0 130 {lab=tail}
N 0 130 100 130 {lab=tail}
N 100 130 100 90 {lab=tail}
N 0 130 0 160 {lab=tail}
N 420 -110 420 -90 {lab=reset_stack}
N 420 -90 420 -70 {lab=reset_stack}
N 720 -230 720 -190 {lab=Q}
N 720 -190 720 -150 {lab=Q}
N 920 -230 920 -190 {lab=Q}
N 720 -190 920 -190 {lab=Q}
N 920 -190 1000 -190 {lab=Q}
N 720 -90 720 -50 {lab=q_stack}
N 1220 -230 1220 -190 {lab=Q_N}
N 1220 -190 1220 -150 {lab=Q_N}
N 1420 -230 1420 -190 {lab=Q_N}
N 1620 -230 1620 -190 {lab=Q_N}
N 1220 -190 1420 -190 {lab=Q_N}
N 1420 -190 1620 -190 {lab=Q_N}
N 1620 -190 1700 -190 {lab=Q_N}
N 1220 -90 1220 -50 {lab=qn_stack_q}
N 1220 10 1220 50 {lab=qn_stack_r}
C {ipin.sym} -900 -360 0 0 {name=p1 lab=CLK}
C {ipin.sym} -900 0 0 0 {name=p2 lab=D}
C {ipin.sym} -900 280 0 0 {name=p3 lab=RESET_B}
C {iopin.sym} -900 -440 0 1 {name=p4 lab=VDD}
C {iopin.sym} -900 -400 0 1 {name=p5 lab=VSS}
C {opin.sym} 1000 -190 0 0 {name=p6 lab=Q}
C {opin.sym} 1700 -190 0 0 {name=p7 lab=Q_N}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -60 0 0 {name=MP_DINV l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 60 0 0 {name=MN_DINV l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 220 0 0 {name=MP_RINV l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 340 0 0 {name=MN_RINV l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -260 0 0 {name=MP_RESET_S l=0.40u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -260 0 0 {name=MP_PRE_S l=0.40u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -260 0 1 {name=MP_S l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -260 0 0 {name=MP_R l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -260 0 1 {name=MP_PRE_R l=0.40u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -140 0 1 {name=MN_S l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -140 0 0 {name=MN_R l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 60 0 0 {name=MN_D l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 60 0 1 {name=MN_DB l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 3 0 {name=MN_SHORT l=0.45u w=0.30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 190 0 0 {name=MN_TAIL l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -140 0 1 {name=MN_RESET_R l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -40 0 1 {name=MN_RESET_CLK l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -260 0 0 {name=MP_Q_S l=0.40u w=1.20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -260 0 0 {name=MP_Q_QN l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -120 0 0 {name=MN_Q_QN l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -20 0 0 {name=MN_Q_S l=0.45u w=1.20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -260 0 0 {name=MP_QN_R l=0.40u w=1.20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -260 0 0 {name=MP_QN_Q l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -260 0 0 {name=MP_QN_RESET l=0.40u w=0.60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -120 0 0 {name=MN_QN_Q l=0.45u w=0.90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -20 0 0 {name=MN_QN_R l=0.45u w=0.90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 80 0 0 {name=MN_QN_RESET l=0.45u w=0.90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -680 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -680 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -680 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -680 190 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -680 220 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -680 370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -680 340 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -600 0 0 1 {name=l9 lab=d_b}
C {lab_pin.sym} -600 280 0 1 {name=l10 lab=reset}
C {lab_pin.sym} -420 -290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -420 -260 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -260 -290 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -260 -260 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 100 -290 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 100 -260 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 0 220 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 0 190 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -100 -290 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -100 -260 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 260 -290 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 260 -260 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 420 -10 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -40 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 100 -140 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -100 60 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -100 -140 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 100 60 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 420 -140 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 0 -60 1 0 {name=l30 lab=VSS}
C {lab_pin.sym} 0 -20 3 0 {name=l31 lab=VDD}
C {lab_pin.sym} -460 -260 0 0 {name=l32 lab=RESET_B}
C {lab_pin.sym} -300 -260 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 300 -260 0 1 {name=l34 lab=CLK}
C {lab_pin.sym} -140 60 0 0 {name=l35 lab=D}
C {lab_pin.sym} 140 60 0 1 {name=l36 lab=d_b}
C {lab_pin.sym} -40 190 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 460 -140 0 1 {name=l38 lab=reset}
C {lab_pin.sym} 460 -40 0 1 {name=l39 lab=CLK}
C {lab_pin.sym} -420 -230 0 0 {name=l40 lab=s_b}
C {lab_pin.sym} 240 -170 0 1 {name=l41 lab=r_b}
C {lab_pin.sym} -100 -60 0 0 {name=l42 lab=s_stack}
C {lab_pin.sym} 100 -60 0 1 {name=l43 lab=r_stack}
C {lab_pin.sym} 100 130 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 420 -90 0 0 {name=l45 lab=reset_stack}
C {lab_pin.sym} 720 -290 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 720 -260 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 -290 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 920 -260 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 720 10 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 720 -20 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 -290 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1220 -260 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 -290 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1420 -260 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1620 -290 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1620 -260 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 110 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1220 80 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 720 -120 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1220 -120 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 -20 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 680 -260 0 0 {name=l63 lab=s_b}
C {lab_pin.sym} 880 -260 0 0 {name=l64 lab=Q_N}
C {lab_pin.sym} 680 -120 0 0 {name=l65 lab=Q_N}
C {lab_pin.sym} 680 -20 0 0 {name=l66 lab=s_b}
C {lab_pin.sym} 1180 -260 0 0 {name=l67 lab=r_b}
C {lab_pin.sym} 1380 -260 0 0 {name=l68 lab=Q}
C {lab_pin.sym} 1580 -260 0 0 {name=l69 lab=RESET_B}
C {lab_pin.sym} 1180 -120 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 1180 -20 0 0 {name=l71 lab=r_b}
C {lab_pin.sym} 1180 80 0 0 {name=l72 lab=RESET_B}
C {lab_pin.sym} 720 -70 0 1 {name=l73 lab=q_stack}
C {lab_pin.sym} 1220 -70 0 1 {name=l74 lab=qn_stack_q}
C {lab_pin.sym} 1220 30 0 1 {name=l75 lab=qn_stack_r}
