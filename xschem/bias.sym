v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IREF dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=EN dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=T0 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=T1 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=T2 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=T3 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=REP dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VCAS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VB4 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=ENB dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VDD dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
T {IREF} -75 -105 0 0 0.15 0.15 {}
T {EN} -75 -75 0 0 0.15 0.15 {}
T {T0} -75 -45 0 0 0.15 0.15 {}
T {T1} -75 -25 0 0 0.15 0.15 {}
T {T2} -75 -5 0 0 0.15 0.15 {}
T {T3} -75 15 0 0 0.15 0.15 {}
T {REP} 75 -105 0 1 0.15 0.15 {}
T {VCAS} 75 -65 0 1 0.15 0.15 {}
T {VB4} 75 -25 0 1 0.15 0.15 {}
T {ENB} 75 15 0 1 0.15 0.15 {}
T {VDD} 75 55 0 1 0.15 0.15 {}
T {VSS} 75 95 0 1 0.15 0.15 {}
T {@symname} -30 -140 0 0 0.2 0.2 {}
T {@name} -30 125 0 0 0.2 0.2 {}
