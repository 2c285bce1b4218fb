* A macro's extraction in the form Magic writes it, cut down to the decoupling: four VDD_RF
* units and two VDD units, each a MIM and its series poly
.subckt glass_ear VDD_RF VDD VSS
X0 net_a VSS sky130_fd_pr__cap_mim_m3_1 l=26.55 w=26.55
X10 net_a VDD_RF sky130_fd_pr__res_generic_po w=22.5 l=1.73
X11 net_b VDD_RF sky130_fd_pr__res_generic_po w=22.5 l=1.73
X12 net_c VDD_RF sky130_fd_pr__res_generic_po w=22.5 l=1.73
X13 net_d VDD_RF sky130_fd_pr__res_generic_po w=22.5 l=1.73
X14 net_e VDD sky130_fd_pr__res_generic_po w=30 l=1.71
X15 net_f VDD sky130_fd_pr__res_generic_po w=30 l=1.71
C0 net_a VSS 1.2e-15
.ends
