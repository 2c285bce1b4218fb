* GLASS-EAR BEHAVIOURAL TOP LEVEL
* The OSDI model must be loaded first (osdi build/model/lna.osdi). Every lna_ parameter
* must be defined globally and none has a default here, so that one left out stops the run.
.subckt lna RFIN OUT IREF EN BIAS_TRIM0 BIAS_TRIM1 BIAS_TRIM2 BIAS_TRIM3 CAP_TRIM0 CAP_TRIM1 CAP_TRIM2 CAP_TRIM3 VDD_RF VDD VSS

* AMPLIFIER
nlna RFIN OUT EN VSS glass_ear_lna_fit
.model glass_ear_lna_fit glass_ear_lna
+ cg0={lna_cg0} ct={lna_ct} ls={lna_ls} rls={lna_rls}
+ gm={lna_gm} c3r={lna_c3r} c3i={lna_c3i} f0={lna_f0} sid={lna_sid}
+ ld={lna_ld} rld={lna_rld} rq={lna_rq} cd={lna_cd}
+ af={lna_af} ro={lna_ro} co={lna_co} vout={lna_vout}

* DC PATHS
* Only capacitors reach the model's gate, so a noiseless 1 Gohm holds RFIN at 0 V
* behind the board's DC block, where the transistors have R_B
rgate RFIN VSS 1g noisy=0
* The bias input's DC load, which the reference current needs as a path
riref IREF VSS {lna_riref}

* The trim and supply pins are left open
.ends lna
