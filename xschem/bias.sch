v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -40 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MREF W=1 L=4 nf=1 mult=80 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {80 units of 1 x 4 um, one unit IREF / 80 (0.25 uA at 20 uA) on REF. L = 4 um keeps the DAC's output within 3 % of its ratio with 0.4 V at SUM (ss, -40 C, 1.62 V), and the area halves the units' mismatch} -60 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=REF}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=REF}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 lab=VSS}
T {TRIM DAC} 300 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MBASE W=1 L=4 nf=1 mult=62 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {62 units: 0.78 of nominal at code 0, 1.34 at code 15, so the picks of the corners and crossings keep two codes spare at each end} 260 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=SUM}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MD0 W=1 L=4 nf=1 mult=3 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {LSB, 3 units, 3.75 % of nominal, at most 4.9 % of the current at any code: the pick lands within 2.5 % of target} 460 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l9 lab=N0}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l10 lab=REF}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MD1 W=1 L=4 nf=1 mult=6 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {6 units} 660 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l13 lab=N1}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l14 lab=REF}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MD2 W=1 L=4 nf=1 mult=12 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {12 units} 860 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l17 lab=N2}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l18 lab=REF}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MD3 W=1 L=4 nf=1 mult=24 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MSB, 24 units} 1060 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l21 lab=N3}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l22 lab=REF}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -440 0 0 {name=MS0 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit switches, minimum length: a few mV across them is harmless} 460 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l25 lab=SUM}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l26 lab=T0}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l28 lab=N0}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l29 lab=SUM}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l30 lab=T1}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l32 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l33 lab=SUM}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l34 lab=T2}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l36 lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -440 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l37 lab=SUM}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=l38 lab=T3}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l40 lab=N3}
T {PMOS MIRROR} 300 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPD W=8 L=1 nf=1 mult=4 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode, 4 x (8 x 1 um): Vsg about 1.25 V leaves the DAC 0.37 V at 1.62 V and -40 C; L = 1 um holds the mirror's ratio within 1.5 % while REP sits 0.3 V off SUM} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l42 lab=SUM}
C {devices/lab_pin.sym} 320 0 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l44 lab=SUM}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPR W=8 L=1 nf=1 mult=48 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gain of 12 into the eight-finger replica, 240 uA at code 7} 460 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l46 lab=SUM}
C {devices/lab_pin.sym} 520 0 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 520 30 0 1 {name=l48 lab=REP}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPV W=8 L=1 nf=1 mult=4 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equal to the diode, 20 uA into the Vcas stack, so the 10.9 pF bypass charges in about 0.7 us} 660 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l50 lab=SUM}
C {devices/lab_pin.sym} 720 0 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l52 lab=VCAS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP4 W=8 L=1 nf=1 mult=12 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twelve units, 48 uA into the follower sink's diode, from the fixed reference} 860 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l54 lab=SREF}
C {devices/lab_pin.sym} 920 0 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l56 lab=VB4}
T {SINK REFERENCE} 1300 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MSR W=1 L=4 nf=1 mult=16 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 units, 4 uA at 20 uA: the sink follows IREF alone, never the trim code} 1260 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l87 lab=SREF}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l88 lab=REF}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPS W=8 L=1 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode for MP4, one unit at 4 uA, so MP4's twelve give 48 uA} 1260 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l92 lab=SREF}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l94 lab=SREF}
T {CASCODE GATE} 300 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=MCB W=1 L=2 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=MCA W=1 L=6 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of 4 x (1 x 2 um) over 4 x (1 x 6 um) at 20 uA: Vcas near 1.2 V so that M1 and MB sit at 0.35 V, tracking Vth} 360 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 210 0 1 {name=l57 lab=VCAS}
C {devices/lab_pin.sym} 280 240 0 0 {name=l58 lab=VCAS}
C {devices/lab_pin.sym} 320 240 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 270 0 1 {name=l60 lab=NX}
C {devices/lab_pin.sym} 320 350 0 1 {name=l61 lab=NX}
C {devices/lab_pin.sym} 280 380 0 0 {name=l62 lab=VCAS}
C {devices/lab_pin.sym} 320 380 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 410 0 1 {name=l64 lab=VSS}
T {FOLLOWER SINK GATE} 800 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=M4D W=5 L=0.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one finger of M4's 5 x 0.5 um, so the sink's 62 fingers give 2.98 mA. Wide fingers keep the extracted follower near 90 devices} 860 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 210 0 1 {name=l65 lab=VB4}
C {devices/lab_pin.sym} 780 240 0 0 {name=l66 lab=VB4}
C {devices/lab_pin.sym} 820 240 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 270 0 1 {name=l68 lab=VSS}
T {BYPASS} -40 520 0 0 0.4 0.4 {}
T {Vcas: six 30 x 30 um units, 10.9 pF, so M2's gate is quiet at RF} -40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 0 {name=l69 lab=VCAS}
C {devices/lab_pin.sym} 0 670 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 640 0 0 {name=CV2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 610 0 0 {name=l71 lab=VCAS}
C {devices/lab_pin.sym} 100 670 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 640 0 0 {name=CV3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 610 0 0 {name=l73 lab=VCAS}
C {devices/lab_pin.sym} 200 670 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 640 0 0 {name=CV4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 610 0 0 {name=l75 lab=VCAS}
C {devices/lab_pin.sym} 300 670 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 640 0 0 {name=CV5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 610 0 0 {name=l77 lab=VCAS}
C {devices/lab_pin.sym} 400 670 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 640 0 0 {name=CV6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 610 0 0 {name=l79 lab=VCAS}
C {devices/lab_pin.sym} 500 670 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 640 0 0 {name=CR model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {replica, 2 pF: filters the mirror's noise ahead of R_B} 660 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 610 0 0 {name=l81 lab=REP}
C {devices/lab_pin.sym} 700 670 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 640 0 0 {name=CB4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {sink gate, 1 pF} 860 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 610 0 0 {name=l83 lab=VB4}
C {devices/lab_pin.sym} 900 670 0 0 {name=l84 lab=VSS}
C {devices/iopin.sym} -300 -480 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -300 -460 0 0 {name=p2 lab=T0}
C {devices/iopin.sym} -300 -440 0 0 {name=p3 lab=T1}
C {devices/iopin.sym} -300 -420 0 0 {name=p4 lab=T2}
C {devices/iopin.sym} -300 -400 0 0 {name=p5 lab=T3}
C {devices/iopin.sym} -300 -380 0 0 {name=p6 lab=REP}
C {devices/iopin.sym} -300 -360 0 0 {name=p7 lab=VCAS}
C {devices/iopin.sym} -300 -340 0 0 {name=p8 lab=VB4}
C {devices/iopin.sym} -300 -320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 -300 0 0 {name=p10 lab=VSS}
T {POWER-DOWN} 1600 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MEN W=6 L=0.15 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l201 lab=IREF}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l202 lab=EN}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l204 lab=REF}
T {IREF series switch, 6 um: its source sits at REF, 0.7 V up, so at ss and -40 C its gate has 0.9 V, and a 2 um switch saturated at 16 uA. Open, it leaves the chip's reference out of compliance, so it draws nothing} 1560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MREFOFF W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l205 lab=REF}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l206 lab=ENB}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l208 lab=VSS}
T {holds the NMOS mirror gates at VSS behind the open switch. Minimum size, because the gates draw no current once the pin is cut} 1860 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MSUMOFF W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l210 lab=EN}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l212 lab=SUM}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MSREFOFF W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l214 lab=EN}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l216 lab=SREF}
T {PMOS mirror gates to VDD, 1 um: they only hold gates once the DAC and the sink reference are off. L = 0.5 um, because a 0.15 um PMOS leaks at ff and 85 C} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MVCASOFF W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l217 lab=VCAS}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l218 lab=ENB}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 240 0 0 {name=MVB4OFF W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l221 lab=VB4}
C {devices/lab_pin.sym} 1880 240 0 0 {name=l222 lab=ENB}
C {devices/lab_pin.sym} 1920 240 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l224 lab=VSS}
T {Vcas and the sink's gate to VSS, minimum size: about half a milliampere at full gate drive empties the 10.9 pF bypass well inside a microsecond} 1560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 240 0 0 {name=MREPOFF W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l225 lab=REP}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l226 lab=HOLD}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l228 lab=VSS}
T {holds REP under 0.1 V against the replica's mirror until VCAS is up, so M1's gate never runs towards VDD} 2160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MHOLDP W=0.42 L=8 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l230 lab=VCAS}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l232 lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=MHOLDN W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l233 lab=HOLD}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l234 lab=VCAS}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l236 lab=VSS}
T {VCAS detector: HOLD falls once VCAS passes about 0.7 V. The 8 um PMOS keeps its current under 1 uA with VCAS up} 2160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MINVP W=4 L=0.25 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l238 lab=EN}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l240 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -150 0 0 {name=MINVN W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -180 0 1 {name=l241 lab=ENB}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l242 lab=EN}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l244 lab=VSS}
T {ENB for the pull-downs and the follower's drain switch, whose 1.2 pF gate it moves in under 10 ns} 2460 -370 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p11 lab=EN}
C {devices/iopin.sym} -300 -520 0 0 {name=p12 lab=ENB}
