v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCHED UNITS} -40 -420 0 0 0.4 0.4 {}
T {BIT 0} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -280 0 0 {name=CU0 model=cap_mim_m3_1 W=2.62 L=2.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l1 lab=G}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l2 lab=P0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MS0 W=5.6 L=0.15 nf=1 mult=1 ad=1.624 pd=11.78 as=1.624 ps=11.78 nrd=0.0518 nrs=0.0518 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 lab=P0}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l4 lab=T0}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 lab=S}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 -120 0 0 {name=RP0 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l7 lab=P0}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l8 lab=S}
C {devices/lab_pin.sym} 160 -120 0 0 {name=l9 lab=VSS}
T {unit 2.62 x 2.62 um (15.4 fF), drawn 1.4 times the 10.8 fF mean step because the off switch,} -40 -40 0 0 0.2 0.2 {}
T {its plate load and the bleed keep a third of it} -40 -20 0 0 0.2 0.2 {}
T {switch 5.6 um for a Q of 41 at tt against the unit, no wider, since width adds residue when off} -40 0 0 0 0.2 0.2 {}
T {bleed 100 um of high_po (94 kohm). Longer poly only adds plate capacitance, because} -40 20 0 0 0.2 0.2 {}
T {a distributed high_po line looks like about 70 kohm at 1.575 GHz however long it is} -40 40 0 0 0.2 0.2 {}
T {plate and wiring capacitance come from the extracted layout} -40 60 0 0 0.2 0.2 {}
T {BIT 1} 560 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -280 0 0 {name=CU1 model=cap_mim_m3_1 W=2.62 L=2.62 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 -310 0 0 {name=l12 lab=G}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l13 lab=P1}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MS1 W=5.6 L=0.15 nf=1 mult=2 ad=1.624 pd=11.78 as=1.624 ps=11.78 nrd=0.0518 nrs=0.0518 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l14 lab=P1}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l15 lab=T1}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l17 lab=S}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -120 0 0 {name=RP1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l18 lab=P1}
C {devices/lab_pin.sym} 780 -90 0 0 {name=l19 lab=S}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l20 lab=VSS}
T {2 copies of the bit 0 unit and switch, with the same bleed} 560 -40 0 0 0.2 0.2 {}
T {BIT 2} 1160 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -280 0 0 {name=CU2 model=cap_mim_m3_1 W=2.62 L=2.62 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -310 0 0 {name=l23 lab=G}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l24 lab=P2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MS2 W=5.6 L=0.15 nf=1 mult=4 ad=1.624 pd=11.78 as=1.624 ps=11.78 nrd=0.0518 nrs=0.0518 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l25 lab=P2}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l26 lab=T2}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l28 lab=S}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 -120 0 0 {name=RP2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l29 lab=P2}
C {devices/lab_pin.sym} 1380 -90 0 0 {name=l30 lab=S}
C {devices/lab_pin.sym} 1360 -120 0 0 {name=l31 lab=VSS}
T {4 copies of the bit 0 unit and switch, with the same bleed} 1160 -40 0 0 0.2 0.2 {}
T {BIT 3} 1760 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -280 0 0 {name=CU3 model=cap_mim_m3_1 W=2.62 L=2.62 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -310 0 0 {name=l34 lab=G}
C {devices/lab_pin.sym} 1800 -250 0 0 {name=l35 lab=P3}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -120 0 0 {name=MS3 W=5.6 L=0.15 nf=1 mult=8 ad=1.624 pd=11.78 as=1.624 ps=11.78 nrd=0.0518 nrs=0.0518 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l36 lab=P3}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l37 lab=T3}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l39 lab=S}
C {sky130_fd_pr/res_high_po_0p35.sym} 1980 -120 0 0 {name=RP3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l40 lab=P3}
C {devices/lab_pin.sym} 1980 -90 0 0 {name=l41 lab=S}
C {devices/lab_pin.sym} 1960 -120 0 0 {name=l42 lab=VSS}
T {8 copies of the bit 0 unit and switch, with the same bleed} 1760 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=T0}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=T1}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=T2}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=T3}
C {devices/iopin.sym} -300 -280 0 0 {name=p7 lab=VSS}
