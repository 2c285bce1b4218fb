v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD_RF dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VDD_RF} -75 -25 0 0 0.15 0.15 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
T {VSS} -75 15 0 0 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
