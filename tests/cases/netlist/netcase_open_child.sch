v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp = 1.40 um against Wn = 0.60 um gives equal 20-80 % rise and fall into four copies of itself at tt.} -180 170 0 0 0.25 0.25 {}
N 20 -30 20 30 {lab=Y}
N 20 0 100 0 {lab=Y}
N -20 -60 -60 -60 {lab=A}
N -20 60 -60 60 {lab=A}
N -60 -60 -60 60 {lab=A}
N -120 0 -60 0 {lab=A}
C {opin.sym} 100 0 0 0 {name=p1 lab=Y}
C {ipin.sym} -120 0 0 0 {name=p2 lab=A}
C {iopin.sym} -120 -140 0 1 {name=p3 lab=VDD}
C {iopin.sym} -120 140 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP l=0.40u w=1.40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=VS}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
