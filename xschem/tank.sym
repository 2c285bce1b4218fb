v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD_RF dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=DRAIN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VDD_RF} -55 -25 0 0 0.15 0.15 {}
T {DRAIN} 55 -25 0 1 0.15 0.15 {}
T {VSS} -55 15 0 0 0.15 0.15 {}
T {@symname} -25 -60 0 0 0.2 0.2 {}
T {@name} -25 45 0 0 0.2 0.2 {}
