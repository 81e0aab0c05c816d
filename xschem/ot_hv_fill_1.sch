v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filler with rails, NWell, pSD, ThickGateOx and DigiBnd only. It keeps the wells, implants and thick oxide of a row continuous across a gap, and has no devices.} -160 60 0 0 0.25 0.25 {}
C {iopin.sym} -100 -40 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 0 0 1 {name=p2 lab=VSS}
