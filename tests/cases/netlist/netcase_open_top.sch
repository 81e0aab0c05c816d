v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=D}
C {opin.sym} 160 0 0 0 {name=p2 lab=QN}
C {iopin.sym} -160 -100 0 1 {name=p3 lab=VDD}
C {iopin.sym} -160 100 0 1 {name=p4 lab=VSS}
C {netcase_open_child.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 60 0 0 1 {name=l2 lab=QN}
C {lab_pin.sym} 0 -40 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 0 40 0 1 {name=l4 lab=VSS}
