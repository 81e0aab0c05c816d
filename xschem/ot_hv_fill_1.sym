v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -20 -20 20 -20 20 20 -20 20 -20 -20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} 25 -5 0 0 0.2 0.2 {}
T {VDD} 5 -38 0 0 0.15 0.15 {}
T {VSS} 5 28 0 0 0.15 0.15 {}
