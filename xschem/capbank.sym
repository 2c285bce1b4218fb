v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=G dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=S dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=T0 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=T1 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=T2 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=T3 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
T {G} -75 -65 0 0 0.15 0.15 {}
T {S} -75 -45 0 0 0.15 0.15 {}
T {T0} -75 -5 0 0 0.15 0.15 {}
T {T1} -75 15 0 0 0.15 0.15 {}
T {T2} -75 35 0 0 0.15 0.15 {}
T {T3} -75 55 0 0 0.15 0.15 {}
T {VSS} 75 55 0 1 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
