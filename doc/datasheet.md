# glass-ear datasheet

glass-ear is a low-noise amplifier hard macro for the GPS L1 signal at 1.57542 GHz in SKY130. It takes the antenna signal through an off-die 20 nH gate inductor and drives an on-chip mixer load of 300 fF in parallel with 2 kohm. The input stage is an inductively degenerated cascode with a switched MIM bank from M1's gate to its source, so the total gate-source capacitance sets the input Q and the bank carries the match trim. A tuned load de-Q'd to a loaded Q near 4 and a body-tied source follower with a 3 mA sink follow. Production trim sets the cascode current with BIAS_TRIM and the input match with CAP_TRIM at each part.

## Block diagram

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input pad, the die side of Lg |
| OUT | output | to the mixer, DC coupled, 0.60 to 1.01 V over the corners with the load returned to 0 V (model bench, CI run of f339ddc) |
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
| Load at OUT | 300 fF in parallel with 2 kohm, returned to 0 V or to 1 V |

## Results

Every figure is taken after the trim. The table gives the least and greatest value over the four corners of the specification (tt; ss at 85 C and at -40 C with 1.62 V and passives high; ff at -40 C with 1.98 V and passives low) and the typical one. The figures come from the CI run (`.ci/run` on a clean clone, `signoff run` on every configuration) of commit f339ddc, whose code is that of commit 0ca7c1b. In the column View, "extracted" means that the cascode, the bank and the bias cell are their Magic extraction with capacitance only, while the follower, the inductors, R_q, the tank MIM and the decoupling are schematics. "Model" means the Verilog-A model fitted at that corner.

| Row | Limit | Min | Typ (tt) | Max | View |
|---|---|---|---|---|---|
| NF at 1.575 GHz (dB) | at most 4.0 (stretch 2.8, tt) | 1.12 | 1.48 | 1.86 | extracted |
| Gain, RFIN to mixer load (dB) | at least 14 | 16.14 | 17.44 | 17.45 | extracted |
| S11, 1.565 to 1.585 GHz (dB) | at most -10 | -27.3 | -21.8 | -21.2 | extracted |
| Rollett K, 0.1 to 10 GHz | above 1 | 2.03 | 2.20 | 2.35 | extracted |
| abs(Delta), 0.1 to 10 GHz | below 1 | 0.65 | 0.66 | 0.70 | extracted |
| Cascode current (mA) | 2.35 to 2.65 | 2.464 | 2.496 | 2.526 | extracted |
| Cascode current, 20 mismatch samples at tt (mA) | 2.35 to 2.65 | 2.457 | | 2.539 | extracted |
| Tone gain after power-up (dB) | at least 14 | 16.04 | 17.36 | 17.36 | extracted |
| Tone gain, 20 mismatch samples at tt (dB) | at least 14 | 17.28 | | 17.53 | extracted |
| Power (mW) | at most 12, tt | | 11.17 | | extracted |
| IIP3 of the model, worse load return (dBm) | at least -14, tt | | -12.07 | | model |
| Model gain against the transistors at 1.575 GHz (dB) | at most 1 | 0.09 | 0.10 | 0.10 | model, extracted |
| Two-tone IIP3 of the transistors, worse load return (dBm) | at least -14, tt (project row) | | -12.01 | | extracted |
| Model IIP3 less the transistors' (dB) | -1.5 to 1.5, tt (project goal) | | -0.06 | | model, extracted |
| Bank span against mid-code Ct (%) | at least 40 (project row) | 50.2 | 56.9 | 62.9 | extracted |

The trim picks bias code 7 and cap code 3 at tt, 10 and 2 at ss_hot, 12 and 2 at ss_cold, and 4 and 5 at ff_cold. The 20 mismatch samples at tt picked bias codes 5 to 10.

### Linearity

The follower sets most of the distortion, because its load current is mostly capacitive and its sink clips near 0.7 V peak at OUT. The intercept is therefore given for both returns of the mixer load. With the load returned to 1 V no DC flows in it, so M3 carries only the sink's current, and that case is the worse one.

| Figure at tt | Load to 0 V | Load to 1 V | View |
|---|---|---|---|
| Two-tone IIP3, transistors (dBm) | -11.26 | -12.01 | extracted |
| IIP3 of the fitted c3 (dBm) | -11.22 | -12.05 | extracted, fit |
| Two-tone IIP3 of the model (dBm) | -11.23 | -12.07 | model |
| Input 1 dB compression point (dBm) | -21.9 | -22.9 | extracted |

The transistor two-tone drives 1.570 and 1.580 GHz at -40 and -36 dBm a tone from the 50 ohm port, lets each level settle 20 ns from the operating point and reads IM3 from one DFT over the 100 ns beat. Its IM3 lines rise 2.99 to 3.11 dB for each dB of input. The model takes a complex c3 from a transistor compression sweep at tt, with five amplitudes that put 0.17 to 0.3 V peak at OUT. Over that window the gain follows G0 (1 + c3 A^2) within 0.0027 dB. These figures come from the CI run of commit f339ddc. The 1 dB compression points come from the wide compression sweep that `make plots` runs at tt after the trim (trapezoidal rule, 10 ps step), outside CI, on the code of commit 0ca7c1b.

The specification sets IIP3 at typical only, so sign-off runs the compression sweep at tt alone. `make -j3 intercepts` runs it at the other corners, outside CI. On commit 0ca7c1b it gave, for the model's two-tone run with the load to 0 V / 1 V, -12.47 / -13.76 dBm at ss_hot, -13.14 / -14.48 dBm at ss_cold and -10.04 / -10.60 dBm at ff_cold, with the gain within 0.0057 dB of the A^2 law. At ss_cold with the 1 V return that is below -14 dBm.

## Curves

The curves were drawn by `python/glass_ear/plots.py` from the runs that `make plots` makes (the trimmed, extracted core at each corner, and the model, two-tone and wide compression runs at tt), started side by side with the rule's own commands, outside CI, on the code of commit 0ca7c1b. The NF, S11 and stability plots came out identical to those of commit f70a8f0.

![NF and gain against frequency at each corner](plots/nf_gain.png)

![S11 at each corner's trim codes](plots/s11.png)

![Rollett K and abs(Delta) from 0.1 to 10 GHz](plots/stability.png)

![Compression and two-tone lines at tt, with the fitted model](plots/linearity.png)

![Trim readings and picks at each corner](plots/trim_codes.png)

## Trim

The trim is done once per part at test, with the part powered and the 20 uA reference applied.

1. Read the VDD_RF current at each of the 16 bias codes, each held until the current has settled (the gate settles through R_B in about 0.4 us), and keep the code nearest 2.5 mA.
2. With that bias code set, read S11 from 1.565 to 1.585 GHz at each of the 16 cap codes, and keep the code whose worst in-band S11 is lowest, the lower code on a tie.
3. Write both codes into the chip's trim register, which holds BIAS_TRIM and CAP_TRIM static.

Each reading starts from a guard value that no circuit gives (-1e99 A, +999 dB) and is replaced by its measurement. A reading that is missing, failed, given twice for one code, drifting or unreadable, or that still holds its guard value, stops the procedure, and a pick at either end of a range is reported. Two codes that read the same current are kept, because a broken DAC gives them, and the bias row then judges the current of the code picked. A bias code steps the current by 3.75 % of nominal by design, and by at most 4.38 % of the current from code 2 up (the bias configuration's dac_step row). A cap code steps Ct by 8.80 to 13.88 fF for each unit of its weight over the corners (the capbank configuration's unit_step row). Both figures come from the extracted cells in the CI run of commit f339ddc. The procedure is `python/glass_ear/trim.py`, with its unit tests in `tests/test_trim.py`.

## Layout

The cascode, the cap bank and the bias cell are drawn in one Magic script, `layout/core.tcl`. Ls, Ld, R_q, the tank MIM, the decoupling and the follower stay outside the drawn core. Each drawn cell passes DRC and LVS in its own configuration (CI run of commit f339ddc).

| Cell | Area (um2, LVS check) | Matching |
|---|---|---|
| cascode | 663 | M1 and the replica in one finger row, the replica at the centre, dummies at both ends, M2 and MBc directly above |
| capbank | 2899 | 15 equal MIM units inside a ring of dummies, each switch beside its unit |
| bias | 8646 | the DAC's unit devices in one common-centroid array with dummies |

![The drawn core: cascode, cap bank and bias cell](plots/core_layout.png)

## Simulating the macro

The SPICE view is the top level `spice/lna.spice` with the lumped inductor model `spice/inductor.spice` and the leaf cells, which `make netlists` writes to `build/xschem/` from the xschem schematics. For the drawn cells as extracted, `make extract` writes `build/extracted/`. The board of every bench is `benches/board.spice`. Load the kit with `libs.tech/combined/sky130.lib.spice` of sky130A, and set `ngbehavior=hsa` before the circuit loads.

The Verilog-A view is `model/lna.va`, which `make model` compiles with OpenVAF to `build/model/lna.osdi`. `model/lna.spice` is a drop-in subcircuit `lna` with the same pins. Load the OSDI file (`osdi build/model/lna.osdi`) before the circuit, and define each of the global parameters `lna_*` that the subcircuit names. The model bench (`python -m glass_ear.model`) prints them at each corner. At tt, with bias code 7 and cap code 3, the CI run of commit f339ddc gave the values below, but for c3, which comes from the CI run of commit f70a8f0:

| Parameter | Value at tt | Meaning |
|---|---|---|
| lna_gm | 29.6 mS | M1's transconductance, summed over its fingers |
| lna_ct | 257 fF | gate to source, fitted with gm and Ls to the chip's input admittance |
| lna_cg0 | 197 fF | gate to ground besides Ct |
| lna_ls, lna_rls | 1.6 nH, 1.98 ohm | degeneration, Q 8 |
| lna_ld, lna_rld | 13 nH, 16.1 ohm | tank inductor, Q 8 |
| lna_rq, lna_cd | 582 ohm, 911 fF | tank shunt, with the cascode's lost share of M1's current folded in |
| lna_af, lna_ro, lna_co | 0.893, 43.5 ohm, 289 fF | follower gain and output impedance |
| lna_vout | 0.81 V | OUT at DC, load returned to 0 V |
| lna_c3r, lna_c3i | -0.080, -0.057 (1/V2), load to 0 V | third-order term of the drain's swing, the fitted c3 referred from the source EMF to the drain |
| lna_sid | 1.67e-21 A2/Hz | drain noise density, fitted so that the model's NF at f0 is the transistors' |
| lna_f0 | 1.57542 GHz | reference of the quadrature in the third-order term |
| lna_riref | 31.8 kohm | DC load of IREF |

The bench prints the fitted c3 from the source EMF to OUT, not the value inside the model. Since commit 0ca7c1b the compression points read 16 cycles after a shorter settling, and the fit with the load to 0 V moved from -27.04 - 19.42j to -26.53 - 19.75j 1/V2 (CI runs of f70a8f0 and f339ddc), 0.7 % in magnitude and 1 degree in phase, so lna_c3r and lna_c3i move by about as much.

The model covers the band around f0. Its third-order term is a band-pass cubic of the drain's envelope, applied in the follower, so it makes no harmonics. It holds only where the transistors follow the A^2 law, which the fit checked up to 0.3 V peak at OUT (about -30 dBm from the port at tt). Above that the follower's sink starts to clip, and the 1 dB point lies near -22 dBm.
