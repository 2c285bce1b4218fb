v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DRAIN SWITCH} -40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MSW W=20 L=0.25 nf=1 mult=24 ad=2.9 pd=20.29 as=2.9 ps=20.29 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {24 x 20 um at L = 0.25 um: under 50 mV at 3 mA at ss, 85 C and 1.62 V, and under 1 nA off at ff, 85 C and 1.98 V, where 0.15 um leaks microamps. Off, it stops M3 driving the mixer load from the tank's DC level} 60 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l20 lab=VD}
T {FOLLOWER} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M3 W=7.5 L=0.15 nf=1 mult=8 ad=1.4625 pd=7.89 as=1.4625 ps=7.89 nrd=0.039 nrs=0.039 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {60 um: the smallest device whose gm stays several times the 300 fF load's admittance, so its p-well stays small} 60 -290 0 0 0.2 0.2 {}
T {8 fingers of 7.5 um, each contacted at both ends. Poly of 48.2 ohm/sq gives 2410 ohm along a finger: 201 ohm at the gate with contacts at both ends
(803 ohm from one end), and each end's 152 ohm licon, 9 ohm mcon and about 60 ohm of neck add 110 ohm for the pair, so 311 ohm a finger and 39 ohm
for the eight. That stays under 1/gm (45 ohm at tt), so the gate adds less to OUT's impedance than M3 itself does; 7 fingers would give 49 ohm} 60 -270 0 0 0.2 0.2 {}
T {body tied to OUT in its own p-well over deep n-well, so no body effect lowers the gain} 60 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 lab=VD}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l4 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 W=5 L=0.5 nf=1 mult=62 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink, 62 fingers of the bias cell's 5 x 0.5 um diode at 48 uA: 2.98 mA against the 3 mA per volt that 300 fF draws at 1.575 GHz} 60 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=VB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {ISOLATED WELL} 400 -300 0 0 0.4 0.4 {}
T {M3's p-well to deep n-well (OUT to VDD) and the deep n-well to the substrate (VSS to VDD) are diodes at the
SPICE top level, sized from the drawn well, because Magic makes no device of them. Wire loads come with the extraction} 400 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -280 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -300 -230 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} -300 -220 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p5 lab=VSS}
