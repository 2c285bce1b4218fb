# glass-ear

glass-ear is a trimmed GPS L1 low-noise amplifier hard macro for SKY130, at transistor level, for a radio chip's receive path. It takes the antenna signal through an off-die gate inductor at 1.57542 GHz and drives an on-chip mixer load of 300 fF in parallel with 2 kohm. The input stage is an inductively degenerated cascode whose total gate-source capacitance Ct, the device's own Cgs plus a switched MIM bank from gate to source, sets the input Q. M1 is sized by the fixed-power noise optimum of Shaeffer and Lee with induced gate noise, and the bank carries the trim that puts the match back on frequency. Both trim codes are pins, and a tested Python procedure picks them from the cascode supply current and S11. The cascode, the bank and the bias cell are drawn in one Magic script, and every row is judged with them extracted. A Verilog-A model, fitted at each corner to the extracted core, carries a complex third-order term from a transistor compression sweep and gives the intercept row.

```
 board                                       | glass-ear (SPICE top "lna")
 50 ohm   20 pF    Lg 20 nH, Q 30            |                          VDD_RF
 290 K --||------/\/\/---+--- RFIN ----------+---+                        |
                         |                   |   |                  Ld 13 nH || R_q, tank MIM
                     Cpad 100 fF             | +-+--------+               |
                                             | | cascode  |--- drain -----+--- follower --- OUT
                                             | | M1, M2   |                  M3 body tied,   |
                                             | +-+--------+                  M4 sink 3 mA 300 fF || 2 kohm
                                             |   capbank (gate to source)
                                             |   Ls 1.6 nH, Q 8 ---- VSS --- 0.2 nH bond
 IREF 20 uA ---> bias: 4-bit DAC, PMOS mirror, sink reference, Vcas stack ---> replica MB/MBc ---> R_B ---> M1 gate
 BIAS_TRIM[3:0], CAP_TRIM[3:0] ---> bias, capbank
 VDD, VDD_RF through 1 nH bonds
```

## Results

The figures below come from the CI run (`.ci/run` on a clean clone, `signoff run` on every configuration) of commit f339ddc, on 2026-12-25. Its code is that of commit 0ca7c1b, and the commits after it changed documents and plots only. The cascode, the bank and the bias cell are simulated as Magic extracts them, with capacitance only. The follower, the inductors, R_q, the tank MIM and the decoupling are schematics, because the plan keeps them outside the drawn core. Signoff therefore labels the trimmed rows "met on the schematic", while each bench prints the view of every cell and fails unless the three drawn cells come extracted. Every row is taken after the trim. Mismatch rows run 20 fixed-seed samples at tt. Model rows come from the Verilog-A model fitted at that corner to the extracted core.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| NF at 1.575 GHz (dB) | at most 4.0 (stretch 2.8, tt) | 1.48 | 1.86 | 1.16 | 1.12 |
| Gain, RFIN to mixer load (dB) | at least 14 | 17.44 | 16.14 | 17.45 | 17.29 |
| S11, 1.565 to 1.585 GHz (dB) | at most -10 | -21.8 | -21.2 | -27.3 | -26.1 |
| Rollett K, 0.1 to 10 GHz | at least 1 | 2.20 | 2.35 | 2.12 | 2.03 |
| abs(Delta), 0.1 to 10 GHz | at most 1 | 0.66 | 0.66 | 0.65 | 0.70 |
| Cascode current (mA) | 2.35 to 2.65 | 2.496 | 2.474 | 2.526 | 2.464 |
| Cascode current, 20 mismatch samples (mA) | 2.35 to 2.65 | 2.457 to 2.539 | | | |
| Tone gain after power-up (dB) | at least 14 | 17.36 | 16.04 | 17.35 | 17.24 |
| Tone gain, 20 mismatch samples, worst (dB) | at least 14 | 17.28 | | | |
| Power (mW) | at most 12, tt | 11.17 | | | |
| IIP3 of the model, worse load return (dBm) | at least -14, tt | -12.07 | | | |
| Model gain against the transistors (dB) | at most 1 | 0.10 | 0.09 | 0.09 | 0.10 |
| Two-tone IIP3 of the transistors, worse load return (dBm) | at least -14, tt (project row) | -12.01 | | | |
| Model IIP3 less the transistors' (dB) | -1.5 to 1.5, tt (project goal) | -0.06 | | | |
| Bank span against mid-code Ct (%) | at least 40 (project row) | 56.9 | 62.9 | 62.9 | 50.2 |
| Trim codes, bias / cap | inside 0 to 15 | 7 / 3 | 10 / 2 | 12 / 2 | 4 / 5 |

The 20 mismatch samples at tt picked bias codes 5 to 10. The saturation margins that the bias bench prints are at least 150 mV for M1 and 135 mV for MB (ff_cold). Every configuration, `signoff/lna.toml` included, ends in SIGNOFF PASS, and all four planted faults are caught. `signoff/pending` holds only the parts of the plan that are not built yet (the power-down mode, the GNSS band mode and the drawn follower, tank, decoupling and macro), under keys without a colon, which no check of the built design reads.

### Linearity and the model

The two_tone bench trims the part and then drives two tones at 1.570 and 1.580 GHz, -40 and -36 dBm each, through the board's 50 ohm source, with the mixer load returned to 0 V and to 1 V. Each level starts from the operating point, settles 20 ns and reads the four lines at OUT from one DFT over the 100 ns beat. In the CI run the IM3 lines rose 2.99 to 3.11 dB for each dB of input, and the intercept read -11.26 dBm with the load returned to 0 V and -12.01 dBm returned to 1 V. The row's -14 dBm is met. Until commit 0ca7c1b the tones were 1.575 and 1.580 GHz over a 200 ns beat after 50 ns, and the CI run of f70a8f0 read -11.13 and -11.98 dBm. The worse return moved by 0.03 dB, and the 0 V return by 0.13 dB, which is about the spread that the settling time alone gives (`doc/failures.md`). The plan's budget of -11 dBm at the worse return is not, and `doc/failures.md` records the levers tried.

The model bench (`python -m glass_ear.model`, bench `model`) trims the part at each corner and takes the model's parameters from the transistors at the trimmed operating point: M1's gm summed over its fingers, Ct and the gate's load from the chip's input admittance, the tank from the drain's swing, and the follower's gain and output impedance from OUT at two load capacitances. Its drain noise density is fitted so that its NF at f0 equals the transistors', and its gain at 1.575 GHz gives the model_gain row at every corner. At tt, where the specification sets IIP3, the bench then runs the transistor compression sweep with both load returns, five amplitudes a return that put 0.17 to 0.3 V peak at OUT, each from the operating point on one 6.25 ps step, 5 ns and 8 cycles to settle and a DFT over 16 whole periods, and fits G(A) = G0 (1 + c3 A^2) with complex c3. The gain lay within 0.0027 dB of that law at tt in the CI run, against 0.01 dB allowed. The model carries c3 as a band-pass cubic of the drain's swing, and its own two-tone run gives the iip3 row. At the other corners sign-off runs no compression sweep, and `make intercepts` runs the same bench with `--intercept` there.

| Model bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IIP3 of the fitted c3, load to 0 V / 1 V (dBm) | -11.22 / -12.05 | -12.44 / -13.73 | -13.11 / -14.44 | -10.03 / -10.59 |
| IIP3 of the model's two-tone run, load to 0 V / 1 V (dBm) | -11.23 / -12.07 | -12.47 / -13.76 | -13.14 / -14.48 | -10.04 / -10.60 |
| Worst departure from the A^2 law (dB) | 0.0027 | 0.0028 | 0.0057 | 0.0038 |
| Gain RFIN to OUT, transistors / model (dB) | 17.44 / 17.53 | 16.14 / 16.23 | 17.45 / 17.54 | 17.29 / 17.38 |

The tt column and the gains come from the CI run of f339ddc. The intercepts at ss_hot, ss_cold and ff_cold come from `make -j3 intercepts` on commit 0ca7c1b, outside CI, which picked the same codes as the CI run. The specification sets IIP3 at typical only. At ss_cold with the 1 V return the model reads -14.48 dBm, below the typical row's -14 dBm, and this is reported here and not judged.

### Drawn cells

| Configuration | DRC, LVS | Row | Limit | Figure over the four corners (extracted) |
|---|---|---|---|---|
| `signoff/cascode.toml` | clean | replica ratio at the trimmed current | 10.09 to 11.16 | 10.72 to 10.82 |
| `signoff/capbank.toml` | clean | effective step of each bit over its weight (fF) | 7.5 to 14 | 8.80 to 13.88 |
| `signoff/bias.toml` | clean | largest DAC step over codes 2 to 13 (%) | at most 5 | 4.38 |
| `signoff/bias.toml` | | least DAC step over the same codes (%) | at least 1 | 2.95 |

### CI

`.ci/run` on a clean clone of commit f339ddc took 1448 s on 8 cores, inside the specification's 30-minute aim and the 25 minutes that leave room for the power-down and GNSS benches.

| Stage | Time in the CI run of commit f339ddc (total 1448 s) |
|---|---|
| install | 2 s |
| build (`make all`: netlists, layout, sizing, model) | 39 s |
| check (`make check`: tests, four configurations side by side, pending list, run times) | 1407 s |

Within the check, the unit tests take about 8 s. `make signoff` starts `signoff/lna.toml` first and the three cells' configurations beside it. Those three end in SIGNOFF PASS, and none of their checks takes over 10 s. The lna configuration's spec check takes 1089 s and its fault check 310 s.

`make times` prints, after sign-off, how long each tool run took and when it started, from the times of the log files that signoff leaves in each run's folder. The lna configuration's runs in the same CI run, in seconds:

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| nf | 33 | 33 | 33 | 30 |
| gain | 32 | 29 | 33 | 36 |
| s11 | 26 | 27 | 29 | 27 |
| kstab | 29 | 26 | 29 | 32 |
| bias | 44 | 43 | 43 | 47 |
| bias, 20 mismatch samples | 32 to 53 | | | |
| power | 31 | | | |
| model | 355 | 25 | 24 | 29 |
| tone | 67 | 75 | 61 | 70 |
| tone, 20 mismatch samples | 53 to 82 | | | |
| capbank (deck) | 1 | 1 | 1 | 3 |
| two_tone | 671 | | | |

| Fault | Runs | Time (s) |
|---|---|---|
| `tank_resistor_length` | model at tt | 309 (303 of it the model bench) |
| `bias_bit_weight` | bias at the four corners | 75 |
| `bias_mirror_ratio` | build, then bias at the four corners | 70 |

Each fault is aimed at the shortest bench whose row it fails. The two bias faults need only the bias bench, about 45 s a corner. The tank fault needs a figure of the model, and the model bench at tt is the only run that gives the model's intercept.

Signoff starts the runs in the order of the rows, and the locked rows come before the project's own, so two_tone, the longest run, starts only at 418 s, once the 24 tone runs have been handed out, and ends the spec check at 1088 s. The faults run after the spec check, side by side, and the tank fault's model run at tt sets their length. These two runs hold the stage. The model run at tt in the spec check (179 to 533 s) is off the critical path.

## Drawn core
## Drawn core

The cascode, the cap bank and the bias cell are drawn by one Magic script, `layout/core.tcl`, with the kit's device generators and routes at explicit coordinates. `make layout` writes their GDS to `build/layout/`. Ls, Ld, R_q, the tank MIM, the decoupling and the follower stay outside the core as schematics, and the top level keeps wire-load estimates only for the nets between cells.

![The drawn core: cascode, cap bank and bias cell, left to right](doc/plots/core_layout.png)

| Cell | Size (um, drawn GDS from `make layout`) | Matching | Own row | Figure (extracted, four corners) |
|---|---|---|---|---|
| cascode | 57.2 x 11.4 | M1 and the 8-finger replica MB in one finger row with MB at the centre and two dummies at each end, M2 and MBc the same directly above; G, S and D on metal3 and metal4 over the rows | replica ratio at the trimmed current, 85/8 within 5 % (10.09 to 11.16) | 10.72 to 10.82 |
| capbank | 47.0 x 61.8 | 15 equal MIM units in a 6 x 6 grid inside a ring of 20 dummies and one spare, each switch under its unit, equal gate and source routes | effective step at each bit over its weight, 7.5 to 14 fF | 8.80 to 13.88 fF |
| bias | 131 x 66 | the DAC's 203 units of 1 x 4 um and 72 dummies in 11 rows, each branch point-symmetric about the centre; the PMOS mirror interleaved in two rows; the bypass MIMs over the devices | largest relative DAC step over codes 2 to 13, at most 5 %; least step at least 1 % | 4.38 % at most, 2.95 % at least |

Each cell has its own configuration of kind analog (`signoff/cascode.toml`, `capbank.toml`, `bias.toml`) with the four corners of the specification, DRC in the kit's KLayout deck and in Magic, LVS and extraction. `signoff/lna.toml` gives each drawn cell its layout, so every trimmed bench simulates the three cells as Magic extracts them, with capacitance only. Each bench prints the view of each cell and fails when a drawn cell comes as its schematic. Four faults are planted in copies, each a patch under `tests/faults/`:

| Fault | Slip | Must fail | Result |
|---|---|---|---|
| `capbank_switch_gate` | a bank switch's gate on the wrong bit line, drawn | LVS of `signoff/capbank.toml` | caught |
| `bias_mirror_ratio` | the replica's PMOS mirror drawn and netlisted with 24 units, not 48 | the bias row | caught |
| `tank_resistor_length` | R_q at the first circuit's 7 um | the iip3 row, through the model | caught, -14.50 dBm at tt (CI run of f339ddc) |
| `bias_bit_weight` | the bias cell's bit-3 input on BIAS_TRIM2 | the bias row | caught at tt, where the trim picks code 11 and the bias bench reads 2.1525 mA; at the other corners a code of the broken DAC still lands inside the window (CI run of f339ddc) |

## Trim and crossings

The trim reads the cascode current at each of the 16 bias codes and keeps the code nearest 2.5 mA, then reads S11 over the band at each of the 16 cap codes and keeps the best. Each reading starts from a guard value that no circuit gives (-1e99 A, +999 dB), and the trim refuses a reading that still holds it, so a measurement that failed without a word cannot pass as a reading. Two codes that read the same current are kept, as a broken DAC gives them, and the bias row judges the code picked. The DAC gives (62 + 3 code)/80 of nominal, so one code is 3.75 % of nominal and at most 4.4 % of the current from code 2 up. The corners and crossings pick bias codes 4 to 12, which leaves at least two codes spare at each end.

`make crossings` runs the bias bench, the tone bench and the capbank deck once at each crossing condition of `benches/crossings.toml`, on the extracted core, and is not part of CI. The figures below come from that run on the tree of commit 35197bc, whose circuit and layout are those of this commit. The trim's bias walk has since moved from 10 to 20 ns steps, which moved the readings by under 3 ppm at tt (by hand, extracted core), and the crossings were not run again.

| Condition | Bias / cap code | Cascode current (mA) | Worst in-band S11 (dB) | Tone gain (dB) | Bank span (%) | M1 / MB saturation margin (mV) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, res and cap low | 12 / 5 | 2.523 | -26.8 | 17.13 | 47.7 | 157 / 146 |
| ff, 85 C, 1.62 V, res and cap high | 4 / 2 | 2.454 | -21.7 | 16.64 | 65.3 | 224 / 208 |
| tt, res and cap low | 7 / 5 | 2.496 | -22.8 | 16.68 | 49.1 | 198 / 183 |
| tt, res and cap high | 7 / 2 | 2.496 | -23.4 | 16.92 | 64.7 | 198 / 183 |

Every block works at every crossing, and every figure there meets its row's limit. The picks stay inside both ranges, and none needed a row of its own.

## Use

```
make          # netlists of the leaf cells, the drawn core's GDS, the sizing report and the compiled model
make check    # unit tests, signoff run on every configuration in signoff/, the pending list and the run times
```

The sign-off tool `signoff` must be installed on the machine (the project's CI machine has it). It judges every row of the specification over the corners and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make check` prints. The project also needs ngspice with its shared library, xschem, Magic, OpenVAF and the SKY130 kit under `PDK_ROOT`.

While designing, one bench runs at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`. `make bench-nf` (and the other bench names) runs a bench at typical with bias code 7 and cap code 3 held and no trim, on the drawn cells as `make extract` has them from signoff. `make crossings` runs the crossing conditions. `make -j3 intercepts` runs the model bench with its compression sweep at ss_hot, ss_cold and ff_cold, where sign-off runs none. Its run on commit 0ca7c1b took 5.5 minutes on 8 cores. `make plots` redraws the datasheet's curves and the plot of the drawn core in `doc/plots/`. It trims and simulates the extracted core at each corner (`benches/curves.toml`), runs the model and two-tone benches and a wide transistor compression sweep at tt, and needs matplotlib and KLayout's Python module. None of these targets is part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells `cascode`, `capbank`, `bias`, `follower`, with their symbols |
| `spice/` | top level `lna` and the lumped inductor model |
| `layout/` | `core.tcl`, the Magic script that draws cascode, capbank and bias |
| `model/` | the Verilog-A model `lna.va` and its drop-in subcircuit `lna.spice` |
| `benches/` | the board file, one deck a row, the model's deck, the cells' own decks, the wide compression sweep, and the crossing and curve conditions |
| `python/glass_ear/` | sizing (equations, runs, report), trim procedure, measurements, the c3 fit, bench runner and its ngspice driver, model bench, curves, plots and the run-time table |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and plots |
