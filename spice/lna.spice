* GLASS-EAR TOP LEVEL
.subckt lna RFIN OUT IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VDD_RF VDD VSS

* CORE
xcascode RFIN source drain vcas rep VSS cascode
xcapbank RFIN source CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VSS capbank
xbias IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 rep vcas vb4 enb VDD VSS bias
xfollower drain OUT vb4 enb VDD VSS follower
xtank tank_rf drain VSS tank

* WIRING BETWEEN CELLS
* Each net's capacitance in the macro's extraction less its cells' own, with
* its coupling to other nets counted to VSS (make wiring on commit e36b8f1, whose
* macro these are). Each cell's own wiring comes with its extracted netlist.
cw_rfin RFIN VSS 4.7f
cw_source source VSS 8.2f
cw_drain drain VSS 4.5f
cw_rep rep VSS 42.8f
cw_vcas vcas VSS 41.3f
cw_vb4 vb4 VSS 44.6f
cw_enb enb VSS 37.9f
cw_out OUT VSS 12.5f

* BESIDE THE MACRO
xbeside source drain tank_rf OUT VDD_RF VDD VSS beside

* DECOUPLING
* Each unit carries its own series poly, so that the on-chip decoupling damps
* its resonance with the 1 nH bonds near sqrt(L/C). Undamped, the current that
* rings there returns through the shared ground bond and makes the input
* negative below the band.
xdecap decap_rf decap_dd VSS decap
xheads VDD_RF VDD decap_rf decap_dd decap_heads
.ends lna

* THE DRAWN MACRO
* The same top level with the macro's extraction in place of the leaf cells and
* the estimates between them. The decoupling's heads are put into that
* extraction by the bench runner, beside each unit's series poly. The decoupling
* meets VDD_RF on the tank's side of the 0.012 ohm of VDD_RF's loop metal here,
* on the pin's side in lna.
.subckt lna_drawn RFIN OUT IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VDD_RF VDD VSS
xmacro RFIN OUT IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 source drain tank_rf VDD VSS glass_ear
xbeside source drain tank_rf OUT VDD_RF VDD VSS beside
.ends lna_drawn

* BESIDE THE MACRO
* What the chip puts at the macro's pins and what Magic makes no device of.
.subckt beside SOURCE DRAIN TANK_RF OUT VDD_RF VDD VSS
* Degeneration: Ls plus the 0.2 nH ground bond sets the real part of the input,
* which the drawn gate's capacitance to ground, behind Lg, scales down. 2.0 nH
* because a larger Ls also raises the Ct that the match takes, by about 50 fF a
* nH, into the cap bank's range, while each nH more costs about 1.7 dB of gain
* (the Ls runs of the failure notes)
xls SOURCE VSS inductor l=2.0n q=8
* Load inductor: Ld across the tank cell, which de-Qs it to a loaded Q near 4 so
* that a MIM corner detunes it little
xld VDD_RF drain_pin inductor l=13n q=8
* Tank loop: Ld's terminals are the macro's DRAIN and VDD_RF pins, which are the
* tank cell's port metals at the macro's edge: metal4 7.8 um wide and 2.4 um long
* from the top plate, metal3 8 um wide and 2 um long from the bottom plate, 0.026
* ohm in all at typical, with no via (R20). The extraction keeps capacitance only.
rloop_drain drain_pin DRAIN sky130_fd_pr__res_generic_m4 w=7.8 l=2.4
rloop_rf VDD_RF TANK_RF sky130_fd_pr__res_generic_m3 w=8 l=2
* Well junctions of M3
xwells OUT VDD VSS follower_wells
.ends beside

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
* out: four units on VDD_RF with heads of 66 contacts, two on VDD with 88.
.subckt decap_heads VDD_RF VDD RF DD
xrf VDD_RF RF poly_heads w=22.5 contacts=66 m=4
xdd VDD DD poly_heads w=30 contacts=88 m=2
.ends decap_heads

* HEADS OF ONE SERIES POLY
* Its two heads in series, each a row of poly contacts and 1.9 um of poly from
* the row to the body
.subckt poly_heads A B w=22.5 contacts=66
rcont A heads mrcp1 m={contacts/2}
xpoly heads B sky130_fd_pr__res_generic_po w={w} l=3.8
.ends poly_heads
