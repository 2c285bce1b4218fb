v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD_RF UNITS} -40 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -280 0 0 {name=RRF1 W=22.5 L=1.73 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -310 0 0 {name=lRF1a lab=VDD_RF}
C {devices/lab_pin.sym} 0 -250 0 0 {name=lRF1b lab=rf1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=CRF1 model=cap_mim_m3_1 W=26.55 L=26.55 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 0 -190 0 0 {name=lRF1c lab=rf1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=lRF1d lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 160 -280 0 0 {name=RRF2 W=22.5 L=1.73 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -310 0 0 {name=lRF2a lab=VDD_RF}
C {devices/lab_pin.sym} 160 -250 0 0 {name=lRF2b lab=rf2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -160 0 0 {name=CRF2 model=cap_mim_m3_1 W=26.55 L=26.55 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 160 -190 0 0 {name=lRF2c lab=rf2}
C {devices/lab_pin.sym} 160 -130 0 0 {name=lRF2d lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 320 -280 0 0 {name=RRF3 W=22.5 L=1.73 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -310 0 0 {name=lRF3a lab=VDD_RF}
C {devices/lab_pin.sym} 320 -250 0 0 {name=lRF3b lab=rf3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -160 0 0 {name=CRF3 model=cap_mim_m3_1 W=26.55 L=26.55 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 0 {name=lRF3c lab=rf3}
C {devices/lab_pin.sym} 320 -130 0 0 {name=lRF3d lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 480 -280 0 0 {name=RRF4 W=22.5 L=1.73 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -310 0 0 {name=lRF4a lab=VDD_RF}
C {devices/lab_pin.sym} 480 -250 0 0 {name=lRF4b lab=rf4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -160 0 0 {name=CRF4 model=cap_mim_m3_1 W=26.55 L=26.55 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 480 -190 0 0 {name=lRF4c lab=rf4}
C {devices/lab_pin.sym} 480 -130 0 0 {name=lRF4d lab=VSS}
T {poly 22.5 x 1.73 um with 66 contacts a head. The body is 3.72 ohm, and each head adds 6.28 ohm that this netlist leaves out,} -40 -80 0 0 0.2 0.2 {}
T {2.20 ohm of contacts (rcp1 145.28 / 66) and 4.08 ohm of the 1.9 um of poly between the contacts and the body.} -40 -60 0 0 0.2 0.2 {}
T {16.28 ohm in all at tt, the 16.27 ohm unit that the decoupling was sized with} -40 -40 0 0 0.2 0.2 {}
T {MIM 3 x 3 plates of 26.55 um (12.83 pF), because the kit's generator draws at most 30 um. Nine hold an 80 um unit within 0.6 % at every corner} -40 -20 0 0 0.2 0.2 {}
T {The heads sit one level up at VDD_RF as mrcp1 with m = 132 (66 contacts, four units, two heads in series) and 22.5 x 3.8 um of res_generic_po with m = 4.} -40 20 0 0 0.2 0.2 {}
T {The kit's generic poly has no head term and LVS does not compare resistor bodies, so only the level above can carry them} -40 40 0 0 0.2 0.2 {}
T {VDD UNITS} 760 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_po.sym} 800 -280 0 0 {name=RDD1 W=30 L=1.71 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -310 0 0 {name=lDD1a lab=VDD}
C {devices/lab_pin.sym} 800 -250 0 0 {name=lDD1b lab=dd1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -160 0 0 {name=CDD1 model=cap_mim_m3_1 W=26.55 L=26.55 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 800 -190 0 0 {name=lDD1c lab=dd1}
C {devices/lab_pin.sym} 800 -130 0 0 {name=lDD1d lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 960 -280 0 0 {name=RDD2 W=30 L=1.71 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -310 0 0 {name=lDD2a lab=VDD}
C {devices/lab_pin.sym} 960 -250 0 0 {name=lDD2b lab=dd2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -160 0 0 {name=CDD2 model=cap_mim_m3_1 W=26.55 L=26.55 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 960 -190 0 0 {name=lDD2c lab=dd2}
C {devices/lab_pin.sym} 960 -130 0 0 {name=lDD2d lab=VSS}
T {poly 30 x 1.71 um with 88 contacts a head. The body is 2.75 ohm, and each head adds 4.71 ohm that is left out,} 760 -80 0 0 0.2 0.2 {}
T {1.65 ohm of contacts and 3.06 ohm of head poly. 12.17 ohm in all at tt, the 12.16 ohm unit it replaces} 760 -60 0 0 0.2 0.2 {}
T {The level above carries them at VDD as mrcp1 with m = 88 and 30 x 3.8 um of res_generic_po with m = 2} 760 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD_RF}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=VSS}
