v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TANK} -40 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -120 0 0 {name=RQ L=3.5 model=res_high_po_2p85 spiceprefix=X mult=1}
T {R_q, 3.5 um of high_po at 2.85 um: it sets about 16.9 dB from RFIN to OUT at tt, a gain at which the follower's swing keeps the intercept inside its row} -40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=DRAIN}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=VDD_RF}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=CT model=cap_mim_m3_1 W=18.03 L=18.03 MF=1 spiceprefix=X}
T {tank MIM, 18.03 x 18.03 um: with Ld and the drain's other loads it puts the untrimmed peak near the band. 17.9 um with the drawn cell's 35 fF on DRAIN and 14 fF of estimated wiring; 0.13 um more (9.4 fF) for the macro's drawn DRAIN wiring of 4.5 fF} 360 -60 0 0 0.2 0.2 {}
T {bottom plate on VDD_RF, so that its load to the substrate sits on the quiet rail} 360 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l4 lab=DRAIN}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l5 lab=VDD_RF}
C {devices/iopin.sym} -300 -220 0 0 {name=p1 lab=VDD_RF}
C {devices/iopin.sym} -300 -200 0 0 {name=p2 lab=DRAIN}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=VSS}
