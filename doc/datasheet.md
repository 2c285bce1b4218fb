# glass-ear datasheet

glass-ear amplifies the GPS L1 signal at 1.57542 GHz from an off-die 20 nH gate inductor into an on-chip mixer. It is an inductively degenerated cascode with a switched MIM bank from M1's gate to its source, a tuned load de-Q'd to a loaded Q near 4, and a body-tied source follower. Production trim sets the cascode current with BIAS_TRIM and the input match with CAP_TRIM at each part.

All figures below are from the schematic: the leaf cells are not drawn yet, so no figure comes from an extracted layout, and the behavioural model is not built yet. Each figure names the run that made it.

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

The cascode current is read from VDD_RF at each of the 16 bias codes in one transient after power-up, and the code nearest 2.5 mA is kept. With that code set, S11 is read from 1.565 to 1.585 GHz at each of the 16 cap codes, and the code with the lowest worst in-band S11 is kept (the lower code on a tie). A bias code steps the current by 6.25 % of nominal, and a cap code steps Ct by about 10 fF.

## Performance

DATASHEET_TABLE

## Curves

The curves are at tt with bias code 6 and cap code 7, which is what the trim picks at tt. They were drawn by `make plots` (`python/glass_ear/plots.py`) on the schematic.

![S11 and gain at tt](plots/match_gain_tt.png)

![Rollett K and |Delta| at tt](plots/stability_tt.png)
