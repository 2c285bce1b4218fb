# glass-ear datasheet

glass-ear is a low-noise amplifier hard macro for the GPS L1 signal at 1.57542 GHz in SKY130. It takes the antenna signal through an off-die 20 nH gate inductor and drives an on-chip mixer load of 300 fF in parallel with 2 kohm. The input stage is an inductively degenerated cascode with a switched MIM bank from M1's gate to its source, so the total gate-source capacitance sets the input Q and the bank carries the match trim. A tuned load de-Q'd to a loaded Q near 4 and a body-tied source follower with a 3 mA sink follow. Production trim sets the cascode current with BIAS_TRIM and the input match with CAP_TRIM at each part, with one cap code for the L1 band and one for the wider GNSS band. EN low turns every branch off.

## Block diagram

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
 EN, BIAS_TRIM[3:0], CAP_TRIM[3:0] ---> bias (EN inverter, pull-downs), capbank, follower (drain switch)
 VDD, VDD_RF through 1 nH bonds, each decoupled on chip by MIM units with their own series poly (decap)
```

## Pins

The macro is 295.3 x 260.0 um (0.0768 mm2). Places are in um from its lower left corner, each pin on its metal at the edge named.

| Pin | Direction | Metal, edge, place | Function |
|---|---|---|---|
| RFIN | input | metal3, left, y 191.5 to 192.7 | RF input pad, the die side of Lg |
| SOURCE | inout | metal3, left, y 188.7 to 190.5 | M1's source, for the on-chip Ls of 2.0 nH to VSS |
| DRAIN | inout | metal4, left, y 172.7 to 180.3 | the cascode's drain, for the on-chip Ld of 13 nH to VDD_RF, next to VDD_RF |
| VDD_RF | supply | metal3, left, y 163.5 to 171.3 | cascode supply through Ld. Its current is the cascode current |
| OUT | output | metal4, top, x 113.5 to 117.5 | to the mixer, DC coupled, 0.63 to 1.06 V over the corners with the load returned to 0 V (model bench, CI run of e36b8f1). Not driven in power-down |
| CAP_TRIM0..3 | input | metal3, top, x 3.5, 4.3, 5.1 and 5.9, 0.4 wide | gate capacitance trim, binary, static CMOS levels, bit 0 the LSB. The chip keeps one code for each band mode |
| EN | input | metal2, right, y 231.85 to 232.15 | high: amplifier on, low: every branch off. Static CMOS level in the VDD domain |
| BIAS_TRIM0..3 | input | metal2, right, y 194.25, 201.75, 209.25 and 216.75, 0.3 high | cascode current trim, binary, static CMOS levels, bit 0 the LSB |
| IREF | input | metal2, right, y 181.9 to 182.6 | 20 uA reference current into the macro. Cut by a series switch in power-down, so the reference runs out of compliance |
| VDD | supply | metal5, right, y 80 to 100 on a rail from 62.2 to 116.8 | bias, DAC and follower |
| VSS | ground | metal3, bottom, x 142 to 162 on a plane along the edge | |

ESD protection belongs to the chip's pad ring; the macro holds none. RFIN, VDD_RF, VDD and VSS reach pads, RFIN the RF pad and the others their supply pads through the bonds. Every bench carries the RF pad with its protection as 100 fF at RFIN, so the chip's RF pad must stay within that. SOURCE and DRAIN meet pads only through Ls and Ld, and OUT, IREF, EN and the trim pins stay on chip.

## Operating conditions

| Quantity | Range |
|---|---|
| VDD, VDD_RF | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| IREF | 20 uA nominal, 18 to 22 uA across the corners |
| Load at OUT | 300 fF in parallel with 2 kohm, returned to 0 V or to 1 V |

## Modes

| Mode | EN | CAP_TRIM | Band | Current at tt |
|---|---|---|---|---|
| L1 (default) | high | L1 code | 1.565 to 1.585 GHz | 3.75 mA from VDD, 2.54 mA from VDD_RF, 20.0 uA into IREF |
| GNSS | high | GNSS code | 1.559 to 1.610 GHz (BeiDou B1I, Galileo E1, GPS L1, GLONASS G1) | as L1 |
| Power-down | low | held | none | 0.53 nA from VDD, VDD_RF and IREF together |

The currents at tt come from the power and power_down benches in the CI run of e36b8f1, with all six leaf cells extracted.

The chip keeps one cap code for each band mode and writes the one it needs. The bias code is the same in both. In power-down OUT is not driven, and the chip's reference may stay on, because the macro cuts its IREF pin.

After EN rises the cascode current is within 5 % of its settled value in at most 2.78 us (power_down bench at ss_cold, CI run of e36b8f1), with the board's 20 pF DC block at RFIN. M1's gate settles through R_B and that block, so a larger block lengthens the wake-up in proportion.

![Wake-up at the four corners: M1's gate and the cascode current after EN rises](plots/wake_up.png)

## Results

Every figure is taken after the trim, with EN high but for the power-down rows. The table gives the least and greatest value over the four corners of the specification (tt; ss at 85 C and at -40 C with 1.62 V and passives high; ff at -40 C with 1.98 V and passives low) and the typical one. The figures come from the CI run (`.ci/run` on a clean clone, `signoff run` on every configuration) of commit e36b8f1. In the column View, "extracted" means that all six leaf cells (cascode, cap bank, bias, follower, tank and decoupling) are their Magic extraction with capacitance only, with Ls, Ld, the tank loop's metal, M3's well junctions, the decoupling's poly heads and the drawn macro's wiring capacitance between the cells in the SPICE top level. "Model" means the Verilog-A model fitted at that corner.

| Row | Limit | Min | Typ (tt) | Max | View |
|---|---|---|---|---|---|
| NF at 1.575 GHz (dB) | at most 4.0 (stretch 2.8, tt) | 1.21 | 1.57 | 1.94 | extracted |
| Gain, RFIN to mixer load (dB) | at least 14 | 15.80 | 16.90 | 16.90 | extracted |
| S11, 1.565 to 1.585 GHz (dB) | at most -10 | -25.7 | -25.7 | -20.7 | extracted |
| Rollett K, 0.1 to 10 GHz | above 1 | 2.03 | 2.30 | 2.30 | extracted |
| abs(Delta), 0.1 to 10 GHz | below 1 | 0.66 | 0.66 | 0.73 | extracted |
| Cascode current (mA) | 2.35 to 2.65 | 2.477 | 2.539 | 2.539 | extracted |
| Cascode current, 20 mismatch samples at tt (mA) | 2.35 to 2.65 | 2.463 | | 2.536 | extracted |
| Tone gain after power-up (dB) | at least 14 | 15.70 | 16.83 | 16.83 | extracted |
| Tone gain, 20 mismatch samples at tt (dB) | at least 14 | 16.61 | | 16.95 | extracted |
| Power (mW) | at most 12, tt | | 11.36 | | extracted |
| IIP3 of the model, worse load return (dBm) | at least -14, tt | | -11.70 | | model |
| Model gain against the transistors at 1.575 GHz (dB) | at most 1 | 0.09 | 0.09 | 0.09 | model, extracted |
| Two-tone IIP3 of the transistors, load to 0 V (dBm) | at least -14, tt (project row) | | -10.25 | | extracted |
| Two-tone IIP3 of the transistors, load to 1 V (dBm) | at least -14, tt (project row) | | -11.30 | | extracted |
| Model IIP3 less the transistors' worse (dB) | -1.5 to 1.5, tt (project goal) | | -0.39 | | model, extracted |
| Bank span against mid-code Ct (%) | at least 40 (project row) | 50.6 | 57.3 | 63.4 | extracted |
| Ct at cap code 0 over the Ct that the L1 match takes | at most 0.8 (project row) | 0.670 | 0.733 | 0.781 | extracted |
| Ct at cap code 15 over the Ct that the L1 match takes | at least 1.2 (project row) | 1.290 | 1.556 | 1.836 | extracted |
| GNSS band S11, 1.559 to 1.610 GHz, worst (dB) | at most -10 (project row) | -23.7 | -21.4 | -18.9 | extracted |
| GNSS band gain, least (dB) | at least 14 (project row) | 15.16 | 16.62 | 16.62 | extracted |
| GNSS band NF, worst (dB) | at most 4 (project row) | 1.20 | 1.60 | 2.01 | extracted |
| Power-down current, worse load return (nA) | at most 1000 (project row) | 0.46 | 0.53 | 0.98 | extracted |
| Wake-up to 5 % of the cascode current (us) | at most 3 (project row) | 2.23 | 2.40 | 2.78 | extracted |
| Gain at EN + 3 us against settled (dB) | -0.5 to 0.5 (project row) | -0.07 | -0.03 | -0.01 | extracted |
| Macro's gain at codes 8 and 5, whole extracted macro (dB) | at least 14 (project row) | 15.49 | 16.91 | 16.94 | macro extracted |

The trim picks bias code 8 and cap code 5 at tt, 11 and 3 at ss_hot, 12 and 4 at ss_cold, and 5 and 8 at ff_cold. The GNSS cap code is the same at the ss corners and one lower at tt and ff_cold. The 20 mismatch samples at tt picked bias codes 5 to 10. The `ct_range` bench reads Ct at the gate of a copy of the cascode and bank held at the trimmed operating point, and finds the Ct that gives the least worst S11 over the L1 band with an ideal capacitor swept from RFIN to SOURCE. At tt that Ct is 288 fF, code 0 lies 26.7 % below it and code 15 55.6 % above it, and over the four corners code 0 reaches 21.9 to 33.0 % below and code 15 29.0 to 83.6 % above. The range is wider than the specification's 20 % on either side, because the bank's unit is held by its own step row, so the typical pick, code 5, sits below the mid code. The power-down current is at most 1.81 nA at the leakage crossing (ff, 85 C, 1.98 V), from `make -j4 crossings` on the tree of e36b8f1, outside CI.

### Linearity

The follower sets most of the distortion, because its load current is mostly capacitive and its sink clips near 0.7 V peak at OUT. The intercept is therefore given for both returns of the mixer load. With the load returned to 1 V no DC flows in it, so M3 carries only the sink's current, and that case is the worse one.

| Figure at tt | Load to 0 V | Load to 1 V | View |
|---|---|---|---|
| Two-tone IIP3, transistors (dBm) | -10.25 | -11.30 | extracted |
| IIP3 of the fitted c3 (dBm) | -10.53 | -11.68 | extracted, fit |
| Two-tone IIP3 of the model (dBm) | -10.55 | -11.70 | model |
| Input 1 dB compression point (dBm) | -21.3 | -22.1 | extracted |

The transistor two-tone drives 1.570 and 1.580 GHz at -40 and -36 dBm a tone from the 50 ohm port, lets each level settle 20 ns from the operating point and reads IM3 from one DFT over the 100 ns beat. Each load return is its own run. Its IM3 lines rise 3.11 to 3.14 dB for each dB of input. The model takes a complex c3 from a transistor compression sweep at tt, with five amplitudes that put 0.17 to 0.3 V peak at OUT. Over that window the gain follows G0 (1 + c3 A^2) within 0.0008 dB. These figures come from the CI run of commit e36b8f1, with all six cells extracted and the macro's wiring in the top level. The 1 dB compression points come from the wide compression sweep that `make plots` runs at tt after the trim (trapezoidal rule, 10 ps step), outside CI, on the tree of e36b8f1.

The specification sets IIP3 at typical only, so sign-off runs the compression sweep at tt alone. `make -j3 intercepts` runs it at the other corners, outside CI. On the tree of e36b8f1 it gave for the model's two-tone run with the load to 0 V / 1 V, -11.97 / -13.35 dBm at ss_hot, -12.36 / -13.93 dBm at ss_cold and -8.43 / -9.20 dBm at ff_cold, with the gain within 0.0026 dB of the A^2 law. The drawn follower's wiring at OUT costs about 0.7 dB of intercept against its schematic (README, failure notes).

## Curves

The wake-up record above was drawn by `python/glass_ear/wake_plot.py` from the power_down runs at the four corners in the CI run of e36b8f1, the bench that `make plots` runs. The curves below were drawn by `python/glass_ear/plots.py` from the curves runs at the four corners (`benches/curves.toml`, the trimmed, extracted core) and the wide compression sweep at tt, by hand on the tree of e36b8f1 outside CI as `make plots` runs them, and from the model and two-tone runs at tt of the CI run of e36b8f1. The curves runs picked the same codes as the CI run and read its NF, gain, S11, K and abs(Delta) to the printed digit.

![NF and gain against frequency at each corner](plots/nf_gain.png)

![S11 at each corner's trim codes](plots/s11.png)

![Rollett K and abs(Delta) from 0.1 to 10 GHz](plots/stability.png)

![Compression and two-tone lines at tt, with the fitted model](plots/linearity.png)

![Trim readings and picks at each corner](plots/trim_codes.png)

## Trim

The trim is done once per part at test, with the part powered and the 20 uA reference applied. The Results take both codes as picked at each row's own corner. Codes picked once and then held follow the cascode current's drift with temperature and supply. A part trimmed at 85 C and 1.98 V fails the bias row at -40 C and 1.62 V, and one trimmed at -40 C and 1.62 V fails it at 85 C and 1.98 V.

1. Read the VDD_RF current at each of the 16 bias codes, each held until the current has settled (the gate settles through R_B in about 0.4 us), and keep the code nearest 2.5 mA.
2. With that bias code set, read S11 over the band of each mode at each of the 16 cap codes (1.565 to 1.585 GHz for L1 at 5 points, 1.559 to 1.610 GHz for GNSS at 18 points), and keep for each mode the code whose worst in-band S11 is lowest, the lower code on a tie.
3. Write the bias code and the cap code of each mode into the chip's trim register, which holds BIAS_TRIM and CAP_TRIM static.

Each reading starts from a guard value that no circuit gives (-1e99 A, +999 dB) and is replaced by its measurement. A reading that is missing, failed, given twice for one code, drifting or unreadable, or that still holds its guard value, stops the procedure, and a pick at either end of a range is reported. Two codes that read the same current are kept, because a broken DAC gives them, and the bias row then judges the current of the code picked. A bias code steps the current by 3.75 % of nominal by design, and by at most 4.38 % of the current from code 2 up (the bias configuration's dac_step row). A cap code steps Ct by 8.80 to 13.88 fF for each unit of its weight over the corners (the capbank configuration's unit_step row). Both figures come from the extracted cells in the CI run of commit e36b8f1. The procedure is `python/glass_ear/trim.py`, with its unit tests in `tests/test_trim.py`.

## Layout

The macro `glass_ear` is one cell of 295.3 x 260.0 um that places and wires the six leaf cells, drawn by `layout/glass_ear.tcl`. `make layout` writes its GDS and its LEF, in which each pin is its label's area at the edge with its direction and use, and all other metal is obstruction. It passes DRC in the kit's KLayout deck and in Magic, LVS against its netlist of leaf cells `spice/glass_ear.spice` and signoff's LEF check, and its own row, the gain from RFIN to the mixer load on the whole extracted macro at codes 8 and 5, reads 15.49 to 16.94 dB over the four corners against 14 dB (CI run of e36b8f1). The wiring between the cells, its budgets and the floorplan are in the README. Ls and Ld stay lumped models outside the macro, at its SOURCE and DRAIN pins.

![The macro glass_ear](plots/glass_ear.png)

Each leaf cell is drawn by its own Magic script in `layout/` on the shared procedures of `layout/helpers.tcl`, passes DRC in both decks and LVS in its own configuration, and meets its own row at every corner (CI run of e36b8f1).

| Cell | Area (um2, LVS check) | Drawn choices | Own row, extracted, four corners |
|---|---|---|---|
| cascode | 663 | M1 and the replica in one finger row, the replica at the centre, dummies at both ends, M2 and MBc directly above, the gate's metal4 bus reached through stacks every 4 um | replica ratio 10.72 to 10.82 (10.09 to 11.16) |
| capbank | 2899 | 15 equal MIM units inside a ring of dummies, each switch beside its unit | step of each bit over its weight 8.80 to 13.88 fF (7.5 to 14) |
| bias | 8646 | the DAC's unit devices in one common-centroid array with dummies; the PMOS mirror in two interleaved rows; the power-down switches in one row beside the mirror | largest DAC step 4.38 % (at most 5), least 2.95 % (at least 1) |
| follower | 1157 | M3 in 8 fingers of 7.5 um in its own p-well over deep n-well; the sink in 62 fingers of 5 um; the drain switch in 24 fingers of 20 um | gain into the mixer load -2.09 to -1.86 dB (at least -2.3) |
| tank | 548 | R_q and the 18.03 um MIM, DRAIN and VDD_RF side by side at one edge, which are the macro's pins | resonance with the lumped Ld 1.600 to 1.807 GHz (1.55 to 2.30) |
| decap | 47579 | six units of 3 x 3 MIM plates of 26.55 um, each with its series poly between the unit and the rail | largest VDD_RF impedance with the 1 nH bond 4.69 to 6.56 ohm (at most 7.5) |

![The six drawn leaf cells: cascode, cap bank, bias, follower and tank above, the decoupling below](plots/leaf_cells.png)

## Simulating the macro

The SPICE view is the top level `spice/lna.spice` with the lumped inductor model `spice/inductor.spice` and the leaf cells, which `make netlists` writes to `build/xschem/` from the xschem schematics. For the six drawn cells and the macro as extracted, `make extract` writes `build/extracted/`. The top level `lna` carries what the cells' extraction leaves out: the wiring capacitance between the cells from the macro's extraction, the tank loop's metal as the kit's metal resistors, M3's well junctions (subcircuit `follower_wells`), sized from the drawn wells, and the decoupling's poly heads (subcircuit `decap_heads`), which the kit's poly model and LVS do not see. Ls, Ld, the loop's metal and the junctions stand in the subcircuit `beside`, which `lna_drawn` puts around the macro's own extraction with the same pins; there the heads must be put beside each of the decoupling's six series polys in the extraction, as `python/glass_ear/bench.py` does with `--macro`, taking each head's contacts and the number of polys from `decap_heads`, so that the two views share one record of the drawn heads. The follower's and the decoupling's own benches use the same two subcircuits. The board of every bench is `benches/board.spice`. Load the kit with `libs.tech/combined/sky130.lib.spice` of sky130A, and set `ngbehavior=hsa` before the circuit loads. Drive EN, which the board holds high through 1 kohm, and feed IREF from a source with a real compliance, as the board's PMOS mirror does, because an ideal current source into the opened pin drives it to kilovolts in power-down. After each load and each `reset`, set the series resistance of M3's two well diodes to 0 (`altermod xdut.xbeside.xwells.xdpw:diodeint rs=0`, and likewise `xdnw`'s card), as `bench.load` does. The kit's cards give 900e-12, which ngspice divides by the area to about 1e-11 ohm, and the solver then holds KCL at OUT to microamps only, which a power-down run shows as a wandering OUT.

The Verilog-A view is `model/lna.va`, which `make model` compiles with OpenVAF to `build/model/lna.osdi`. `model/lna.spice` is a drop-in subcircuit `lna` with the same pins. Load the OSDI file (`osdi build/model/lna.osdi`) before the circuit, and define each of the global parameters `lna_*` that the subcircuit names. The model bench (`python -m glass_ear.model`) prints them at each corner. At tt, with bias code 8 and cap code 5, the CI run of commit e36b8f1 gave the values below, but for c3, which comes from the CI run of commit f70a8f0, because the bench prints the fitted c3 from the source EMF and not the value inside the model:

| Parameter | Value at tt | Meaning |
|---|---|---|
| lna_gm | 30.0 mS | M1's transconductance, summed over its fingers |
| lna_ct | 283 fF | gate to source, fitted with gm and Ls to the chip's input admittance |
| lna_cg0 | 185 fF | gate to ground besides Ct |
| lna_ls, lna_rls | 2.0 nH, 2.47 ohm | degeneration, Q 8 |
| lna_ld, lna_rld | 13 nH, 16.1 ohm | tank inductor, Q 8 |
| lna_rq, lna_cd | 583 ohm, 920 fF | tank shunt, with the cascode's lost share of M1's current folded in |
| lna_af, lna_ro, lna_co | 0.887, 42.1 ohm, 341 fF | follower gain and output impedance |
| lna_vout | 0.84 V | OUT at DC, load returned to 0 V |
| lna_c3r, lna_c3i | -0.080, -0.057 (1/V2), load to 0 V | third-order term of the drain's swing, the fitted c3 referred from the source EMF to the drain |
| lna_sid | 1.70e-21 A2/Hz | drain noise density, fitted so that the model's NF at f0 is the transistors' |
| lna_f0 | 1.57542 GHz | reference of the quadrature in the third-order term |
| lna_riref | 32.1 kohm | DC load of IREF, the pin's voltage over the current that the board's reference delivers |

The fitted c3 with the load to 0 V read -26.53 - 19.75j 1/V2 in the CI run of f339ddc, -27.33 - 19.32j 1/V2 in the CI run of 2897528, -31.02 - 23.26j 1/V2 in the CI run of a70d0c9, with the follower, tank and decoupling drawn, -30.74 - 23.06j 1/V2 in the CI run of aa8211c, with the macro's wiring, and -21.85 - 17.93j 1/V2 in the CI run of e36b8f1, with Ls at 2.0 nH. Ls also changed the gain from the source EMF to the drain, through which the bench refers c3, so lna_c3r and lna_c3i now differ from the table's values by an amount that no run has printed. The model's EN terminal gates the drain current, its noise and the follower's drive by 0.5 (1 + tanh((V(EN) - 0.9 V)/25 mV)), which is exactly 1 above 1.37 V and exactly 0 below 0.42 V, so the model has no gain with EN low. It does not model the power-down currents, OUT's level in power-down or the opened IREF pin.

The model covers the band around f0. Its third-order term is a band-pass cubic of the drain's envelope, applied in the follower, so it makes no harmonics. It holds only where the transistors follow the A^2 law, which the fit checked up to 0.3 V peak at OUT (about -30 dBm from the port at tt). Above that the follower's sink starts to clip, and the 1 dB point lies near -22 dBm.
