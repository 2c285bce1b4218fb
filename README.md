# glass-ear

glass-ear is a trimmed GPS L1 low-noise amplifier hard macro for SKY130, at transistor level, for a radio chip's receive path. It takes the antenna signal through an off-die gate inductor at 1.57542 GHz and drives an on-chip mixer load of 300 fF in parallel with 2 kohm. The input stage is an inductively degenerated cascode whose total gate-source capacitance Ct, the device's own Cgs plus a switched MIM bank from gate to source, sets the input Q. M1 is sized by the fixed-power noise optimum of Shaeffer and Lee with induced gate noise, and the bank carries the trim that puts the match back on frequency. Both trim codes are pins, and a tested Python procedure picks them from the cascode supply current and S11, for the L1 band or for the wider GNSS band. An EN pin powers the macro down to about a nanoamp. All six leaf cells (cascode, bank, bias, follower, tank and decoupling) are drawn, each by its own Magic script, and placed and wired in the macro cell `glass_ear` with its LEF. Every row is judged with all six cells extracted and the macro's drawn wiring between them, and the macro's own row judges the whole extracted macro. A Verilog-A model, fitted at each corner to the extracted cells, carries a complex third-order term from a transistor compression sweep and gives the intercept row.

```
 board                                       | glass-ear (SPICE top "lna")
 50 ohm   20 pF    Lg 20 nH, Q 30            |                          VDD_RF
 290 K --||------/\/\/---+--- RFIN ----------+---+                        |
                         |                   |   |                  Ld 13 nH || tank (R_q, MIM)
                     Cpad 100 fF             | +-+--------+               |
                                             | | cascode  |--- drain -----+--- follower --- OUT
                                             | | M1, M2   |                  M3 body tied,   |
                                             | +-+--------+                  M4 sink 3 mA, 300 fF || 2 kohm
                                             |   capbank (gate to source)    drain switch
                                             |   Ls 2.0 nH, Q 8 ---- VSS --- 0.2 nH bond
 IREF 20 uA ---> bias: IREF switch, 4-bit DAC, PMOS mirror, sink reference, Vcas stack ---> replica MB/MBc ---> R_B ---> M1 gate
 EN, BIAS_TRIM[3:0], CAP_TRIM[3:0] ---> bias (EN inverter, pull-downs), capbank, follower
 VDD, VDD_RF through 1 nH bonds, each decoupled on chip by MIM units with their own series poly (decap)
```

## Modes

The chip sets the mode with EN and the cap code it writes to CAP_TRIM. Both band modes are the same circuit at another cap code, and the trim keeps one cap code for each.

| Mode | EN | CAP_TRIM | Band | Current at tt |
|---|---|---|---|---|
| L1 (default) | high | L1 code | 1.565 to 1.585 GHz | 3.75 mA from VDD, 2.54 mA from VDD_RF, 20.0 uA into IREF |
| GNSS | high | GNSS code | 1.559 to 1.610 GHz (BeiDou B1I, Galileo E1, GPS L1, GLONASS G1) | as L1 |
| Power-down | low | held | none | 0.53 nA from VDD, VDD_RF and IREF together |

The currents at tt come from the power and power_down benches in the CI run of e36b8f1, with all six cells extracted.

In power-down every branch is off. A series switch cuts the IREF pin and the NMOS mirror gates are held at VSS behind it, so the chip's reference runs out of compliance and draws nothing. The PMOS mirror gates are pulled to VDD, and REP, VCAS and the sink's gate to VSS. A PMOS switch of 24 x 20 um at L = 0.25 um cuts the follower's drain from VDD, because with the sink off M3 would still drive the mixer load from the tank's DC level. With EN high it dropped 44 mV at ss_hot (a plain deck at ss_hot outside CI, on the follower's schematic of 2897528, whose switch is the one drawn). OUT is not driven in power-down.

On EN rising the reference starts the mirrors, VCAS charges its 10.9 pF bypass, and REP is held at VSS until a detector sees VCAS past about 0.7 V. M1's gate then settles through R_B with the board's 20 pF DC block, so the wake-up time scales with that block.

## Results

The figures below come from the CI run (`.ci/run` on a clean clone, `signoff run` on every configuration) of commit e36b8f1, on 2026-12-25. All six leaf cells are simulated as Magic extracts them, with capacitance only: cascode, capbank, bias, follower, tank and decap. The inductors, the tank loop's metal, M3's two well diodes and the decoupling's poly heads stay in the SPICE top level, and the nets between cells carry the wiring capacitance of the drawn macro's extraction. Each trimmed bench prints the view of every cell and fails unless all six come extracted, and signoff judges the rows on the configured layouts. Every row is taken after the trim and with EN high, except the power-down rows. Mismatch rows run 20 fixed-seed samples at tt. Model rows come from the Verilog-A model fitted at that corner to the extracted cells.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | View |
|---|---|---|---|---|---|---|
| NF at 1.575 GHz (dB) | at most 4.0 (stretch 2.8, tt) | 1.57 | 1.94 | 1.26 | 1.21 | extracted |
| Gain, RFIN to mixer load (dB) | at least 14 | 16.90 | 15.80 | 16.80 | 16.63 | extracted |
| S11, 1.565 to 1.585 GHz (dB) | at most -10 | -25.7 | -25.7 | -22.4 | -20.7 | extracted |
| Rollett K, 0.1 to 10 GHz | at least 1 | 2.30 | 2.03 | 2.24 | 2.27 | extracted |
| abs(Delta), 0.1 to 10 GHz | at most 1 | 0.66 | 0.68 | 0.66 | 0.73 | extracted |
| Cascode current (mA) | 2.35 to 2.65 | 2.539 | 2.512 | 2.477 | 2.513 | extracted |
| Cascode current, 20 mismatch samples (mA) | 2.35 to 2.65 | 2.463 to 2.536 | | | | extracted |
| Tone gain after power-up (dB) | at least 14 | 16.83 | 15.70 | 16.70 | 16.59 | extracted |
| Tone gain, 20 mismatch samples, worst (dB) | at least 14 | 16.61 | | | | extracted |
| Power (mW) | at most 12, tt | 11.36 | | | | extracted |
| IIP3 of the model, worse load return (dBm) | at least -14, tt | -11.70 | | | | model |
| Model gain against the transistors (dB) | at most 1 | 0.09 | 0.09 | 0.09 | 0.09 | model, extracted |
| Two-tone IIP3 of the transistors, load to 0 V (dBm) | at least -14, tt (project row) | -10.25 | | | | extracted |
| Two-tone IIP3 of the transistors, load to 1 V (dBm) | at least -14, tt (project row) | -11.30 | | | | extracted |
| Model IIP3 less the transistors' worse (dB) | -1.5 to 1.5, tt (project goal) | -0.39 | | | | model, extracted |
| Bank span against mid-code Ct (%) | at least 40 (project row) | 57.3 | 63.4 | 63.3 | 50.6 | extracted |
| Ct at cap code 0 over the Ct that the L1 match takes | at most 0.8 (project row) | 0.733 | 0.781 | 0.752 | 0.670 | extracted |
| Ct at cap code 15 over the Ct that the L1 match takes | at least 1.2 (project row) | 1.556 | 1.836 | 1.722 | 1.290 | extracted |
| GNSS band S11, 1.559 to 1.610 GHz, worst (dB) | at most -10 (project row) | -21.4 | -23.7 | -19.8 | -18.9 | extracted |
| GNSS band gain, least (dB) | at least 14 (project row) | 16.62 | 15.16 | 16.19 | 16.55 | extracted |
| GNSS band NF, worst (dB) | at most 4 (project row) | 1.60 | 2.01 | 1.31 | 1.20 | extracted |
| Power-down current, worse load return (nA) | at most 1000 (project row) | 0.53 | 0.98 | 0.46 | 0.58 | extracted |
| Wake-up to 5 % of the cascode current (us) | at most 3 (project row) | 2.40 | 2.57 | 2.78 | 2.23 | extracted |
| Gain at EN + 3 us against settled (dB) | -0.5 to 0.5 (project row) | -0.03 | -0.05 | -0.07 | -0.01 | extracted |
| Trim codes, bias / cap L1 / cap GNSS | inside 0 to 15 | 8 / 5 / 4 | 11 / 3 / 3 | 12 / 4 / 4 | 5 / 8 / 7 | extracted |
| Macro's gain at codes 8 and 5, whole extracted macro (dB) | at least 14 (project row) | 16.91 | 15.49 | 16.39 | 16.94 | macro extracted |

The 20 mismatch samples at tt picked bias codes 5 to 10. The trim's reach about the Ct that the match takes is given in the datasheet's Results. The saturation margins that the bias bench prints are at least 156 mV for M1 and 139 mV for MB (ff_cold). Every configuration, `signoff/lna.toml`, the six cells' own and the macro's `signoff/glass_ear.toml` included, ends in SIGNOFF PASS, and all six planted faults are caught. `signoff/pending` is empty: every row, cell and fault of the specification is built and met.

### Power-down and wake-up

The power_down bench trims the part with EN high, then holds EN low with the chip's reference still on and reads the current from VDD, VDD_RF and into the IREF pin over the last microsecond of a 2 us transient, once with the mixer load returned to 0 V and once to 1 V. It then raises EN through the board's 1 kohm line and follows the cascode current and M1's gate on 10 ns steps. The wake-up time is the time after which the cascode current stays within 5 % of its settled value, with a 48-cycle tone window at EN + 3 us and a settled one at EN + 12 us left out. The gain in the first window is compared with the settled window's.

| Corner | Off current, load to 0 V / 1 V (nA) | of it from VDD, VDD_RF, IREF at 0 V (nA) | Wake-up (us) | Gain at EN + 3 us against settled (dB) |
|---|---|---|---|---|
| tt | 0.53 / 0.50 | 0.36, 0.16, 0.004 | 2.40 | -0.03 |
| ss_hot | 0.98 / 0.95 | 0.69, 0.26, 0.035 | 2.57 | -0.05 |
| ss_cold | 0.46 / 0.44 | 0.32, 0.14, 0.002 | 2.78 | -0.07 |
| ff_cold | 0.58 / 0.54 | 0.41, 0.17, 0.002 | 2.23 | -0.01 |

These figures come from the CI run of e36b8f1, with all six cells extracted. The leakage crossing (ff, 85 C, 1.98 V) is given under Trim and crossings. Every current path has its own switch, and every PMOS that is off in power-down has L = 0.25 um or more, because the kit's 0.15 um PMOS leaks about 31 nA for each um of width at that crossing.

![Wake-up at the four corners: M1's gate and the cascode current after EN rises, with the 5 % band of each corner's settled current](doc/plots/wake_up.png)

The record above is drawn by `python -m glass_ear.wake_plot` from the power_down runs of the CI run of e36b8f1 at the four corners, the same bench that `make plots` runs, with all six cells extracted. M1's gate charges through R_B (19.9 kohm at tt) with the board's 20 pF DC block at RFIN, so the wake-up time scales with that block. The slowest case is ss_cold, where R_B is high.

Supply and bias currents at tt, codes 8 and 5, on the schematic views (`signoff sim benches/curves.toml branches --corner tt --schematic` on the tree of e36b8f1 with the deck at these codes, outside CI). The supplies differ from the extracted figures above by under 0.2 %:

| Branch | Current |
|---|---|
| VDD, all of the bias cell and the follower | 3.752 mA |
| VDD_RF, the cascode | 2.542 mA |
| IREF pin | 20.0 uA |
| Follower M3 (the sink and the mixer load's DC, load returned to 0 V) | 3.401 mA |
| Replica (MPR) | 257 uA |
| Vcas stack (MPV) | 21.1 uA |
| DAC, into the mirror's diode (MPD) | 21.5 uA |
| Sink reference (MPS) | 4.0 uA |
| Sink's diode (MP4) | 48.0 uA |
| VCAS detector (MHOLDP) | 18 pA |

### Linearity and the model

The two-tone benches trim the part and then drive two tones at 1.570 and 1.580 GHz, -40 and -36 dBm each, through the board's 50 ohm source. `two_tone_0v` runs with the mixer load returned to 0 V and `two_tone_1v` with it returned to 1 V, each as its own run with its own row at -14 dBm, so that the two run side by side and the worse one still gates. Each level starts from the operating point, settles 20 ns and reads the four lines at OUT from one DFT over the 100 ns beat. In the CI run of e36b8f1 the IM3 lines rose 3.11 to 3.14 dB for each dB of input, and the intercept read -10.25 dBm with the load returned to 0 V and -11.30 dBm returned to 1 V. The row's -14 dBm is met. The plan's budget of -11 dBm at the worse return is missed by 0.30 dB. Ls at 2.0 nH raised both intercepts by about 1.4 dB against the CI run of aa8211c, with 0.50 dB less gain at tt (failure notes), and `doc/failures.md` also records the levers tried before and what the drawn follower and the retuned tank cost.

The model bench (`python -m glass_ear.model`, bench `model`) trims the part at each corner and takes the model's parameters from the transistors at the trimmed operating point: M1's gm summed over its fingers, Ct and the gate's load from the chip's input admittance, the tank from the drain's swing, and the follower's gain and output impedance from OUT at two load capacitances. Its drain noise density is fitted so that its NF at f0 equals the transistors', and its gain at 1.575 GHz gives the model_gain row at every corner. At tt, where the specification sets IIP3, the bench then runs the transistor compression sweep with both load returns, five amplitudes a return that put 0.17 to 0.3 V peak at OUT, each from the operating point on one 6.25 ps step, 5 ns and 8 cycles to settle and a DFT over 16 whole periods, and fits G(A) = G0 (1 + c3 A^2) with complex c3. The gain lay within 0.0008 dB of that law at tt in the CI run of e36b8f1, against 0.01 dB allowed. The model carries c3 as a band-pass cubic of the drain's swing, and its own two-tone run gives the iip3 row. At the other corners sign-off runs no compression sweep, and `make intercepts` runs the same bench with `--intercept` there.

| Model bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IIP3 of the fitted c3, load to 0 V / 1 V (dBm) | -10.53 / -11.68 | -11.95 / -13.32 | -12.33 / -13.89 | -8.42 / -9.18 |
| IIP3 of the model's two-tone run, load to 0 V / 1 V (dBm) | -10.55 / -11.70 | -11.97 / -13.35 | -12.36 / -13.93 | -8.43 / -9.20 |
| Worst departure from the A^2 law (dB) | 0.0008 | 0.0021 | 0.0026 | 0.0004 |
| Gain RFIN to OUT, transistors / model (dB) | 16.90 / 17.00 | 15.80 / 15.89 | 16.80 / 16.89 | 16.63 / 16.73 |

The tt column and the gains come from the CI run of e36b8f1. The intercepts at ss_hot, ss_cold and ff_cold come from `make -j3 intercepts` on the tree of e36b8f1, outside CI, which picked the same codes as the CI run and ran beside the crossing runs and the wide compression sweep. The specification sets IIP3 at typical only. With Ls at 1.6 nH (CI run of aa8211c and `make -j3 intercepts` on a70d0c9) the model read -14.46 and -15.44 dBm at ss_hot and ss_cold with the 1 V return, below the typical row's -14 dBm. With Ls at 2.0 nH every corner reads -13.93 dBm or more. These figures are reported here and not judged.

### Cells' own rows

| Configuration | DRC, LVS | Row | Limit | Figure over the four corners (extracted) |
|---|---|---|---|---|
| `signoff/cascode.toml` | clean | replica ratio at the trimmed current | 10.09 to 11.16 | 10.72 to 10.82 |
| `signoff/capbank.toml` | clean | effective step of each bit over its weight (fF) | 7.5 to 14 | 8.80 to 13.88 |
| `signoff/bias.toml` | clean | largest DAC step over codes 2 to 13 (%) | at most 5 | 4.38 |
| `signoff/bias.toml` | | least DAC step over the same codes (%) | at least 1 | 2.95 |
| `signoff/follower.toml` | clean | gain from IN to OUT at 1.575 GHz into the mixer load, worse return (dB) | at least -2.3 | -2.09 to -1.86 |
| `signoff/tank.toml` | clean | resonance with the lumped 13 nH Ld alone (GHz) | 1.55 to 2.30 | 1.600 to 1.807 |
| `signoff/decap.toml` | clean | largest VDD_RF impedance from 0.1 to 3 GHz through the 1 nH bond, heads included (ohm) | at most 7.5 | 4.69 to 6.56 |

The figures come from the CI run of e36b8f1, where the tank carries the 18.03 um MIM that the macro's wiring asked for (The macro). The reasons for the three new limits stand in the configurations. Within the gain budget at typical, the follower may lose 0.42 dB more than the schematic follower did in the CI run of 2897528. The tank's resonance band keeps the least GNSS-band gain at 14.35 dB or more at every corner, by in-circuit decks with the trim codes held that swept the tank MIM and the drain's load (by hand, outside CI, with the tank's first 18.4 um MIM). The decoupling's 7.5 ohm fails both a bank without series poly and one whose heads were left out of its sizing.

### CI

`.ci/run` on a clean clone of commit e36b8f1 took 924 s on 8 cores, inside the specification's 30-minute aim, with all six leaf cells extracted in every trimmed bench and the macro's configuration beside them. The figures above come from that run. The clean-clone runs of aa8211c and 5e30e50, before the ct_range bench and its two rows, took 1265 and 1277 s, that of 3a3bff5, before the macro, 1237 s, and earlier ones of a70d0c9 and 5108223 1390 and 1179 s. The run of e36b8f1 was the only load on the machine. A clean-clone run of a710f28, which adds documents, plots and comments, passed in 957 s (install 2 s, build 43 s, check 912 s) with a `values.csv` equal to that of e36b8f1 in every configuration.

| Stage | Time in the CI run of commit e36b8f1 (total 924 s) |
|---|---|
| install | 1 s |
| build (`make all`: netlists, the six cells' and the macro's GDS and the macro's LEF, sizing, model) | 39 s |
| check (`make check`: tests, eight configurations side by side, pending list, run times) | 884 s |

Within the check, the unit tests take about 10 s. `make signoff` starts `signoff/lna.toml` first and the six cells' and the macro's configurations beside it. Those seven end in SIGNOFF PASS. The macro's takes 50 s in all, of which 35 s is its KLayout DRC and 13 s its planted fault; no check of a cell's own takes over 28 s (the decap cell's KLayout DRC). The lna configuration's spec check takes 614 s and its fault check 258 s.

`make times` prints, after sign-off, how long each tool run took and when it started, from the times of the log files that signoff leaves in each run's folder. The lna configuration's runs in the same CI run, in seconds:

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| nf | 34 | 35 | 36 | 42 |
| gain | 35 | 36 | 35 | 43 |
| s11 | 29 | 29 | 28 | 33 |
| kstab | 30 | 28 | 25 | 33 |
| bias | 33 | 32 | 32 | 41 |
| bias, 20 mismatch samples | 31 to 43 | | | |
| power | 40 | | | |
| model | 269 | 30 | 28 | 42 |
| tone | 57 | 58 | 61 | 61 |
| tone, 20 mismatch samples | 47 to 57 | | | |
| capbank (deck) | 1 | 1 | 1 | 4 |
| two_tone_0v | 230 | | | |
| two_tone_1v | 239 | | | |
| ct_range | 57 | 64 | 59 | 119 |
| gnss | 38 | 34 | 34 | 51 |
| power_down | 82 | 73 | 73 | 74 |
| macro_gain (the macro's configuration) | 2 | 4 | 4 | 4 |

| Fault | Runs | Time (s) |
|---|---|---|
| `tank_resistor_length` | build, then model at tt | 257 (244 of it the model bench) |
| `follower_drain_switch` | build, then power_down at the four corners | 173 |
| `bias_bit_weight` | bias at the four corners | 88 |
| `bias_mirror_ratio` | build, then bias at the four corners | 90 |
| `glass_ear_cap_trim_crossed` (the macro's configuration) | build, then the macro's LVS | 13 |

Each fault is aimed at the shortest bench or check that it fails. The two bias faults need only the bias bench, and the power-down fault only the power_down bench. The tank fault needs a figure of the model, and the model bench at tt is the only run that gives the model's intercept. Since the follower and the tank are drawn cells, their faults rebuild the netlists and the layout. The macro's slip needs only its LVS.

The two-tone is split by the mixer load's return, so its two halves (230 and 239 s) run side by side from about 361 s and end the spec check at 614 s. The model run at tt (179 to 448 s) ends before them, and the four ct_range runs (384 to 524 s) go beside them. The tank fault's model run at tt (244 s, from 627 s) then sets the length of the fault check and of the whole run. The macro's configuration adds nothing to that path: it ends in the first 50 s. The same runs differed by up to 90 % between the passing CI runs on this machine (924 to 1390 s in all), so these times move by that much from run to run. Before the follower's layout went into the sign-off, one two-tone run (1 V return) and one model run at tt took 313 and 318 s side by side on an otherwise idle machine (design review, R19).

## Drawn cells

Each leaf cell is drawn by its own Magic script in `layout/`, on the shared placement and route procedures of `layout/helpers.tcl`, with the kit's device generators and routes at explicit coordinates. `make layout` writes their GDS to `build/layout/`. Ls and Ld stay lumped models outside the cells, because the kit has no inductor model and Magic extracts no inductance. M3's two well junctions and the decoupling's poly heads stand in the SPICE top level, because Magic makes no device of the junctions and the kit's poly model has no head term. The nets between cells carry the wiring that the macro draws (next section).

![The six drawn leaf cells: cascode, cap bank, bias, follower and tank above, the decoupling below](doc/plots/leaf_cells.png)

| Cell | Size (um, drawn GDS from `make layout`) | Extracted devices | Drawn choices | Own row | Figure (extracted, four corners) |
|---|---|---|---|---|---|
| cascode | 57.2 x 11.4 | 195 | M1 and the 8-finger replica MB in one finger row with MB at the centre and two dummies at each end, M2 and MBc the same directly above; G on a metal4 bus along the gate contacts, reached through stacks every 4 um, and S and D on metal3 and metal4 over the rows | replica ratio at the trimmed current, 85/8 within 5 % (10.09 to 11.16) | 10.72 to 10.82 |
| capbank | 47.0 x 61.8 | 63 | 15 equal MIM units in a 6 x 6 grid inside a ring of 20 dummies and one spare, each switch under its unit, equal gate and source routes | effective step at each bit over its weight, 7.5 to 14 fF | 8.80 to 13.88 fF |
| bias | 131 x 66 | 383 | the DAC's 203 units of 1 x 4 um and 72 dummies in 11 rows, each branch point-symmetric about the centre; the PMOS mirror interleaved in two rows, the sink's twelve units and their diode in a segment of both rows about its own centre; the sink's diode one 5 x 0.5 um finger; the bypass MIMs over the devices; the power-down switches in one row right of the mirror | largest relative DAC step over codes 2 to 13, at most 5 %; least step at least 1 % | 4.38 % at most, 2.95 % at least |
| follower | 52.6 x 22 | 94 | M3 in 8 fingers of 7.5 um contacted at both ends (39 ohm of gate), in a p-well of 6.23 x 9.84 um over a deep n-well of 8.29 x 11.9 um; M4 in one row of 62 fingers of 5 um; MSW in 24 fingers of 20 um; IN and OUT on metal3 | gain from IN to OUT at 1.575 GHz into the mixer load, at least -2.3 dB | -2.09 to -1.86 dB |
| tank | 26.8 x 20.4 | 2 | R_q of 3.5 um and the 18.03 um MIM, DRAIN on metal4 and VDD_RF on metal3 side by side at one edge, 0.026 ohm between them inside the cell (from the drawn widths and lengths and the kit's sheet resistance, beside the routes in `layout/tank.tcl`); in the macro these port metals are the DRAIN and VDD_RF pins | resonance with the lumped Ld, 1.55 to 2.30 GHz | 1.600 to 1.807 GHz |
| decap | 267.3 x 178.0 | 60 | four VDD_RF and two VDD units, each a 3 x 3 array of 26.55 um MIM plates (the generator's largest is 30 um) with its series poly between the unit and the rail: 22.5 x 1.73 um with 66 contacts a head on VDD_RF, 30 x 1.71 um with 88 on VDD | largest VDD_RF impedance with the 1 nH bond, at most 7.5 ohm | 4.69 to 6.56 ohm |

Each cell has its own configuration of kind analog (`signoff/cascode.toml`, `capbank.toml`, `bias.toml`, `follower.toml`, `tank.toml`, `decap.toml`) with the four corners of the specification, DRC in the kit's KLayout deck and in Magic, LVS and extraction. `signoff/lna.toml` gives every leaf cell its layout, so every trimmed bench simulates the six cells as Magic extracts them, with capacitance only, and fails when one comes as its schematic. The six cells extract to 797 devices, 54 of them the decoupling's MIM plates. The macro `glass_ear` places and wires them (next section). Six faults are planted in copies, each a patch under `tests/faults/`. The results are those of the CI run of e36b8f1.

| Fault | Slip | Must fail | Result |
|---|---|---|---|
| `capbank_switch_gate` | a bank switch's gate on the wrong bit line, drawn | LVS of `signoff/capbank.toml` | caught |
| `bias_mirror_ratio` | the replica's PMOS mirror drawn and netlisted with 24 units, not 48 | the bias row | caught at every corner, 1.39 to 1.78 mA |
| `tank_resistor_length` | R_q drawn and netlisted at the first circuit's 7 um | the iip3 row, through the model | caught, -14.21 dBm at tt, 0.21 dB inside the row's limit (failure notes) |
| `bias_bit_weight` | the bias cell's bit-3 input on BIAS_TRIM2 | the bias row | caught at tt and ff_cold, where the bias bench reads 2.870 and 2.331 mA; at ss_hot and ss_cold a code of the broken DAC still lands inside the window |
| `follower_drain_switch` | the follower drawn and netlisted without its drain switch, M3's drain on VDD | the pd_current row | caught at every corner, 412 to 619 uA with EN low |
| `glass_ear_cap_trim_crossed` | CAP_TRIM1 and CAP_TRIM2 crossed between the macro's top edge and the bank | LVS of `signoff/glass_ear.toml` | caught |

## The macro

`glass_ear` is the hard macro that a chip places: the six leaf cells placed and wired by `layout/glass_ear.tcl` on the same shared procedures, with every pin of the Pins table and SOURCE and DRAIN on metal at its edge, labelled in the top cell. It is 295.3 x 260.0 um, 0.0768 mm2 against the plan's 0.1 mm2 (the LVS check's area, CI run of e36b8f1). `make layout` writes its GDS and, with Magic's `lef write -pinonly`, its LEF to `build/layout/`. In the LEF each pin is its label's area at the edge with its direction and use, and all other metal is obstruction. Its schematic is `spice/glass_ear.spice`, a netlist of the six leaf cells, and its configuration `signoff/glass_ear.toml` (kind analog, the four corners of the specification copied exactly) runs DRC in the kit's KLayout deck and in Magic, LVS against that netlist, extraction, signoff's LEF check and the macro's own row.

![The macro glass_ear: the decoupling along the bottom, the tank at the left edge beside it, the cascode turned over above the tank with the bank over it, the follower beside the cascode's drain end and the bias at the right](doc/plots/glass_ear.png)

The RF edge is the left one. From the bottom, VDD_RF and DRAIN leave from the tank's own port metals, where the chip connects Ld, and SOURCE and RFIN from the cascode's, where it connects Ls and Lg's pad. The tank sits in a channel left of the decoupling, beside the decoupling's VDD_RF rail, so that the loop of Ld, the two pins and the tank closes inside the tank cell (R20). The cascode stands on the tank, turned over so that its drain row faces the tank's top plate, with the bank turned over above its gate row, gate to gate and source to source. The follower lies beside the cascode's drain end, and OUT rises from it to the top edge. The bias takes the right edge with EN, BIAS_TRIM and IREF. Its bias lines run in a channel of metal4 tracks between the decoupling and the cells above it, and cross only supplies and each other. The decoupling lies along the bottom, the supply edge, where its VSS plane is the pin, with its VDD rail brought out to the right edge. CAP_TRIM leaves on the top edge straight above the bank. From the bias's edge, as the plan has it, the bank's lines would have to cross OUT or DRAIN (failure notes).

| Pin | Metal | Edge | Place (um, from the lower left corner) | Reaches a pad |
|---|---|---|---|---|
| RFIN | metal3 | left | y 191.5 to 192.7 | the RF pad, with Lg off die |
| SOURCE | metal3 | left | y 188.7 to 190.5 | through Ls to VSS |
| DRAIN | metal4 | left | y 172.7 to 180.3 | through Ld to VDD_RF |
| VDD_RF | metal3 | left | y 163.5 to 171.3 | its supply pad, through the bond |
| OUT | metal4 | top | x 113.5 to 117.5 | no: the on-chip mixer |
| CAP_TRIM0 to 3 | metal3 | top | x 3.5, 4.3, 5.1 and 5.9, each 0.4 wide | no: the chip's registers |
| EN | metal2 | right | y 231.85 to 232.15 | no: the chip's registers |
| BIAS_TRIM0 to 3 | metal2 | right | y 194.25, 201.75, 209.25 and 216.75, each 0.3 high | no: the chip's registers |
| IREF | metal2 | right | y 181.9 to 182.6 | no: the chip's reference |
| VDD | metal5 | right | y 80 to 100, on a rail from 62.2 to 116.8 | its supply pad, through the bond |
| VSS | metal3 | bottom | x 142 to 162, on a plane along the whole edge | its ground pad, through the bond |

ESD protection belongs to the chip's pad ring, and the macro holds none. RFIN, VDD_RF, VDD and VSS reach pads. The benches carry the RF pad with its protection as the board's 100 fF at RFIN, so the chip's RF pad must stay within that. SOURCE and DRAIN meet pads only through Ls and Ld, and the other pins stay on chip.

The wiring between the cells meets the plan's budgets. The capacitances are each net's in the macro's extraction less its cells' own, with its couplings counted to VSS (`make wiring`, on commit e36b8f1). The resistances come from the drawn widths and lengths, the cuts counted and the kit's sheet resistances at typical, written beside each route in `layout/glass_ear.tcl`, because the extraction keeps capacitance only.

| Net | Capacitance, budget | Drawn | Resistance, budget | Drawn |
|---|---|---|---|---|
| RFIN to M1's gate and the bank | at most 10 fF | 4.7 fF | at most 2 ohm | 0.19 ohm: two metal5 straps from the bank's gate bar and 5 via4 cuts onto the gate row |
| SOURCE to M1's source and the bank | at most 10 fF | 8.2 fF | at most 0.3 ohm | 0.21 ohm from the bank's trunk to the cascode's S row, whose left end is the pin |
| DRAIN: cascode, tank, follower and the port | at most 30 fF | 4.5 fF | at most 2 ohm | 0.35 ohm from the tank's top plate to the cascode, 0.23 ohm from the cascode to the follower |
| The loop of Ld, the DRAIN and VDD_RF pins and the tank | | | at most 0.2 ohm, vias counted | 0.026 ohm and no via, inside the tank cell, whose port metals are the pins |
| OUT to its edge | at most 20 fF | 12.5 fF | at most 2 ohm | 0.85 ohm |
| VSS between the cascode, the bank, the decoupling and the pin | | | at most 0.3 ohm | 0.12 ohm from the cascode to the decoupling's VSS plane and about 0.03 ohm across the plane to the pin; the bank's ring meets the cascode's on metal1 |

The bias lines carry more than the top level had estimated: REP 42.8 fF, VCAS 41.3 fF, VB4 44.6 fF and ENB 37.9 fF against 10, 4, 10 and 20 fF. VCAS, REP and VB4 are bypassed by capacitors in the bias cell, and ENB switches only with EN. The SPICE top level `spice/lna.spice` now takes all these figures from the macro's extraction, and carries the tank loop's metal as the kit's metal resistors at the drawn width and length (metal4 7.8 x 2.4 um and metal3 8 x 2 um). With 9.5 fF less on DRAIN than the top level's old 14 fF estimate, the tank MIM went from 17.9 to 18.03 um a side (9.4 fF), which keeps the drain's resonance where the leaf-cell view had it.

The macro's own row `macro_gain` runs the board around the whole extracted macro, at bias code 8 and cap code 5, the trim's picks at typical. Ls, Ld, the tank loop's metal and M3's well junctions stand beside it as in the top level (`lna_drawn` in `spice/lna.spice`), and the bench runner puts each decoupling poly's two heads in series with its body in the macro's extraction, where nothing else could reach them. At tt the macro reads 16.911 dB against 16.904 dB from the leaf-cell view's gain row at the same codes, which the trim picks there, a difference of 0.007 dB. Over the four corners it reads 15.49 to 16.94 dB against its 14 dB (CI run of e36b8f1). At the other corners the trim picks other codes, so the gain row there is not at the macro row's codes.

The macro's wiring has its own planted slip, `glass_ear_cap_trim_crossed`: CAP_TRIM1 and CAP_TRIM2 crossed between the top edge and the bank. The macro's LVS catches it (CI run of e36b8f1).

## Trim and crossings

The trim reads the cascode current at each of the 16 bias codes and keeps the code nearest 2.5 mA, then reads S11 over the band of the mode at each of the 16 cap codes and keeps the code whose worst in-band S11 is lowest. The band is L1 (1.565 to 1.585 GHz, 5 points) or GNSS (1.559 to 1.610 GHz, 18 points), and the gnss bench picks both codes in one run. Each reading starts from a guard value that no circuit gives (-1e99 A, +999 dB), and the trim refuses a reading that still holds it, so a measurement that failed without a word cannot pass as a reading. Two codes that read the same current are kept, as a broken DAC gives them, and the bias row judges the code picked. The DAC gives (62 + 3 code)/80 of nominal, so one code is 3.75 % of nominal and at most 4.4 % of the current from code 2 up. The corners and crossings pick bias codes 4 to 12, which leaves at least two codes spare at each end. The GNSS code equals the L1 code at ss_hot and ss_cold and is one lower at tt and ff_cold (CI run of e36b8f1).

`make -j4 crossings` runs the bias bench, the tone bench, the capbank deck, the ct_range bench and the power_down bench (`benches/crossings.toml`), and the follower's, tank's and decoupling's own decks (`benches/cell_crossings.toml`), once at each crossing condition of `benches/crossing_corners.toml`, with all six cells extracted. It is not part of CI. The condition ff, 85 C, 1.98 V is the power-down leakage case. The figures below come from that run on the tree of e36b8f1, outside CI.

| Condition | Bias / cap code | Cascode current (mA) | Worst in-band S11 (dB) | Tone gain (dB) | Bank span (%) | Code 0 / code 15 over the Ct that the match takes | M1 / MB saturation margin (mV) | Off current (nA) | Wake-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, res and cap low | 12 / 8 | 2.477 | -20.4 | 16.42 | 48.1 | 0.674 / 1.295 | 162 / 150 | 0.46 | 2.17 |
| ff, 85 C, 1.62 V, res and cap high | 5 / 4 | 2.507 | -25.0 | 15.93 | 65.8 | 0.757 / 1.781 | 222 / 207 | 1.56 | 2.67 |
| ff, 85 C, 1.98 V, res and cap low | 4 / 7 | 2.497 | -25.6 | 15.69 | 50.1 | 0.689 / 1.355 | 227 / 208 | 1.81 | 2.15 |
| tt, res and cap low | 8 / 8 | 2.539 | -22.6 | 16.14 | 49.5 | 0.676 / 1.314 | 204 / 188 | 0.53 | 2.09 |
| tt, res and cap high | 8 / 4 | 2.539 | -24.6 | 16.44 | 65.1 | 0.754 / 1.752 | 204 / 188 | 0.53 | 2.70 |

| Condition | Follower gain, worse return (dB, limit at least -2.3) | Tank resonance (GHz, limit 1.55 to 2.30) | Largest VDD_RF impedance (ohm, limit at most 7.5) |
|---|---|---|---|
| ss, -40 C, 1.62 V, res and cap low | -1.93 | 1.807 | 6.56 |
| ff, 85 C, 1.62 V, res and cap high | -2.34 (missed) | 1.600 | 5.18 |
| ff, 85 C, 1.98 V, res and cap low | -2.28 | 1.806 | 6.17 |
| tt, res and cap low | -2.01 | 1.807 | 6.33 |
| tt, res and cap high | -2.01 | 1.601 | 4.98 |

Every block works at every crossing. Every figure of the amplifier meets its row's limit there, and the picks stay inside both ranges. The wake-up is slowest wherever the resistors are high, because R_B sets the gate's time constant. One cell row is missed: the follower's own gain at ff, 85 C and 1.62 V reads -2.34 dB against its -2.3 dB, while the amplifier's tone gain there is 15.93 dB. It is listed here and in the failure notes, and not mended. The follower's row is judged at the four corners only, where it reads -2.09 dB at worst.

## Use

```
make          # netlists of the leaf cells, the six cells' and the macro's GDS, the macro's LEF, the sizing report and the compiled model
make check    # unit tests, signoff run on every configuration in signoff/, the pending list and the run times
```

The sign-off tool `signoff` must be installed on the machine (the project's CI machine has it). It judges every row of the specification over the corners and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make check` prints. The project also needs ngspice with its shared library, xschem, Magic, OpenVAF and the SKY130 kit under `PDK_ROOT`.

While designing, one bench runs at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`. `make bench-nf` (and the other deck benches' names) runs a bench at typical with bias code 8 and cap code 5 held and no trim, on the drawn cells as `make extract` has them from signoff. `python -m glass_ear.power_down --codes 8,5` does the same for the power-down bench. `make wiring` prints each net's wiring capacitance in the macro's extraction less its cells' own. `make -j4 crossings` runs the crossing conditions. `make -j3 intercepts` runs the model bench with its compression sweep at ss_hot, ss_cold and ff_cold, where sign-off runs none. `make plots` redraws the datasheet's curves, the wake-up record and the plots of the six drawn cells and of the macro in `doc/plots/`. It trims and simulates the extracted cells at each corner (`benches/curves.toml`), runs the model, two-tone and power-down benches and a wide transistor compression sweep at tt, and needs matplotlib and KLayout's Python module. The wide sweep runs 22 levels of 60 ns on 10 ps steps. On the tree of e36b8f1 it took 14 minutes beside the intercept and crossing runs, and the plots in `doc/plots/` come from that tree (the datasheet's Curves). None of these targets is part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells `cascode`, `capbank`, `bias`, `follower`, `tank`, `decap`, with their symbols |
| `spice/` | top level `lna`, with Ls, Ld, the tank loop's metal, M3's well junctions, the decoupling's poly heads and the macro's wiring between cells; `lna_drawn` around the macro's extraction; the macro's netlist `glass_ear.spice`; and the lumped inductor model |
| `layout/` | one Magic script a leaf cell (`cascode.tcl`, `capbank.tcl`, `bias.tcl`, `follower.tcl`, `tank.tcl`, `decap.tcl`), the macro's `glass_ear.tcl`, and their shared procedures, `helpers.tcl` |
| `model/` | the Verilog-A model `lna.va` and its drop-in subcircuit `lna.spice` |
| `benches/` | the board file, one deck a row, the power-down and GNSS decks, the model's deck, the cells' own decks, the wide compression sweep, the branch currents, and the crossing and curve conditions |
| `python/glass_ear/` | sizing (equations, runs, report), trim procedure, measurements, the c3 fit, bench runner and its ngspice driver, power-down bench, model bench, the macro's wiring table, curves, plots, the wake-up plot and the run-time table |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and plots |
