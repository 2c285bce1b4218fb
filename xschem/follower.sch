v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DRAIN SWITCH} -40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MSW W=20 L=0.25 nf=1 mult=24 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {24 x 20 um at L = 0.25 um: under 50 mV at 3 mA at ss, 85 C and 1.62 V, and under 1 nA off at ff, 85 C and 1.98 V, where 0.15 um leaks microamps. Off, it stops M3 driving the mixer load from the tank's DC level} 60 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l20 lab=VD}
T {FOLLOWER} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M3 W=2 L=0.15 nf=1 mult=30 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {30 x 2 um: the smallest device whose gm stays several times the 300 fF load's admittance, so its p-well stays small} 60 -210 0 0 0.2 0.2 {}
T {body tied to OUT in its own p-well over deep n-well, so no body effect lowers the gain} 60 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 lab=VD}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l4 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 W=1 L=0.5 nf=1 mult=300 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink, 300 fingers of the bias cell's 1 x 0.5 um diode: 3 mA against the 3 mA per volt that 300 fF draws at 1.575 GHz} 60 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=VB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {ISOLATED WELL} 400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/diode.sym} 440 -160 0 0 {name=DPW model=model__parasitic__diode_pw2dn area=85 perim=44 spiceprefix=X}
T {M3's p-well to deep n-well, 85 um2 around the 30 fingers and their tap} 470 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 440 -190 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/diode.sym} 440 0 0 0 {name=DNW model=model__parasitic__diode_ps2dn area=160 perim=52 spiceprefix=X}
T {deep n-well to substrate, 1.5 um beyond the p-well} 470 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l12 lab=VDD}
T {WIRE LOADS} -40 100 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 180 0 0 {name=CWI m=1 value=6f footprint=1206 device="ceramic capacitor"}
T {input wiring estimate} 30 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 150 0 0 {name=l13 lab=IN}
C {devices/lab_pin.sym} 0 210 0 0 {name=l14 lab=VSS}
C {devices/capa.sym} 200 180 0 0 {name=CWO m=1 value=15f footprint=1206 device="ceramic capacitor"}
T {output wiring to the mixer estimate} 230 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 150 0 0 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 200 210 0 0 {name=l16 lab=VSS}
C {devices/iopin.sym} -300 -280 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -300 -230 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} -300 -220 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p5 lab=VSS}
