# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that went in.

## Replica ratio off by 25 %
- Seen: M1 drew 3.12 mA against 2.5 mA expected from a 1:60 replica (ngspice op, tt).
- Cause: M1 was one device of 60 fingers (W = 120 um, nf = 60) and MB one finger. Without the hsa compatibility mode ngspice picks the model bin from the total width, so M1 ran on the 7 um and up bin and MB on the 1 to 3 um bin. A 6 um device of 3 fingers even stopped with a negative mobility.
- Fix: every finger is its own nf = 1 device, repeated with the kit's mult, so that M1, M2 and their replica share one bin in either mode.

## Cascode gate too low
- Seen: with the first Vcas stack (1 x 1 um over 1 x 4 um) Vcas sat at 1.08 V and M1's drain at 0.26 V, and the cascode current was 15 % below the replica ratio.
- Cause: M1 at L = 0.15 um has a strong drain-voltage dependence near 0.25 V, and the replica's drain sat 48 mV lower than M1's.
- Fix: a 1 x 2 um over 1 x 6 um stack, Vcas 1.2 V, which puts both drains near 0.35 V.

## DAC headroom from the PMOS mirror
- Seen: the PMOS diode of 4 x (2 um / 1 um) needed a Vsg of 1.25 V, which leaves the DAC's NMOS branches under 0.4 V at 1.62 V and -40 C.
- Cause: pfet_01v8 has a threshold near 0.98 V, and the mirror ran at a high current density.
- Fix: 4 um / 0.5 um fingers, which bring the diode to about 1.1 V.

## Tank tuned high
- Seen: the gain peaked at 1.68 GHz (ac, tt).
- Cause: the drain node carried less capacitance than estimated.
- Fix: the tank MIM went from 17 um to 18.4 um square, which centres the peak on 1.575 GHz.

## Negative input resistance near the supply resonances
- Seen: Rollett K fell to -3.3 at 0.67 GHz and to -0.3 at 0.89 GHz, with |S11| above 1 (kstab bench, fixed codes, tt).
- Cause: the 1 nH supply bonds resonate with the on-chip decoupling (52 pF on VDD_RF, 26 pF on VDD). The ringing current returns through the 0.2 nH ground bond, which is also part of the degeneration, and feeds back into the input loop. With the ground bond made ideal the circuit was stable, and a gate stopper on the follower made no difference.
- Fix: each decoupling unit has its own series poly (16 ohm on each VDD_RF unit, 12 ohm on each VDD unit), close to sqrt(L/C) for the bank. K now stays above 1.7 from 0.1 to 10 GHz at tt.

## Cap code at the bottom of the range
- Seen: after M1 went from 120 um to the sizing script's 170 um, the trim picked cap code 0 with -11.6 dB worst S11.
- Cause: the wider M1 brings about 30 fF more of its own capacitance, and the bank still carried a fixed 107 fF MIM.
- Fix: the fixed MIM was removed, so the bank is only its four switched bits. The trim now picks code 7 at tt.

## Bias readings that drifted
- Seen: the trim refused readings whose drift was up to 0.56 %, scattered from code to code.
- Cause: two faults in the bench. The code sources' PWL went straight from one code's level to the next, so the code lines ramped over the whole hold. Once that was mended, the supply current still alternated by 0.07 % from one time step to the next, which is the ringing of trapezoidal integration, and a drift taken from two single samples read that ringing.
- Fix: every code step holds the old level up to the edge, and the drift is taken from the means of the two halves of the last tenth, which the ringing does not move. Tightening reltol to 1e-4 or using gear integration did not finish the walk in ten minutes.

## Tone bench too slow
- Seen: the tone bench took over four minutes for one run.
- Cause: without a maximum step, ngspice limits the step to the 10 ps print step over the whole 14 us power-up.
- Fix: the tone is written into the netlist as a sampled sine, whose vertices are breakpoints, so the power-up runs on 10 ns steps and the tone on steps of about 10 ps. The trim silences the source with an alter, which also drops the breakpoints, and a reset brings the tone back afterwards.

## Bias code at the top of the range at ss_cold
- Seen: with a DAC base of 24 units the trim picked bias code 15 at ss_cold, the end of the range (signoff run of the first cut, schematic).
- Cause: ss_cold needs about 1.25 of nominal reference current, and a base of 24 units with a 1-unit LSB topped out at 1.22.
- Fix: the base went to 26 units, which moved the tt pick to code 6.

## Mismatch beyond the bias DAC's range
- Seen: with a base of 26 units and a 1-unit LSB (0.81 to 1.28 of nominal), one of 20 mismatch samples at tt railed at code 0 with 3.0 mA, and the trim's picks spread with a sigma of 2.7 codes (`signoff sim signoff/lna.toml bias --corner tt`, schematic).
- Cause: the replica MB is one finger of 2 x 0.15 um, so its threshold mismatch moves the mirrored current by about 9 % per sigma. The DAC had been sized for the corners and the reference's spread alone.
- Fix: two changes. The replica is now four fingers of M1 and four of M2 (4:85), fed 118 uA at code 6 by a PMOS mirror gain of 6, which halves its mismatch for 0.16 mW more. The DAC has a base of 20 units and a 2-unit LSB, so it spans 0.63 to 1.56 of nominal in steps of 6.25 %, and the pick lands within about 3 % of 2.5 mA. With both, the 20 samples at tt picked codes 3 to 7 (sigma 1.0 code) and read 2.41 to 2.58 mA (same command, schematic).

## Compression sweep on an unpowered circuit
- Seen: the first `make compression` read a gain of -47 dB at every level.
- Cause: the board ramps the supplies, the reference and the code lines from 0 V over 1 us, and each 60 ns transient of the sweep started from that ramp's t = 0, so the circuit was off.
- Fix: before each level the runner holds the supplies, IREF and the codes flat at their DC values from t = 0, so the transient starts from the powered-up operating point.

## Compression sweep too slow and too noisy at low levels
- Seen: at reltol 1e-5 one 60 ns level took 477 s. At the default reltol the gain at -60 dBm moved by 0.1 dB with the tolerances and the settling time, while AC gave 21.19 dB from RFIN to OUT.
- Cause: at 1e-5 the trapezoidal ringing held the step near 0.1 ps. The scatter came from RFIN, whose 1.4 mV swing sits on 0.83 V and so under the solver's voltage tolerance.
- Fix: reltol 1e-4, and the gain taken from the source's EMF, which is exact, to OUT.

## Slow start of the cascode gate
- Seen: one mismatch sample of the bias bench at ss_cold took about 20 minutes, against 3 to 7 for the others and a 20-minute limit on the run (`signoff sim signoff/lna.toml bias --corner ss_cold`, schematic).
- Cause: the Vcas stack ran on a quarter of the DAC current, 5 uA at mid code, and took several microseconds to charge its 10.9 pF bypass. Until Vcas rose, M2 and MBc were off, the replica's 118 uA drove its gate and M1's gate to VDD, and ngspice crept through that state on steps of 10 to 20 ps. The gate also came down from VDD with a current surge once M2 turned on.
- Fix: the stack's mirror branch went from one PMOS unit to four and the stack to four parallel copies, 20 uA at the same current density. Vcas now settles in about 0.7 us at the same voltage, the saturation margins did not move, and the bias bench runs in 14 s at tt and 66 s at ss_cold with its 20 samples.

## Intercept short of the budget after the first repair
- Seen: with the gain from the pin cut to 21.1 dB and the sink doubled to 2.75 mA, the two-tone intercept read -14.7 dBm with the load returned to 0 V, and with the 1 V return IM3 rose 3.54 dB for each dB of input, outside the bench's window (two-tone harness at tt, codes 6 and 7, schematic).
- Cause: the follower sets most of the distortion and its swing was still too large. The drain node alone gave an intercept near -8.9 dBm, so the tank's swing on M2 and M1 also adds to it.
- Fix: R_q went down to 2.8 um of high_po (gain 17.2 dB), the sink to 3.0 mA from a fixed mirror of IREF, and M3's well junction is now the kit's p-well to deep n-well diode at 85 um2 and 44 um. The two_tone bench then read -10.7 dBm (0 V return) and -11.8 dBm (1 V return) with slopes of 3.0 to 3.1 dB/dB (`signoff sim signoff/lna.toml two_tone --corner tt`, schematic).

## Narrower M1 made the intercept worse
- Seen: the plan's next lever, M1 cut from 85 to 60 fingers with the replica mirror and cap code moved to keep 2.5 mA and the match, raised IM3 at OUT from 214 to 235 uV and at the drain from 100 to 121 uV (two-tone harness at tt, 1 V return, schematic).
- Cause: a narrower M1 at the same current runs at a higher overdrive and gives more gain per volt at its gate, so the drain swings further for the same input and M2 sees more of it. The input Q rose as well.
- Fix: M1 stays at 85 fingers. The second lever, a flipped voltage follower, was not taken, because its loop would need its own stability proof into the 300 fF load and it adds a device to the RF path. The two_tone row (at least -14 dBm) is met, and the -11 dBm budget is not.

## Bias DAC 8 % low at ss_cold
- Seen: at ss, -40 C and 1.62 V the replica current at mid code was 8 % below its ratio to IREF, and 4 % above it at ff_cold (bias cell alone, ngspice op at each corner).
- Cause: the PMOS diode takes 1.2 V there, so SUM sits at 0.41 V while MREF's drain sits at 0.71 V. The 1 x 1 um NMOS units lost 6 % to that drain difference, and the 4 x 0.5 um PMOS output lost the rest because REP sits 0.3 V off SUM.
- Fix: NMOS units of 1 x 4 um and PMOS units of 8 x 1 um. The same run read 3 % low at ss_cold and 0.6 % high at ff_cold, and the trim's picks at the four corners moved closer together.

## Mismatch beyond a narrowed DAC
- Seen: with the DAC's step cut to 3.75 % of nominal, the 20 mismatch samples picked codes 0 to 5 at ff_cold and 5 to 13 at ss_cold, and one ff_cold sample railed at code 0 at 2.69 mA, above the bias row (`signoff sim signoff/lna.toml bias` at each corner, schematic).
- Cause: the four-finger replica still moved the current by about 5.7 % per sigma, which a finer step turns into more codes.
- Fix: the replica is now eight fingers of M1 and eight of M2 (8:85), fed 240 uA through a PMOS mirror gain of 12, for 0.2 mW more. The DAC's base went from 61 to 58 units, which puts the nominal picks on codes 4 (ff_cold) to 12 (ss_cold).

## Replica ratio 6 % high at ff_cold
- Seen: the cascode cell's own row read a current ratio of 11.28 against 85/8 within 5 % (at most 11.16) at ff_cold, on the schematic and on the extracted cell alike (`signoff run signoff/cascode.toml`).
- Cause: M2's drain sits at VDD (1.98 V) and MBc's at REP (0.6 V). At L = 0.15 um, M2's threshold drops with its drain voltage, so MID rose 53 mV above RMID and M1 ran at a larger drain voltage than MB.
- Fix: M2 and MBc at L = 0.25 um, on the same 0.54 um strip pitch. The ratio now reads 10.72 to 10.82 at the four corners (same command, extracted). The gain from the pin fell by about 0.4 dB.

## Cascode cell with split inner nets
- Seen: LVS of the first drawn cascode found 90 devices against 4 and 51 nets against 8 (`signoff run signoff/cascode.toml`).
- Cause: every odd strip between the two finger rows was its own MID or RMID node, and the S and D plates on metal3 had holes for the replica's risers that broke the metal3 spacing rule.
- Fix: a metal1 bar joins the odd strips of each island in the channel between the rows, MID continues on metal2 across the replica, and S and D cross the replica on metal4, so metal3 covers the input fingers only.

## Bank bleed resistor read short
- Seen: LVS read the folded 100 um bleed resistor as 94.8 um, and Magic flagged poly width at its bends (`signoff run signoff/capbank.toml`).
- Cause: the kit's folded form of three 33.3 um segments loses length at each bend.
- Fix: three straight strips joined in series by local interconnect at their heads, which LVS merges to 100 um.

## MIM bottom-plate strip in the bias cell
- Seen: the bias cell's top-plate bridges shorted to VSS in extraction.
- Cause: the kit's MIM generator always draws a metal4 strip tied to the bottom plate along one side.
- Fix: the lower row of capacitors is turned by 90 degrees and the upper row by 270 degrees, so the strips lie along the cell's edges.

## Stale GDS after a script error
- Seen: a Tcl error in the layout script left the previous bias.gds in place, and signoff judged the old file.
- Cause: Magic does not exit with an error when its script fails.
- Fix: `make layout` removes every GDS before Magic runs and fails when one is not written again.

## Input match on the extracted core
- Seen: with the drawn core extracted, the best S11 over the cap codes was -12.5 dB at tt, against -17.8 dB on the schematic, and the real part at the port fell from 39 to 30 ohm (`signoff sim signoff/lna.toml s11 --corner tt`).
- Cause: the drawn gate carries 27 fF to ground (the gate bus along the finger row and the bank's top plates), against about 18 fF estimated. The gate node sits behind Lg at a reactance near 200 ohm, so a shunt capacitance there scales the real part down as (Xp / (Xp - X))^2.
- Fix: Ls went from 1.03 to 1.6 nH and R_q from 2.8 to 3.5 um, which put S11 at -20.7 to -26.9 dB over the four corners and the gain back to 17.5 dB at tt (same command, extracted).

## Benches too slow on the extracted core
- Seen: the two-tone bench took 17 minutes at tt and the tone bench 2 minutes a run on the extracted core, against 38 s and 20 s on the schematic. With 20 mismatch samples at four corners the tone bench alone would have taken about three hours of the CI's two.
- Cause: the extraction holds each finger and each DAC unit as its own device, about 700 in all, where the schematic had 40 with multipliers.
- Fix: the tone bench reads 32 cycles after 16 to settle, at 20 points a cycle, which brought it to 47 s a run with the trim. The tone gain moved by 0.013 dB at tt. The two-tone bench was tried at 12.5 ps steps (50 points a period of the highest line), and its low IM3 line then rose 3.58 dB/dB with the 1 V return, where 6.25 ps gave 3.04, so it stays at 6.25 ps and takes about 17 minutes, at typical only.

## Bias picks near the top of the DAC on the extracted core
- Seen: with the DAC's base at 58 units, the extracted core picked bias code 13 at ss_cold, and one of its 20 mismatch samples railed at code 15 (`signoff sim signoff/lna.toml bias --corner ss_cold`).
- Cause: M2 at 0.25 um lowered MID by about 35 mV, so M1 needs about 2.5 % more replica current than before at every corner.
- Fix: the base went to 62 units, two more units on each side of the array's centre. The corners now pick codes 4 to 12, and the mismatch samples 2 to 14 over the four corners.

## Planted bit-weight fault not caught as a row failure
- Seen: with the bias cell's bit-3 input wired to BIAS_TRIM2, the bias bench stopped with "bias code 9: current equals that of code 1, a stale meas" at every corner, and signoff's fault check counted no catch (CI run of commit 1752173).
- Cause: an aliased bit line makes codes 8 to 15 repeat 0 to 7, and the trim refuses repeated readings before it picks a code. Signoff needs the row itself to go from pass to fail, and a bench that errors is no catch.
- Fix: that fault stays in as a listed miss in the pending list, and a second fault, the replica mirror drawn and netlisted with 24 units instead of 48, is caught by the bias row (1.63 mA at code 15, tt).

## Layout rule slips
- The bank's gate stubs ended 0.1 um short of T0's via, which left 0.075 um of metal1 around the via against 0.085 um. The stubs now run 0.1 um past it.
- M4D's gate and drain vias in the bias cell came 0.135 um apart. Both are VB4, so they are one metal1 block with one via.
- The risers of REP, VCAS and VB4 to metal4 sat within 1.34 um of the MIMs. They now sit in 4.2 um gaps between the capacitors.

## Benches by hand on the extraction
- Seen: `python -m glass_ear.bench benches/gain.sp --codes 7,3` stopped with a KeyError once `make extract` had written the drawn cells.
- Cause: outside signoff the runner took the extracted cells but kept no netlist text for the cascode's probes to be looked up in.
- Fix: the by-hand corner carries the text of the cells it includes, and a unit test runs that path.

## Model intercept 2.2 dB high with the fitted c3 on the transconductance
- Seen: with the transistors' fitted c3 referred to vgs and put into the model's transconductance, the model's two-tone run read -9.0 dBm (load to 0 V) and -9.9 dBm (1 V), against -11.24 and -12.12 dBm from the fit (model bench at tt, bias code 7, cap code 3, extracted core).
- Cause: the model's third-order current flows in Ls as well, so its series feedback cuts the distortion a second time. The fitted c3 is the closed-loop coefficient of the whole circuit, from the source EMF to OUT.
- First fix: the coefficient inside the model was scaled by the ratio that the model's own compression read. That held at tt and ff_cold, but the scaling overshot at ss_hot (0.11 dB, against 0.1 dB allowed), and at ss_cold with the 1 V return the model's own compression left the A^2 law by 3.9 dB (`signoff sim signoff/lna.toml model --corner ss_hot`, and the same at ss_cold). With the planted tank fault at tt, the model's two-tone at -36 dBm a tone jumped to 558 mV of fundamental with no IM3 line. The quadrature term takes the derivative of vgs, and inside Ls's loop that derivative feeds back on itself.
- Fix: the band-pass cubic acts on the drain's swing, in the follower, after the Ls loop. c3 is referred from the source EMF to the drain through the transistors' own drain swing, and the model's first compression sweep lands within 0.02 dB of the fit's intercept at tt. The model's two-tone run then reads -11.22 and -12.11 dBm at tt. This places the plan's third-order term at the follower, which sets most of the distortion.
- The model's transient runs use gear at reltol 1e-5 and a 1.56 ps step. At 6.25 ps, gear's error on the drain's quadrature read the IM3 lines 3 % high in the model's unit test.

## Compression points too slow with gear at reltol 1e-5
- Seen: one amplitude of the transistor compression sweep took 290 to 500 s with gear at reltol 1e-5 and a 6.25 ps step, against 35 to 47 s with the trapezoidal rule at reltol 1e-4 and the same step (tt, extracted core, load to 0 V). Ten amplitudes at four corners would have taken most of the CI's two hours.
- Cause: the tighter tolerance costs about eight times the solver's work on the extracted core's 700 devices. The step count and iterations were not traced further.
- Fix: the sweep keeps the 6.25 ps step (a hundredth of a period) for every amplitude, starts each from the operating point and reads whole periods, at reltol 1e-4 with the trapezoidal rule. Two runs of one amplitude in one process agreed in every printed digit (gear, reltol 1e-5). Over the window the gain lay within 0.002 dB of the A^2 law, against 0.01 dB allowed. Gear at reltol 1e-5 read the gain 0.015 to 0.019 dB lower at all five amplitudes, with the law within 0.0006 dB, and its fit gave -11.44 dBm against -11.24 dBm with the trapezoidal rule (load to 0 V). The transistors' two-tone run read -11.20 dBm there in the CI run of b43fe18 and -11.13 dBm in that of f70a8f0.

## Sign-off's ngspice init not read by the benches' own ngspice
- Seen: every command bench's ngspice log said "No compatibility mode selected!", by hand and under signoff alike.
- Cause: libngspice reads .spiceinit from its working folder alone and ignores SPICE_USERINIT_DIR, so HSPICE-style binning (ngbehavior=hsa) was never set. Every device in the cells has nf = 1, so each bin was chosen on the finger width all the same.
- Fix: the runner sends the init (one thread, ng_nomodcheck, ngbehavior=hsa) as commands before the circuit loads, and the log now says "Compatibility modes selected: hs a".

## Wide compression sweep ending short of 1 dB
- Seen: the transistor compression sweep up to -30 dBm stopped with "the gain drops only 0.05 dB over the sweep" (tt, extracted core).
- Cause: its levels were set for the first circuit, which compressed 1.6 dB by -30 dBm. The 3 mA sink and the lower gain moved the 1 dB point far up.
- Fix: the sweep now runs from -50 to -20 dBm.

## Two tones 20 MHz apart
- Seen: with tones at 1.56 and 1.58 GHz over a 50 ns beat, the lower and upper IM3 lines read 126.2 and 107.0 uV at -40 dBm with the load returned to 0 V, 1.43 dB apart, and the two_tone bench stopped on its 1 dB check (by hand at tt, codes 7 and 3, extracted core).
- Cause: a 50 ns beat holds whole cycles of every line only on a 20 MHz grid, which puts the tones off centre and IM3 at 1.54 and 1.60 GHz, where the input network and the tank no longer treat both lines alike.
- Fix: 1.570 and 1.580 GHz over a 100 ns beat, centred on 1.575 GHz. The lines then agreed within 0.46 dB and the IM3 slopes were 2.99 to 3.11 dB/dB (`signoff sim signoff/lna.toml two_tone --corner tt`).

## Two-tone lines that move with the settling time
- Seen: with the tones 10 MHz apart, the lower IM3 line at -40 dBm (load to 0 V) read 128.6, 132.8 and 127.2 uV after 10, 20 and 50 ns to settle, and the intercept with the 1 V return moved by about 0.1 dB between 20 and 50 ns (by hand at tt, codes 7 and 3, extracted core).
- Cause: not traced further. The tones start at full level from the operating point, so the window opens while the slower parts of the circuit may still move, for example the gate's bias through R_B and the Vcas bypass.
- Fix: none beyond 20 ns to settle, which keeps both lines within 0.5 dB of each other and the intercept within 0.03 dB of the old bench's at the worse return. A longer settle costs 30 ns of 6.25 ps steps at each of the four levels.

## Bit-weight fault caught once equal currents are valid
- Seen: with the trim refusing two codes that read the same current, the planted bit-weight fault made the bias bench stop at every corner, so signoff counted no catch.
- Cause: the equal-current rule stood in for a guard against a failed meas, and a broken DAC really does give equal currents.
- Fix: each reading starts from a guard value (-1e99 A, +999 dB) that the trim refuses, and equal currents are kept. Under the fault the trim picked code 11 at tt and the bias row read 2.1525 mA against 2.35 mA (CI run of f339ddc). By hand on a patched copy, with the bias walk still on 10 ns steps, it picked code 3, which is the same circuit, and read the same current.

## Tone bench on 10 points a cycle
- Seen: with the sampled tone at 10 points a cycle, the tone bench took 27 s against 46 s, but the tone gain read 17.286 dB against 17.357 dB at 20 points (by hand at tt, codes 7 and 3, extracted core).
- Cause: the straight segments between samples carry less of the fundamental and more harmonics at 10 points, and the gain from RFIN to OUT did not cancel it.
- Fix: none. The tone stays at 20 points a cycle, so the 24 tone runs still take the largest share of the lna configuration's processor time.

## Power-down current jumping by microamps with the load returned to 1 V
- Seen: with EN low and the mixer load returned to 1 V, the current from VDD jumped between -7.6 and +6.2 uA from one step to the next, the transient's step collapsed to under 0.1 ns, and OUT wandered by 21 mV. With the load returned to 0 V the same run read 0.35 nA, flat (by hand at tt, codes 7 and 11, schematic views).
- Cause: the kit's cards for the p-well to deep n-well and deep n-well to substrate junctions give rs = 900e-12, which ngspice divides by the area in um2 to about 1e-11 ohm. The internal node it makes holds KCL to a few microamps only. With the amplifier on, OUT is held by M3 and the error is lost in 3 mA. In power-down OUT hangs on the 2 kohm load alone, and the diode alone with that load sat 7 mV below the return at the operating point.
- Fix: every transistor run sets rs = 0 on each well diode's card after the load and after each reset (`altermod`), which keeps the junction's charge and current as the kit gives them. The same run then read 0.48 nA, flat, with the 1 V return.

## IREF series switch saturating at ss and -40 C
- Seen: the board's reference delivered 16.3 uA at ss_cold, against the corner's 18 uA, and the trim picked bias code 15, the top of its range (schematic views, `signoff sim` at ss_cold on a configuration without layouts).
- Cause: the series switch's source sits at REF, 0.69 V up, so with body effect its gate had only about 0.9 V of drive at 1.62 V. At 2 um it saturated near 16 uA, the pin rose to 1.42 V, and the reference's PMOS mirror, then 20 x 4 um with 1.44 V across its diode, left saturation.
- Fix: the switch is 6 um wide, and the board's reference is 80 x 4 um. At ss_cold the pin then sits at 0.73 V and the reference gives 17.87 uA, and the trim picks code 12 as before. A 3 um switch still put the pin at 1.08 V. In the bias cell's layout a 4 um finger under the REF spine ran into the DAC's spines, so the switch stands on its own right of the spines, below the bit switches, and reaches the REF spine on metal2.

## Notes inside the bias cell's switch table
- Seen: with a note added to MEN's line of the switch table in `layout/core.tcl`, Magic stopped with "can't read size(mholdp)" and wrote no bias GDS.
- Cause: the table is a braced Tcl list, so `;#` and the words after it were list elements, not a comment. The two notes already there happened to hold a multiple of four words each, so they had only added unused entries to the size array.
- Fix: the notes stand above the table, and the script stops when the table does not hold four words a device.

## Tank resonance lower once extracted
- Seen: the tank alone with the lumped 13 nH Ld resonates 2.2 to 2.8 % lower extracted than on its schematic (1.6635 against 1.7055 GHz at tt, `signoff run signoff/tank.toml`). In the amplifier with today's codes held, the ss_hot peak fell from 1.461 to 1.434 GHz and the least GNSS-band gain there from 15.51 to 14.81 dB (a scratch deck of the top level, outside CI).
- Cause: Magic extracts 30.5 fF of metal4 over metal3 between the MIM's plates, which the kit's MIM model most likely holds already, so the overlap is probably counted twice. This was not proven. DRAIN carries 35.5 fF more than the schematic in all.
- Fix: the tank MIM went from 18.4 to 17.9 um a side. The extracted tank alone then resonates at 1.709 GHz at tt (1.7055 GHz on the first schematic), and the least GNSS-band gain at ss_hot read 15.64 dB (`signoff sim signoff/lna.toml gnss --corner ss_hot` on the six extracted cells, outside CI). The tank's own row takes its limits from the in-circuit GNSS gain, not from the cell's figure. The drawn macro then put 4.5 fF of wiring on DRAIN against the top level's 14 fF estimate, and the MIM went to 18.03 um a side for the 9.5 fF (README, The macro).

## Tank MIM's plate strip across the route to R_q
- Seen: the kit's MIM generator always draws a via3 and metal4 strip for the bottom plate along one side, and there it crossed the metal4 route from R_q's head to the top plate.
- Fix: the MIM is placed turned by 180 degrees, so the strip lies at the far edge from the ports and from R_q.

## Decoupling heads longer than their contacts
- Seen: drawn with the kit's poly resistor generator, a VDD_RF unit of 12 x 1.94 um, sized for 16.1 ohm with its contacts counted, came to 23.6 ohm.
- Cause: the generator leaves 1.9 um of plain poly (48.2 ohm a square) between each contact row and the resistor body. The kit's model simulates the body only, LVS does not compare bodies and the extraction keeps capacitance only, so nothing saw it.
- Fix: the head poly counts with the contacts. Each VDD_RF unit is 22.5 x 1.73 um with 66 contacts a head, and each VDD unit 30 x 1.71 um with 88, both within 0.1 ohm of the simulated units before (16.27 and 12.16 ohm at tt). The top level carries each rail's heads, the contacts as the kit's `mrcp1` card divided by the count and the head poly as the kit's poly resistor, so the corners move both. Without them the decap cell's own row reads 9.7 to 15.7 ohm against 7.5 ohm.

## Decoupling MIM past the generator's size
- Seen: the top level's 80 um units are beyond the kit's MIM generator, which allows 30 um a side at most. Neither DRC deck checks a largest size.
- Fix: each unit is a 3 x 3 array of 26.55 um plates, 12.83 pF against 12.85 pF at tt. The gaps between plates make the cell 267 x 178 um against the floorplan's 250 x 170 um.

## Metal4 spacing at the decoupling's plate ties
- Seen: DRC failed on met4.5b (the 0.4 um spacing next to metal4 wider than 3 um) where via4 ties stood in the gaps between rows of plates.
- Cause: the generator leaves only narrow metal4 strips there, and the ties widened the metal4 beside the plates.
- Fix: the ties stand on the top plates of the row next to the rails.

## Sink diode fed from the SREF mirror
- Seen: the follower's sink in 60 fingers of 5 um needs its bias diode redrawn as one 5 um finger fed 50 uA, and the SREF mirror gave 10 uA from five PMOS units over a diode of two. Fifty microamps at the same unit current needs 25 units, and the mirror's free slots hold 13.
- Fix: the SREF diode is one unit at 4 uA and the sink's mirror twelve units, 48 uA, in the SREF segment of both mirror rows with one dummy at its centre. M4 has 62 fingers, which keeps the sink at 2.98 mA at tt. The diode stands in the Vcas stack's row, 5 um tall through the track band, with drain and gate joined above the diffusion.

## OUT's wiring in the drawn follower
- Seen: the first drawn follower carried 88 fF of wiring at OUT, beside the mixer's 300 fF (`signoff run signoff/follower.toml`).
- Cause: metal1 ran the whole height of M4's 30 OUT strips, and the OUT bus over them was wide.
- Fix: the OUT strips carry metal1 over their top 30 % only, and the bus is 1.2 um of metal2 under metal3, which brought OUT to 68 fF. Most of what is left is built into M4's fingers.

## A planted fault that no longer applied
- Seen: the CI run of 327d01f failed in the lna configuration's fault check, because the patch of `bias_mirror_ratio` no longer applied to `layout/bias.tcl`.
- Cause: the SREF segment of the PMOS mirror's rows had been redrawn for the sink's 48 uA, and the patch's context held the old rows.
- Fix: the patch was made again against the new rows and still drops the top row's 24 replica units. Each patch under `tests/faults/` was then dry-run against the tree, and the patched bias cell is DRC and LVS clean.

## Sink diode's series resistance left at one finger's
- Seen: on the schematic views the VDD current at tt read 3.915 mA against 3.744 mA extracted, and the follower's M3 carried 3.573 mA (`signoff sim benches/curves.toml branches --corner tt --schematic`, outside CI).
- Cause: the sink's diode M4D was widened from 1 to 5 um with its nrd and nrs left at 0.29 squares, the figure of a 1 um finger. The schematic's diode then had five times the source and drain resistance of a sink finger, which needs more gate voltage for its 48 uA and pushed the 62 sink fingers about 5 % above their ratio. The extraction takes its devices from the layout, so the signed-off figures did not see it.
- Fix: nrd and nrs of 0.058, as for the sink's 5 um fingers. The schematic views then read 3.742 mA from VDD and 3.401 mA in M3.

## Intercept lost to the drawn follower
- Seen: with the six cells extracted, two_tone_1v read -12.72 dBm at tt (CI run of a70d0c9), against -11.98 dBm for the two-tone's 1 V return with the follower, tank and decoupling as schematics (CI run of 2897528), at the same gain within 0.02 dB. The model's intercept at ss_hot and ss_cold with the 1 V return fell from -13.73 and -14.56 dBm to -14.46 and -15.44 dBm (`make -j3 intercepts`, outside CI). The rows hold, and these two corners are not judged.
- Cause: on the same tree with only the follower as its schematic, two_tone_1v read -12.00 dBm at tt (`signoff sim` on a copy of the configuration without the follower's layout, outside CI), so the follower's extraction costs 0.72 dB. It brings about 70 fF of wiring at OUT, 27 fF of it to VSS under the OUT bus, 14 fF to VB, 13 fF to M3's drain and 11 fF to VDD, against the 15 fF that the schematic carried, and M3 must drive it at RF beside the mixer's 300 fF. About 7 fF of it is the linear p-well overlap that the top level's diode counts again. The split among these was not traced further.
- Fix: none yet. The levers are a narrower OUT bus on metal3 alone, clear of M4's gates, and the p-well overlap. The plan's budget of -11 dBm at the worse return was already missed before.

## Follower's own row missed at a crossing
- Seen: `follower_gain` read -2.343 dB at ff, 85 C and 1.62 V with res and cap high, against its -2.3 dB (`make -j4 crossings` on commit 4d11091, outside CI). At the four corners it reads -2.09 dB at worst, and the amplifier's tone gain at that crossing is 16.50 dB.
- Cause: not traced. There the sink carries 3.26 mA and OUT sits at 0.74 V. The follower's drawn wiring at OUT is the same at every condition, and the row's limit comes from the gain budget at typical.
- Fix: none. The miss is listed in the README's crossing table. The same OUT wiring as in the note above is the lever.

## Trim lines from the bias's edge
- Seen: while the macro was placed, the plan's floorplan put the bias with the trim, EN and IREF pins on the edge opposite the RF edge. The bank, beside the cascode's gate and source at the RF edge, takes its bit lines at one end of its trunks, and any route from the bias's edge to that end crossed either OUT, which leaves the follower for the top edge, or DRAIN, between the cascode's drain end and the follower.
- Cause: the cascode has its gate and source at one end and its drain at the other, and the bank has its gate bar at one end and its trunks at the other, so the bank's bit lines start on the same side of the drain chain as OUT's edge.
- Fix: CAP_TRIM leaves on the top edge straight above the bank, and EN, BIAS_TRIM and IREF stay on the bias's edge. No static line crosses an RF net.

## The macro's first DRC
- Seen: the first drawing of the macro failed DRC in both decks (`signoff run signoff/glass_ear.toml`): metal3 closer than 0.4 um to metal3 wider than 3 um where the bank's S corner met the ends of its bit trunks and where ENB's via stack stood beside the bias's VSS plane; metal5 enclosing via4 by 0.3 um against 0.31; and via2 of the tank's VSS tie within 0.1 um of the decoupling's MIM.
- Cause: the shared via stack puts 0.1 um of metal around its cut region, which is too little for via4's metal5, and the wide-metal spacing of the two planes was not counted.
- Fix: via4 regions get metal5 0.25 um around them; the S corner stops 0.4 um short of the trunks' ends; ENB's stack moved 0.4 um right; the tank's VSS tie stands in the channel and reaches the decoupling's plane on metal3. LVS and the LEF check passed on the first drawing.

## Too few via4 cuts on SOURCE
- Seen: counting the cuts in the first drawing's GDS (a KLayout count by hand, outside CI), the first SOURCE route stood on the cascode's S row with 2 via4 cuts, 0.2 ohm, which put the route from the bank's trunk to the row at about 0.35 ohm against its 0.3 ohm budget. RFIN's straps had one cut each.
- Cause: the S row's metal4 is 2 um high, so via4 fits in one row only, and the pad spanned only the route's width.
- Fix: a metal5 pad along the S row with 6 cuts (0.07 ohm), 0.21 ohm in all, and one pad along the gate row with 5 cuts for both of RFIN's straps. The drain's via row was lowered 0.45 um so that the S pad can pass over it at metal5's spacing.

## The macro's first LEF
- Seen: in `build/layout/glass_ear.lef` of the first drawing, read by hand, Magic's `lef write` had given every pin the whole of its net's geometry, down to local interconnect inside the cells, so a router could have met RFIN on M1's gate row. With `-pinonly` DRAIN came out 0.4 um high instead of 7.6 um.
- Cause: DRAIN's pin is the tank cell's port metal, and the top cell held only its label there.
- Fix: `lef write -pinonly`, with each pin's direction and use set from its label, and DRAIN's port metal painted again in the top cell. Each pin is now its label's area at the edge, and the rest of the metal is obstruction.

## Two planted faults that no longer applied
- Seen: after the top level's tank loop and the tank MIM changed, `git apply --check` refused `bias_bit_weight.patch` and `tank_resistor_length.patch`, found by dry-running every patch before a CI run.
- Fix: both patches take the new lines as context and make the same slips as before.

## Cap trim range below the Ct that the match takes
- Seen: on the held cascode and bank at the trimmed operating point, Ct at cap code 0 read 0.819 of the Ct that the L1 match takes at tt, 0.856 at ss_hot and 0.859 at ss_cold, against the specification's 20 % (`signoff sim signoff/lna.toml ct_range` at each corner on commit 37ec655, extracted). The typical pick was code 3, and at the ss corners code 2.
- Cause: the bank was sized with its mid code on the typical Ct, and the Ct that the match takes then fell. The drawn gate's capacitance to ground behind Lg lowers it by about 1.4 fF for each fF (an ideal capacitor swept at RFIN by hand), and the cascode's gate bus, on metal2 to metal4 along the whole finger row, faced S's stack across 0.75 um. The extracted cascode alone held 198.9 fF from G to S, of which 17.2 fF was wiring, and 18.6 fF from G to VSS. The bank's own step could not shrink to recentre it, because its step row already reads 13.88 of its 14 fF at the ss corners.
- Tried, by hand on copies of the tree (`signoff sim` of ct_range, s11, gain, gnss, nf and kstab at the four corners, extracted): Ls at 1.9, 2.0, 2.2 and 2.5 nH with the old cascode, and 2.0 and 2.1 nH with the new one. Each nH raises the Ct that the match takes by about 50 fF and costs about 1.7 dB of gain. With the old cascode 2.0 nH still left ss_hot at 0.802, and 2.5 nH took the worst S11 to -15.5 dB at ff_cold. At 2.1 nH with the new cascode ss_hot read 0.752, the gain at tt 16.73 dB, and the planted tank fault's intercept -13.99 dBm, inside the iip3 row, so that fault was no longer caught.
- Fix: the cascode's gate reaches its metal4 bus through stacks every 4 um instead of a bus on every metal, which cut G to S from 17.2 to 15.0 fF and G to VSS and REP from 21.3 to 16.7 fF (Magic's extraction of the cell). Ls went from 1.6 to 2.0 nH, the value that keeps the gain at tt nearest the plan's 17 dB. In the CI run of e36b8f1 code 0 reads 0.670 to 0.781 of the Ct that the match takes over the corners and code 15 1.290 to 1.836, the typical pick is code 5, and the tank fault reads -14.21 dBm, caught by 0.21 dB. The gain at tt is 16.90 dB, 0.10 dB under that budget, and both two-tone intercepts rose by 1.38 dB.
