# glass-ear datasheet

glass-ear amplifies the GPS L1 signal at 1.57542 GHz from an off-die 20 nH gate inductor into an on-chip mixer. It is an inductively degenerated cascode with a switched MIM bank from M1's gate to its source, a tuned load de-Q'd to a loaded Q near 4, and a body-tied source follower. Production trim sets the cascode current with BIAS_TRIM and the input match with CAP_TRIM at each part.

The cascode, the cap bank and the bias cell are drawn, and every figure below comes from their extracted layout with the follower, the inductors and the tank as schematics. The behavioural model is not built yet. Each figure names the run that made it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input pad, the die side of Lg |
| OUT | output | to the mixer, DC coupled, near 1 V |
| IREF | input | 20 uA reference current into the macro |
| BIAS_TRIM0..3 | input | cascode current trim, binary, static CMOS levels, bit 0 the LSB |
| CAP_TRIM0..3 | input | gate capacitance trim, binary, static CMOS levels, bit 0 the LSB |
| VDD_RF | supply | cascode supply through Ld. Its current is the cascode current. |
| VDD | supply | bias, DAC and follower |
| VSS | ground | |

## Operating conditions

| Quantity | Range |
|---|---|
| VDD, VDD_RF | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| IREF | 20 uA nominal, 18 to 22 uA across the corners |
| Load at OUT | 300 fF in parallel with 2 kohm |

## Trim

The cascode current is read from VDD_RF at each of the 16 bias codes in one transient after power-up, and the code nearest 2.5 mA is kept. With that code set, S11 is read from 1.565 to 1.585 GHz at each of the 16 cap codes, and the code with the lowest worst in-band S11 is kept (the lower code on a tie). A bias code steps the current by 3.75 % of nominal, which is at most 4.4 % of the current from code 2 up, and a cap code steps Ct by 10.8 to 11.4 fF for each unit at tt (the capbank configuration's unit_step row in the CI run of commit b43fe18).

## Performance

The figures come from the CI run (`.ci/run` on a clean clone, `signoff run signoff/lna.toml`) of commit b43fe18 on 2026-12-24, after the trim. The cascode, the bank and the bias cell are their Magic extraction with capacitance only, and the follower, the inductors and the tank are schematics. Mismatch rows give the spread or the worst of 20 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| NF at 1.575 GHz (dB) | at most 4.0 (stretch 2.8, tt) | 1.48 | 1.87 | 1.16 | 1.12 |
| Gain, RFIN to mixer load (dB) | at least 14 | 17.44 | 16.14 | 17.45 | 17.29 |
| S11, 1.565 to 1.585 GHz (dB) | at most -10 | -21.8 | -20.9 | -26.7 | -26.6 |
| Rollett K, 0.1 to 10 GHz | at least 1 | 2.20 | 2.35 | 2.12 | 2.03 |
| abs(Delta), 0.1 to 10 GHz | at most 1 | 0.66 | 0.66 | 0.65 | 0.70 |
| Cascode current (mA) | 2.35 to 2.65 | 2.496 | 2.472 | 2.523 | 2.468 |
| Cascode current, 20 mismatch samples (mA) | 2.35 to 2.65 | 2.457 to 2.541 | | | |
| Tone gain after power-up (dB) | at least 14 | 17.36 | 16.04 | 17.35 | 17.25 |
| Tone gain, 20 mismatch samples, worst (dB) | at least 14 | 17.09 | | | |
| Power (mW) | at most 12, tt | 11.17 | | | |
| Two-tone IIP3, worse load return (dBm) | at least -14, tt (project row) | -12.13 | | | |
| Bank span against mid-code Ct (%) | at least 40 (project row) | 56.9 | 62.9 | 62.9 | 50.2 |
| Trim codes, bias / cap | inside 0 to 15 | 7 / 3 | 10 / 2 | 12 / 2 | 4 / 5 |
| IIP3 of the model (dBm) | at least -14, tt | not built (model) | | | |
| Model gain error (dB) | at most 1 | not built (model) | | | |

The two-tone intercept is the transistor circuit's, from two tones at 1.575 and 1.580 GHz at -40 and -36 dBm each: -11.20 dBm with the mixer load returned to 0 V and -12.13 dBm returned to 1 V. IIP3 of the model and the model's gain error wait for the model and stand in `signoff/pending`. The compression sweep of the first circuit is not repeated here, and it will be run again for the model's fit.

## Curves

The curves are at tt with bias code 7 and cap code 3, which is what the trim picks at tt. They were drawn by `make plots` (`python/glass_ear/plots.py`) on the extracted core.

![S11 and gain at tt](plots/match_gain_tt.png)

![Rollett K and |Delta| at tt](plots/stability_tt.png)
