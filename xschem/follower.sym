v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VB dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {IN} -75 -45 0 0 0.15 0.15 {}
T {VB} -75 15 0 0 0.15 0.15 {}
T {ENB} -75 35 0 0 0.15 0.15 {}
T {OUT} 75 -45 0 1 0.15 0.15 {}
T {VDD} 75 -5 0 1 0.15 0.15 {}
T {VSS} 75 35 0 1 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
