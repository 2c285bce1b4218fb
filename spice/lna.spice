* GLASS-EAR TOP LEVEL
.subckt lna RFIN OUT IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VDD_RF VDD VSS

* CORE
xcascode RFIN source drain vcas rep VSS cascode
xcapbank RFIN source CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VSS capbank
xbias IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 rep vcas vb4 enb VDD VSS bias
xfollower drain OUT vb4 enb VDD VSS follower
xtank VDD_RF drain VSS tank

* WIRING BETWEEN CELLS
* Estimates for the nets that leave the drawn core; the cells' own wiring
* comes with their extracted netlists.
cw_rfin RFIN VSS 4f
cw_source source VSS 4f
cw_drain drain VSS 8f
cw_rep rep VSS 10f
cw_vcas vcas VSS 4f
* VB4 and ENB run about 100 um from the bias cell to the follower
cw_vb4 vb4 VSS 10f
cw_enb enb VSS 20f

* DEGENERATION
* Ls plus the 0.2 nH ground bond sets the real part of the input. 1.6 nH
* because the drawn gate's 27 fF to ground, behind Lg, scales the real part
* at the port down to 30 ohm with 1.03 nH
xls source VSS inductor l=1.6n q=8

* LOAD INDUCTOR
* Ld across the tank cell, which de-Qs it to a loaded Q near 4 so that a MIM
* corner detunes it little
xld VDD_RF drain inductor l=13n q=8

* DECOUPLING
* Each unit carries its own series poly, so that the on-chip decoupling damps
* its resonance with the 1 nH bonds near sqrt(L/C). Undamped, the current that
* rings there returns through the shared ground bond and makes the input
* negative below the band.
xesr_rf1 VDD_RF rf1 sky130_fd_pr__res_generic_po w=4.5 l=1.5
xesr_rf2 VDD_RF rf2 sky130_fd_pr__res_generic_po w=4.5 l=1.5
xesr_rf3 VDD_RF rf3 sky130_fd_pr__res_generic_po w=4.5 l=1.5
xesr_rf4 VDD_RF rf4 sky130_fd_pr__res_generic_po w=4.5 l=1.5
xdrf1 rf1 VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mult=1
xdrf2 rf2 VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mult=1
xdrf3 rf3 VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mult=1
xdrf4 rf4 VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mult=1
xesr_dd1 VDD dd1 sky130_fd_pr__res_generic_po w=6 l=1.5
xesr_dd2 VDD dd2 sky130_fd_pr__res_generic_po w=6 l=1.5
xdd1 dd1 VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mult=1
xdd2 dd2 VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mult=1
.ends lna
