v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 -100 30 100 30 {}
L 4 -100 -30 -100 30 {}
L 4 100 -30 100 30 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 117.5 -22.5 122.5 -17.5 {name=Q dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=Q_N dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLK dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RESET_B dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -42 0 0 0.2 0.2 {}
T {CLK} -95 -24 0 0 0.2 0.2 {}
T {D} -95 -4 0 0 0.2 0.2 {}
T {RESET_B} -95 16 0 0 0.2 0.2 {}
T {Q} 95 -24 0 1 0.2 0.2 {}
T {Q_N} 95 -4 0 1 0.2 0.2 {}
T {VDD} 5 -28 0 0 0.15 0.15 {}
T {VSS} 5 18 0 0 0.15 0.15 {}
