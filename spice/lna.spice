* GLASS-EAR TOP LEVEL
.subckt lna RFIN OUT IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VDD_RF VDD VSS

* CORE
xcascode RFIN source drain vcas rep VSS cascode
xcapbank RFIN source CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VSS capbank
xbias IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 rep vcas vb4 enb VDD VSS bias
xfollower drain OUT vb4 enb VDD VSS follower
xtank VDD_RF drain VSS tank

* WIRING BETWEEN CELLS
* Estimates for the nets between the drawn cells; each cell's own wiring
* comes with its extracted netlist.
cw_rfin RFIN VSS 4f
cw_source source VSS 4f
* DRAIN runs from the cascode to the tank and on to the follower's input
cw_drain drain VSS 14f
cw_rep rep VSS 10f
cw_vcas vcas VSS 4f
* VB4 and ENB run about 100 um from the bias cell to the follower
cw_vb4 vb4 VSS 10f
cw_enb enb VSS 20f
cw_out OUT VSS 15f

* WELL JUNCTIONS OF M3
xwells OUT VDD VSS follower_wells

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
xdecap decap_rf decap_dd VSS decap
xheads VDD_RF VDD decap_rf decap_dd decap_heads
.ends lna

* WELL JUNCTIONS OF M3
* Magic makes no device of them, so they stand beside the follower, sized from
* its drawn wells: the p-well inside the deep n-well is 6.23 x 9.84 um, the deep
* n-well 8.29 x 11.9 um. The extraction also keeps about 7 fF of linear overlap
* from OUT to VDD, counted twice with the p-well's junction.
.subckt follower_wells OUT VDD VSS
xdpw OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=61.30 perim=32.14
xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=98.65 perim=40.38
.ends follower_wells

* DECOUPLING HEADS
* The heads of the units' series poly, which the kit's poly model and LVS leave
* out. Each head is a row of poly contacts and 1.9 um of poly from the row to
* the body. The units of a rail are equal branches, so their heads lump exactly:
* 4 x 2 heads of 66 contacts on VDD_RF, 2 x 2 heads of 88 on VDD.
.subckt decap_heads VDD_RF VDD RF DD
rcont_rf VDD_RF heads_rf mrcp1 m=132
xpoly_rf heads_rf RF sky130_fd_pr__res_generic_po w=22.5 l=3.8 m=4
rcont_dd VDD heads_dd mrcp1 m=88
xpoly_dd heads_dd DD sky130_fd_pr__res_generic_po w=30 l=3.8 m=2
.ends decap_heads
