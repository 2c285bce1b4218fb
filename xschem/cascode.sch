v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} -40 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 W=2 L=0.25 nf=1 mult=85 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 85 fingers of 2 um like M1 so that MBc copies its Vgs. L = 0.25 um because at 0.15 um the drain at VDD lowered M2's threshold against MBc's and the ratio read 6 % high at ff_cold} 60 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=D}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=VCAS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 W=2 L=0.15 nf=1 mult=85 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input device, 85 x 2 um: the fixed-power optimum with gate noise at 2.5 mA. Single 2 um fingers keep the replica's model bin and 2.5 ohm of gate resistance} 60 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 lab=MID}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=S}
T {REPLICA} 560 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MBC W=2 L=0.25 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight fingers of M2, 8:85} 660 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=REP}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=VCAS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l12 lab=RMID}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MB W=2 L=0.15 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight fingers of M1, 8:85, in the same finger array: one finger's threshold mismatch moved the current 9 % per sigma, so eight keep the spread inside the trim's spare codes} 660 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l13 lab=RMID}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l14 lab=REP}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -60 0 0 {name=RB L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R_B, 20 kohm, so its noise current at the gate stays small} 300 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l17 lab=REP}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l19 lab=VSS}
T {Each finger carries half of a shared 2 um diffusion strip (ad 0.29, pd 2.58) because the fingers abut in one array} -40 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -360 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -300 -340 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=D}
C {devices/iopin.sym} -300 -300 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=REP}
C {devices/iopin.sym} -300 -260 0 0 {name=p6 lab=VSS}
