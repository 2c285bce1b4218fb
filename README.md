# glass-ear

glass-ear is a trimmed GPS L1 low-noise amplifier hard macro for SKY130, at transistor level, for a radio chip's receive path. It takes the antenna signal through an off-die gate inductor at 1.57542 GHz and drives an on-chip mixer load of 300 fF in parallel with 2 kohm. The input stage is an inductively degenerated cascode whose total gate-source capacitance Ct, the device's own Cgs plus a switched MIM bank from gate to source, sets the input Q. M1 is sized by the fixed-power noise optimum of Shaeffer and Lee with induced gate noise, and the bank carries the trim that puts the match back on frequency. Both trim codes are pins, and a tested Python procedure picks them from the cascode supply current and S11, for the L1 band or for the wider GNSS band. An EN pin powers the macro down to about a nanoamp. The cascode, the bank and the bias cell are drawn in one Magic script, and every row is judged with them extracted. A Verilog-A model, fitted at each corner to the extracted core, carries a complex third-order term from a transistor compression sweep and gives the intercept row.

```
 board                                       | glass-ear (SPICE top "lna")
 50 ohm   20 pF    Lg 20 nH, Q 30            |                          VDD_RF
 290 K --||------/\/\/---+--- RFIN ----------+---+                        |
                         |                   |   |                  Ld 13 nH || R_q, tank MIM
                     Cpad 100 fF             | +-+--------+               |
                                             | | cascode  |--- drain -----+--- follower --- OUT
                                             | | M1, M2   |                  M3 body tied,   |
                                             | +-+--------+                  M4 sink 3 mA, 300 fF || 2 kohm
                                             |   capbank (gate to source)    drain switch
                                             |   Ls 1.6 nH, Q 8 ---- VSS --- 0.2 nH bond
 IREF 20 uA ---> bias: IREF switch, 4-bit DAC, PMOS mirror, sink reference, Vcas stack ---> replica MB/MBc ---> R_B ---> M1 gate
 EN, BIAS_TRIM[3:0], CAP_TRIM[3:0] ---> bias (EN inverter, pull-downs), capbank, follower
 VDD, VDD_RF through 1 nH bonds
```

## Modes

The chip sets the mode with EN and the cap code it writes to CAP_TRIM. Both band modes are the same circuit at another cap code, and the trim keeps one cap code for each.

| Mode | EN | CAP_TRIM | Band | Current at tt |
|---|---|---|---|---|
| L1 (default) | high | L1 code | 1.565 to 1.585 GHz | 3.68 mA from VDD, 2.50 mA from VDD_RF, 20.0 uA into IREF |
| GNSS | high | GNSS code | 1.559 to 1.610 GHz (BeiDou B1I, Galileo E1, GPS L1, GLONASS G1) | as L1 |
| Power-down | low | held | none | 0.51 nA from VDD, VDD_RF and IREF together |

The currents at tt come from the power and power_down benches in the CI run of 2897528, on the extracted core.

In power-down every branch is off. A series switch cuts the IREF pin and the NMOS mirror gates are held at VSS behind it, so the chip's reference runs out of compliance and draws nothing. The PMOS mirror gates are pulled to VDD, and REP, VCAS and the sink's gate to VSS. A PMOS switch of 24 x 20 um at L = 0.25 um cuts the follower's drain from VDD, because with the sink off M3 would still drive the mixer load from the tank's DC level. With EN high it drops 44 mV at ss_hot (a plain deck at ss_hot outside CI, with the follower's schematic as in 2897528). OUT is not driven in power-down.

On EN rising the reference starts the mirrors, VCAS charges its 10.9 pF bypass, and REP is held at VSS until a detector sees VCAS past about 0.7 V. M1's gate then settles through R_B with the board's 20 pF DC block, so the wake-up time scales with that block.

## Results

The figures below come from the CI run (`.ci/run` on a clean clone, `signoff run` on every configuration) of commit 2897528, on 2026-12-25. The cascode, the bank and the bias cell are simulated as Magic extracts them, with capacitance only. The follower, the inductors, R_q, the tank MIM and the decoupling are schematics, because they are not drawn yet. Signoff therefore labels the trimmed rows "met on the schematic", while each bench prints the view of every cell and fails unless the three drawn cells come extracted. Every row is taken after the trim and with EN high, except the power-down rows. Mismatch rows run 20 fixed-seed samples at tt. Model rows come from the Verilog-A model fitted at that corner to the extracted core.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| NF at 1.575 GHz (dB) | at most 4.0 (stretch 2.8, tt) | 1.48 | 1.87 | 1.16 | 1.13 |
| Gain, RFIN to mixer load (dB) | at least 14 | 17.42 | 16.11 | 17.41 | 17.26 |
| S11, 1.565 to 1.585 GHz (dB) | at most -10 | -22.0 | -21.4 | -27.1 | -26.2 |
| Rollett K, 0.1 to 10 GHz | at least 1 | 2.24 | 2.37 | 2.17 | 2.10 |
| abs(Delta), 0.1 to 10 GHz | at most 1 | 0.65 | 0.66 | 0.65 | 0.70 |
| Cascode current (mA) | 2.35 to 2.65 | 2.495 | 2.472 | 2.520 | 2.465 |
| Cascode current, 20 mismatch samples (mA) | 2.35 to 2.65 | 2.473 to 2.541 | | | |
| Tone gain after power-up (dB) | at least 14 | 17.34 | 16.01 | 17.31 | 17.22 |
| Tone gain, 20 mismatch samples, worst (dB) | at least 14 | 17.23 | | | |
| Power (mW) | at most 12, tt | 11.16 | | | |
| IIP3 of the model, worse load return (dBm) | at least -14, tt | -12.25 | | | |
| Model gain against the transistors (dB) | at most 1 | 0.10 | 0.09 | 0.09 | 0.10 |
| Two-tone IIP3 of the transistors, worse load return (dBm) | at least -14, tt (project row) | -11.98 | | | |
| Model IIP3 less the transistors' (dB) | -1.5 to 1.5, tt (project goal) | -0.27 | | | |
| Bank span against mid-code Ct (%) | at least 40 (project row) | 56.9 | 62.9 | 62.9 | 50.2 |
| GNSS band S11, 1.559 to 1.610 GHz, worst (dB) | at most -10 (project row) | -20.4 | -19.5 | -23.7 | -21.0 |
| GNSS band gain, least (dB) | at least 14 (project row) | 17.18 | 15.49 | 16.82 | 17.17 |
| GNSS band NF, worst (dB) | at most 4 (project row) | 1.51 | 1.92 | 1.19 | 1.15 |
| Power-down current, worse load return (nA) | at most 1000 (project row) | 0.51 | 1.09 | 0.45 | 0.56 |
| Wake-up to 5 % of the cascode current (us) | at most 3 (project row) | 2.44 | 2.59 | 2.79 | 2.26 |
| Gain at EN + 3 us against settled (dB) | -0.5 to 0.5 (project row) | -0.04 | -0.06 | -0.08 | -0.02 |
| Trim codes, bias / cap L1 / cap GNSS | inside 0 to 15 | 7 / 3 / 3 | 10 / 2 / 2 | 12 / 2 / 2 | 4 / 5 / 4 |

The 20 mismatch samples at tt picked bias codes 6 to 10. The saturation margins that the bias bench prints are at least 150 mV for M1 and 135 mV for MB (ff_cold). Every configuration, `signoff/lna.toml` included, ends in SIGNOFF PASS, and all five planted faults are caught. `signoff/pending` holds only the parts of the plan that are not built yet (the drawn follower, tank, decoupling and macro), under a key without a colon, which no check of the built design reads.

### Power-down and wake-up

The power_down bench trims the part with EN high, then holds EN low with the chip's reference still on and reads the current from VDD, VDD_RF and into the IREF pin over the last microsecond of a 2 us transient, once with the mixer load returned to 0 V and once to 1 V. It then raises EN through the board's 1 kohm line and follows the cascode current and M1's gate on 10 ns steps. The wake-up time is the time after which the cascode current stays within 5 % of its settled value, with a 48-cycle tone window at EN + 3 us and a settled one at EN + 12 us left out. The gain in the first window is compared with the settled window's.

| Corner | Off current, load to 0 V / 1 V (nA) | of it from VDD, VDD_RF, IREF at 0 V (nA) | Wake-up (us) | Gain at EN + 3 us against settled (dB) |
|---|---|---|---|---|
| tt | 0.51 / 0.48 | 0.35, 0.16, 0.004 | 2.44 | -0.04 |
| ss_hot | 1.09 / 1.06 | 0.80, 0.26, 0.035 | 2.59 | -0.06 |
| ss_cold | 0.45 / 0.43 | 0.31, 0.14, 0.002 | 2.79 | -0.08 |
| ff_cold | 0.56 / 0.51 | 0.39, 0.17, 0.002 | 2.26 | -0.02 |

These figures come from the CI run of 2897528. The leakage crossing (ff, 85 C, 1.98 V) reads 1.92 nA (Trim and crossings). Every current path has its own switch, and every PMOS that is off in power-down has L = 0.25 um or more, because the kit's 0.15 um PMOS leaks about 31 nA for each um of width at that crossing.

![Wake-up at the four corners: M1's gate and the cascode current after EN rises, with the 5 % band of each corner's settled current](doc/plots/wake_up.png)

The record above comes from `signoff sim signoff/lna.toml power_down --corner CORNER` at each corner on commit 1af3447, whose circuit is that of 2897528, outside CI, which is the run that `make plots` makes. M1's gate charges through R_B (19.9 kohm at tt) with the board's 20 pF DC block at RFIN, so the wake-up time scales with that block. The slowest case is ss_cold, where R_B is high.

Supply and bias currents at tt, codes 7 and 3, on the schematic views (`signoff sim benches/curves.toml branches --corner tt --schematic` on commit 2897528, outside CI). The supplies differ from the extracted figures above by under 1 %:

| Branch | Current |
|---|---|
| VDD, all of the bias cell and the follower | 3.711 mA |
| VDD_RF, the cascode | 2.497 mA |
| IREF pin | 20.0 uA |
| Follower M3 (the 3 mA sink and the mixer load's DC, load returned to 0 V) | 3.408 mA |
| Replica (MPR) | 248 uA |
| Vcas stack (MPV) | 20.4 uA |
| DAC, into the mirror's diode (MPD) | 20.8 uA |
| Sink reference (MPS) | 4.0 uA |
| Sink's diode (MP4) | 10.0 uA |
| VCAS detector (MHOLDP) | 24 pA |

### Linearity and the model

The two_tone bench trims the part and then drives two tones at 1.570 and 1.580 GHz, -40 and -36 dBm each, through the board's 50 ohm source, with the mixer load returned to 0 V and to 1 V. Each level starts from the operating point, settles 20 ns and reads the four lines at OUT from one DFT over the 100 ns beat. In the CI run of 2897528 the IM3 lines rose 3.12 to 3.15 dB for each dB of input, and the intercept read -11.07 dBm with the load returned to 0 V and -11.98 dBm returned to 1 V. The row's -14 dBm is met. The plan's budget of -11 dBm at the worse return is not, and `doc/failures.md` records the levers tried. Against the CI run of f339ddc, before the power-down switches, the board's reference mirror and the well diodes' series resistance at 0, the 1 V return moved by 0.03 dB and the 0 V return by 0.19 dB.

The model bench (`python -m glass_ear.model`, bench `model`) trims the part at each corner and takes the model's parameters from the transistors at the trimmed operating point: M1's gm summed over its fingers, Ct and the gate's load from the chip's input admittance, the tank from the drain's swing, and the follower's gain and output impedance from OUT at two load capacitances. Its drain noise density is fitted so that its NF at f0 equals the transistors', and its gain at 1.575 GHz gives the model_gain row at every corner. At tt, where the specification sets IIP3, the bench then runs the transistor compression sweep with both load returns, five amplitudes a return that put 0.17 to 0.3 V peak at OUT, each from the operating point on one 6.25 ps step, 5 ns and 8 cycles to settle and a DFT over 16 whole periods, and fits G(A) = G0 (1 + c3 A^2) with complex c3. The gain lay within 0.0005 dB of that law at tt in the CI run of 2897528, against 0.01 dB allowed. In the CI run of f339ddc it lay within 0.0027 dB. Of the changes between the two, the well diodes' series resistance acts on OUT, but the effects were not separated. The model carries c3 as a band-pass cubic of the drain's swing, and its own two-tone run gives the iip3 row. At the other corners sign-off runs no compression sweep, and `make intercepts` runs the same bench with `--intercept` there.

| Model bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IIP3 of the fitted c3, load to 0 V / 1 V (dBm) | -11.27 / -12.22 | -12.54 / -13.69 | -13.18 / -14.52 | -10.07 / -10.57 |
| IIP3 of the model's two-tone run, load to 0 V / 1 V (dBm) | -11.29 / -12.25 | -12.57 / -13.73 | -13.21 / -14.56 | -10.08 / -10.58 |
| Worst departure from the A^2 law (dB) | 0.0005 | 0.0017 | 0.0018 | 0.0002 |
| Gain RFIN to OUT, transistors / model (dB) | 17.42 / 17.51 | 16.11 / 16.20 | 17.41 / 17.50 | 17.26 / 17.36 |

The tt column and the gains come from the CI run of 2897528. The intercepts at ss_hot, ss_cold and ff_cold come from `make -j3 intercepts` on commit 2897528, outside CI, which picked the same codes as the CI run and took about 4 minutes on 8 cores (from 07:32:22 to 07:36:32 by the clock). The specification sets IIP3 at typical only. At ss_cold with the 1 V return the model reads -14.56 dBm, below the typical row's -14 dBm, and this is reported here and not judged.

### Drawn cells

| Configuration | DRC, LVS | Row | Limit | Figure over the four corners (extracted) |
|---|---|---|---|---|
| `signoff/cascode.toml` | clean | replica ratio at the trimmed current | 10.09 to 11.16 | 10.72 to 10.82 |
| `signoff/capbank.toml` | clean | effective step of each bit over its weight (fF) | 7.5 to 14 | 8.80 to 13.88 |
| `signoff/bias.toml` | clean | largest DAC step over codes 2 to 13 (%) | at most 5 | 4.38 |
| `signoff/bias.toml` | | least DAC step over the same codes (%) | at least 1 | 2.95 |

### CI

`.ci/run` on a clean clone of commit 2897528 took 1307 s on 8 cores, inside the specification's 30-minute aim, with the power-down and GNSS benches and the power-down fault included. A second clean-clone run, of commit c94bd98, which adds a check of the supplies and EN to the power-down readings, passed in 1035 s with the same figures to the last digit of `values.csv`. The stage times below are those of the first run.

| Stage | Time in the CI run of commit 2897528 (total 1307 s) |
|---|---|
| install | 2 s |
| build (`make all`: netlists, layout, sizing, model) | 38 s |
| check (`make check`: tests, four configurations side by side, pending list, run times) | 1267 s |

Within the check, the unit tests take about 10 s. `make signoff` starts `signoff/lna.toml` first and the three cells' configurations beside it. Those three end in SIGNOFF PASS, and none of their checks takes over 10 s. The lna configuration's spec check takes 983 s and its fault check 274 s.

`make times` prints, after sign-off, how long each tool run took and when it started, from the times of the log files that signoff leaves in each run's folder. The lna configuration's runs in the same CI run, in seconds:

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| nf | 30 | 33 | 32 | 37 |
| gain | 30 | 30 | 30 | 36 |
| s11 | 27 | 27 | 27 | 33 |
| kstab | 28 | 27 | 26 | 34 |
| bias | 34 | 35 | 36 | 43 |
| bias, 20 mismatch samples | 35 to 50 | | | |
| power | 38 | | | |
| model | 305 | 31 | 32 | 39 |
| tone | 55 | 56 | 60 | 64 |
| tone, 20 mismatch samples | 53 to 61 | | | |
| capbank (deck) | 1 | 1 | 1 | 4 |
| two_tone | 598 | | | |
| gnss | 35 | 37 | 35 | 50 |
| power_down | 72 | 70 | 69 | 78 |

| Fault | Runs | Time (s) |
|---|---|---|
| `tank_resistor_length` | model at tt | 274 (266 of it the model bench) |
| `follower_drain_switch` | build, then power_down at the four corners | 187 |
| `bias_mirror_ratio` | build, then bias at the four corners | 114 |
| `bias_bit_weight` | bias at the four corners | 113 |

Each fault is aimed at the shortest bench whose row it fails. The two bias faults need only the bias bench, and the power-down fault only the power_down bench. The tank fault needs a figure of the model, and the model bench at tt is the only run that gives the model's intercept.

Signoff starts the runs in the order of the rows, and the locked rows come before the project's own, so two_tone, the longest run, starts only at 384 s, once the 24 tone runs have been handed out, and ends the spec check at 982 s. The gnss and power_down runs start beside it, at 396 to 435 s, and end by 513 s. The faults run after the spec check, side by side, and the tank fault's model run at tt sets their length. These two runs hold the stage. The model run at tt in the spec check (180 to 485 s) is off the critical path.

## Drawn core

The cascode, the cap bank and the bias cell are drawn by one Magic script, `layout/core.tcl`, with the kit's device generators and routes at explicit coordinates. `make layout` writes their GDS to `build/layout/`. Ls, Ld, R_q, the tank MIM, the decoupling and the follower stay outside the core as schematics, and the top level keeps wire-load estimates only for the nets between cells.

![The drawn core: cascode, cap bank and bias cell, left to right](doc/plots/core_layout.png)

| Cell | Size (um, drawn GDS from `make layout`) | Matching | Own row | Figure (extracted, four corners) |
|---|---|---|---|---|
| cascode | 57.2 x 11.4 | M1 and the 8-finger replica MB in one finger row with MB at the centre and two dummies at each end, M2 and MBc the same directly above; G, S and D on metal3 and metal4 over the rows | replica ratio at the trimmed current, 85/8 within 5 % (10.09 to 11.16) | 10.72 to 10.82 |
| capbank | 47.0 x 61.8 | 15 equal MIM units in a 6 x 6 grid inside a ring of 20 dummies and one spare, each switch under its unit, equal gate and source routes | effective step at each bit over its weight, 7.5 to 14 fF | 8.80 to 13.88 fF |
| bias | 131 x 66 | the DAC's 203 units of 1 x 4 um and 72 dummies in 11 rows, each branch point-symmetric about the centre; the PMOS mirror interleaved in two rows; the bypass MIMs over the devices; the power-down switches, the EN inverter and the VCAS detector in one row right of the mirror, and the IREF switch right of the DAC's spines | largest relative DAC step over codes 2 to 13, at most 5 %; least step at least 1 % | 4.38 % at most, 2.95 % at least |

Each cell has its own configuration of kind analog (`signoff/cascode.toml`, `capbank.toml`, `bias.toml`) with the four corners of the specification, DRC in the kit's KLayout deck and in Magic, LVS and extraction. `signoff/lna.toml` gives each drawn cell its layout, so every trimmed bench simulates the three cells as Magic extracts them, with capacitance only. Each bench prints the view of each cell and fails when a drawn cell comes as its schematic. Five faults are planted in copies, each a patch under `tests/faults/`. The results are those of the CI run of 2897528.

| Fault | Slip | Must fail | Result |
|---|---|---|---|
| `capbank_switch_gate` | a bank switch's gate on the wrong bit line, drawn | LVS of `signoff/capbank.toml` | caught |
| `bias_mirror_ratio` | the replica's PMOS mirror drawn and netlisted with 24 units, not 48 | the bias row | caught at every corner, 1.41 to 1.80 mA |
| `tank_resistor_length` | R_q at the first circuit's 7 um | the iip3 row, through the model | caught, -14.67 dBm at tt |
| `bias_bit_weight` | the bias cell's bit-3 input on BIAS_TRIM2 | the bias row | caught at tt, where the bias bench reads 2.152 mA; at the other corners a code of the broken DAC still lands inside the window |
| `follower_drain_switch` | the follower netlisted without its drain switch, M3's drain on VDD | the pd_current row | caught at every corner, 402 to 606 uA with EN low |

## Trim and crossings

The trim reads the cascode current at each of the 16 bias codes and keeps the code nearest 2.5 mA, then reads S11 over the band of the mode at each of the 16 cap codes and keeps the code whose worst in-band S11 is lowest. The band is L1 (1.565 to 1.585 GHz, 5 points) or GNSS (1.559 to 1.610 GHz, 18 points), and the gnss bench picks both codes in one run. Each reading starts from a guard value that no circuit gives (-1e99 A, +999 dB), and the trim refuses a reading that still holds it, so a measurement that failed without a word cannot pass as a reading. Two codes that read the same current are kept, as a broken DAC gives them, and the bias row judges the code picked. The DAC gives (62 + 3 code)/80 of nominal, so one code is 3.75 % of nominal and at most 4.4 % of the current from code 2 up. The corners and crossings pick bias codes 4 to 12, which leaves at least two codes spare at each end. The GNSS code equals the L1 code at every corner but ff_cold, where it is one lower (CI run of 2897528).

`make -j4 crossings` runs the bias bench, the tone bench, the capbank deck and the power_down bench once at each crossing condition of `benches/crossings.toml`, on the extracted core, and is not part of CI. The condition ff, 85 C, 1.98 V is the power-down leakage case. The figures below come from that run on commit 1af3447, whose circuit and layout are those of 2897528.

| Condition | Bias / cap code | Cascode current (mA) | Worst in-band S11 (dB) | Tone gain (dB) | Bank span (%) | M1 / MB saturation margin (mV) | Off current (nA) | Wake-up (us) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, res and cap low | 12 / 5 | 2.520 | -27.4 | 17.12 | 47.7 | 161 / 150 | 0.45 | 2.17 |
| ff, 85 C, 1.62 V, res and cap high | 5 / 2 | 2.544 | -22.2 | 16.79 | 65.3 | 222 / 207 | 1.68 | 2.68 |
| ff, 85 C, 1.98 V, res and cap low | 4 / 5 | 2.534 | -20.7 | 16.59 | 49.7 | 226 / 208 | 1.92 | 2.15 |
| tt, res and cap low | 7 / 5 | 2.495 | -23.0 | 16.66 | 49.1 | 198 / 183 | 0.51 | 2.12 |
| tt, res and cap high | 7 / 2 | 2.495 | -23.5 | 16.90 | 64.7 | 198 / 183 | 0.51 | 2.73 |

Every block works at every crossing, and every figure there meets its row's limit. The picks stay inside both ranges, and none needed a row of its own. The wake-up is slowest wherever the resistors are high, because R_B sets the gate's time constant.

## Use

```
make          # netlists of the leaf cells, the drawn core's GDS, the sizing report and the compiled model
make check    # unit tests, signoff run on every configuration in signoff/, the pending list and the run times
```

The sign-off tool `signoff` must be installed on the machine (the project's CI machine has it). It judges every row of the specification over the corners and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make check` prints. The project also needs ngspice with its shared library, xschem, Magic, OpenVAF and the SKY130 kit under `PDK_ROOT`.

While designing, one bench runs at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`. `make bench-nf` (and the other deck benches' names) runs a bench at typical with bias code 7 and cap code 3 held and no trim, on the drawn cells as `make extract` has them from signoff. `python -m glass_ear.power_down --codes 7,3` does the same for the power-down bench. `make -j4 crossings` runs the crossing conditions. `make -j3 intercepts` runs the model bench with its compression sweep at ss_hot, ss_cold and ff_cold, where sign-off runs none. `make plots` redraws the datasheet's curves, the wake-up record and the plot of the drawn core in `doc/plots/`. It trims and simulates the extracted core at each corner (`benches/curves.toml`), runs the model, two-tone and power-down benches and a wide transistor compression sweep at tt, and needs matplotlib and KLayout's Python module. On commit 1af3447 the wide sweep was stopped unfinished after 13 minutes. It runs 22 levels of 60 ns on 10 ps steps, and at about 2.8 s of processor time for each ns of tone on the extracted core it needs close to an hour. None of these targets is part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells `cascode`, `capbank`, `bias`, `follower`, with their symbols |
| `spice/` | top level `lna` and the lumped inductor model |
| `layout/` | `core.tcl`, the Magic script that draws cascode, capbank and bias |
| `model/` | the Verilog-A model `lna.va` and its drop-in subcircuit `lna.spice` |
| `benches/` | the board file, one deck a row, the power-down and GNSS decks, the model's deck, the cells' own decks, the wide compression sweep, the branch currents, and the crossing and curve conditions |
| `python/glass_ear/` | sizing (equations, runs, report), trim procedure, measurements, the c3 fit, bench runner and its ngspice driver, power-down bench, model bench, curves, plots, the wake-up plot and the run-time table |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and plots |
