v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Well and substrate ties only. The NWell tie and the substrate tie are wires in LVS, so the cell has no devices.} -160 60 0 0 0.25 0.25 {}
C {iopin.sym} -100 -40 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 0 0 1 {name=p2 lab=VSS}
