# glass-ear

glass-ear is a trimmed GPS L1 low-noise amplifier hard macro for SKY130, at transistor level, for a radio chip's receive path. It takes the antenna signal through an off-die gate inductor at 1.57542 GHz and drives an on-chip mixer load of 300 fF in parallel with 2 kohm. The input stage is an inductively degenerated cascode whose total gate-source capacitance Ct, the device's own Cgs plus a switched MIM bank from gate to source, sets the input Q. M1 is sized by the fixed-power noise optimum of Shaeffer and Lee with induced gate noise, and the bank carries the trim that puts the match back on frequency. Both trim codes are pins, and a tested Python procedure picks them from the cascode supply current and S11.

```
 board                                       | glass-ear (SPICE top "lna")
 50 ohm   20 pF    Lg 20 nH, Q 30            |                          VDD_RF
 290 K --||------/\/\/---+--- RFIN ----------+---+                        |
                         |                   |   |                  Ld 13 nH || R_q, tank MIM
                     Cpad 100 fF             | +-+--------+               |
                                             | | cascode  |--- drain -----+--- follower --- OUT
                                             | | M1, M2   |                  M3 body tied,   |
                                             | +-+--------+                  M4 sink     300 fF || 2 kohm
                                             |   capbank (gate to source)
                                             |   Ls 1.03 nH, Q 8 --- VSS --- 0.2 nH bond
 IREF 20 uA ---> bias: mirror, 4-bit DAC, Vcas stack ---> replica MB/MBc ---> R_B 20 kohm ---> M1 gate
 BIAS_TRIM[3:0], CAP_TRIM[3:0] ---> bias, capbank
 VDD, VDD_RF through 1 nH bonds
```

## Results

Every figure below is from the schematic. The leaf cells are not drawn yet, so no figure comes from an extracted layout, and the model is not built yet. Each figure was made by `signoff sim signoff/lna.toml BENCH --corner CORNER`, one bench and one corner a run, on 2026-12-24 at commit 69e3bd4, after the trim. Mismatch rows give the spread or the worst of 20 fixed-seed samples. The CI's `signoff run` makes these figures again on every landing.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| NF at 1.575 GHz (dB) | at most 4.0 (stretch 2.8, tt) | 1.34 | 1.73 | 1.07 | 1.00 |
| Gain, RFIN to mixer load (dB) | at least 14 | 21.19 | 18.87 | 20.58 | 21.30 |
| S11, 1.565 to 1.585 GHz (dB) | at most -10 | -15.8 | -18.8 | -22.5 | -14.3 |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.74 | 2.04 | 1.72 | 1.58 |
| abs(Delta), 0.1 to 10 GHz | below 1 | 0.68 | 0.73 | 0.68 | 0.63 |
| Cascode current (mA) | 2.35 to 2.65 | 2.534 | 2.481 | 2.522 | 2.529 |
| Cascode current, 20 mismatch samples (mA) | 2.35 to 2.65 | 2.410 to 2.579 | 2.433 to 2.562 | 2.441 to 2.562 | 2.423 to 2.607 |
| Tone gain after power-up (dB) | at least 14 | 21.07 | 18.74 | 20.43 | 21.26 |
| Tone gain, 20 mismatch samples, worst (dB) | at least 14 | 20.79 | 18.59 | 20.01 | 21.04 |
| Power (mW) | at most 12, tt | 7.87 | | | |
| Bank span against mid-code Ct (%) | at least 40 (project row) | 60.5 | 67.3 | 66.9 | 54.1 |
| Trim codes, bias / cap | inside 0 to 15 | 6 / 7 | 8 / 6 | 10 / 6 | 4 / 11 |
| IIP3 (dBm) | at least -14, tt | not built (model) | | | |
| Model gain error (dB) | at most 1 | not built (model) | | | |

IIP3 and the model's gain wait for the model and stand in `signoff/pending`. The transistor compression sweep (`make compression` at tt on 2026-12-24, commit 69e3bd4, schematic) reads a 1 dB compression point of -31.6 dBm with the mixer load returned to ground and -34.3 dBm with it returned to 1 V, and a trial fit to it puts IIP3 well below the limit, as the pending list records.

## Use

```
make          # netlists of the leaf cells and the sizing report
make check    # unit tests, signoff run on every configuration in signoff/, and the pending list
```

The sign-off tool `signoff` must be installed on the machine (the project's CI machine has it). It judges every row of the specification over the corners and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make check` prints. The project also needs ngspice with its shared library, xschem and the SKY130 kit under `PDK_ROOT`.

While designing, one bench runs at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`, and `make bench-nf` (and the other bench names) runs a bench at typical with bias code 6 and cap code 7 held and no trim. `make compression` runs the transistor compression sweep at typical after trim, and `make plots` redraws the datasheet's curves in `doc/plots/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells `cascode`, `capbank`, `bias`, `follower`, with their symbols |
| `spice/` | top level `lna` and the lumped inductor model |
| `benches/` | the board file and one deck a row, plus the compression sweep |
| `python/glass_ear/` | sizing script, trim procedure, measurements, bench runner and its ngspice driver, plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, its copy of the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and plots |
