* GLASS_EAR MACRO
* The drawn macro as its leaf cells and the nets between them, the schematic that its layout
* is compared with. Ls and Ld stay outside, on SOURCE and DRAIN; the SPICE top level spice/lna.spice
* adds them, the well junctions and the decoupling's heads for simulation.
.include build/xschem/cascode.spice
.include build/xschem/capbank.spice
.include build/xschem/bias.spice
.include build/xschem/follower.spice
.include build/xschem/tank.spice
.include build/xschem/decap.spice

.subckt glass_ear RFIN OUT IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 SOURCE DRAIN VDD_RF VDD VSS
xcascode RFIN SOURCE DRAIN vcas rep VSS cascode
xcapbank RFIN SOURCE CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VSS capbank
xbias IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 rep vcas vb4 enb VDD VSS bias
xfollower DRAIN OUT vb4 enb VDD VSS follower
xtank VDD_RF DRAIN VSS tank
xdecap VDD_RF VDD VSS decap
.ends glass_ear
