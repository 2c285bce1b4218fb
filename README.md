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

RESULTS_TABLE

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
