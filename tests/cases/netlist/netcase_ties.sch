v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -40 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 0 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/ntap1.sym} 0 -100 0 0 {name=R1 model=ntap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {sg13g2_pr/ptap1.sym} 100 -100 0 0 {name=R2 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 100 -130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 100 -70 0 0 {name=l4 lab=VSS}
