Design review
=============

The plan was reviewed before design by reading and hand calculation, and again in a second review of the plan and the specification. Each finding below states the failing case, its severity, the fix and what covers it now. Where the covering part is not built yet, the finding stands in ``signoff/pending`` under the part's key.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bank was centred on Ct = 1/(w0^2 (Lg + Ls)) and ignored the pad, M1's Miller capacitance and the plate loads, so code 0 stayed above the needed Ct at the ss corners and the best S11 was -7.5 to -8.4 dB.
     - blocks s11
     - The sizing script solves the whole input network for Ct and Ls and takes Q_L from the port-to-gate gain. Code 0 must lie at least 20 % below, and code 15 at least 20 % above, the Ct that the match takes at every corner.
     - ``s11`` row at every corner (CI). The ``ct_floor`` and ``ct_top`` rows at every corner (CI). The network solve's unit tests with known answers (``tests/test_sizing.py``, CI).
   * - R2
     - Off switches keep 12 to 25 % of their units, so a bank sized on drawn values spans less than +-20 % of Ct.
     - misses a requirement
     - Units are sized for the residue (15.4 fF drawn for a 10.2 fF effective step), and the project holds the span with its own row.
     - ``bank_span`` row from the ``capbank`` bench at every corner, on the schematic (CI). Extracted once the bank is drawn.
   * - R3
     - With M2 and MBc on a supply, MBc runs in triode and MB's drain sits 0.2 to 0.48 V from M1's, so the replica misses M1's current at ff_cold.
     - blocks bias
     - Low-voltage cascode: Vcas from a two-device stack fed from the reference mirror, bypassed by 10.9 pF, drives M2 and MBc, and MB takes its gate from MBc's drain.
     - ``bias`` row at every corner, with the bias bench's printed saturation margins of M1, M2, MB and MBc (CI). The crossing runs (``make crossings``, outside CI) at ss, -40 C, 1.62 V with res and cap low and at ff, 85 C, 1.62 V with res and cap high read 2.52 and 2.45 mA after trim, with M1 and MB at least 146 mV in saturation (README).
   * - R4
     - An undamped tank of Q 8 and a grounded-body follower take the ss_hot gain to the 14 dB line.
     - blocks gain and function
     - The tank is de-Q'd by a kit poly resistor across Ld, and the follower's body is tied to its source in an isolated p-well.
     - ``gain`` and ``function`` rows at ss_hot (CI).
   * - R5
     - A cubic fitted over the follower's clipping reads IIP3 about 4 dB low.
     - blocks iip3
     - IIP3 is the small-signal intercept, fitted only where OUT stays under 0.15 V peak, with each gain good to 0.005 dB and a test of the cubic law.
     - The transistor compression sweep (``make compression``) reads each point after trim at reltol 1e-4, from a powered-up operating point, with the gain referred to the source's EMF. The fit, its unit tests and the two-tone cross-check come with the model (``model`` in the pending list).
   * - R6
     - A 100 pF DC block behind R_B gives a 2 us gate time constant, so a short power-up reads the current 35 to 45 % low.
     - blocks bias and every trimmed row
     - The board's DC block is 20 pF. Each bias code is held 3.5 us, more than eight times R_B (C_DC + Ct + Cpad), and the first for 12 us. A reading that drifts more than 0.1 % over its last tenth fails the run.
     - ``bias`` row (CI). The trim's unit test with a drifting reading (``tests/cases/trim/bias_drift.txt``, CI).
   * - R7
     - Trim and measurement in separate ngspice starts draw different mismatch, and a failed meas inside a code loop passes as a reading.
     - blocks every trimmed row
     - One ngspice process a run, through the shared library: the trim and then the deck's analyses. Every reading carries its code and starts from a guard value that no circuit gives. A failed, missing, repeated or garbled reading, or one that still holds the guard value, is an error. Two codes with equal currents are a valid reading of a broken DAC (third plan).
     - Unit tests of the trim with failed, missing, repeated and garbled readings, readings that keep the guard value, and equal currents in both orders about the target (CI). The planted bit-weight fault fails the ``bias`` row at tt (CI run of f339ddc). ``bias_mismatch`` and ``function_mismatch`` rows, 20 samples each (CI).
   * - R8
     - Several model loads a run and the planted faults take CI past its 30-minute aim on two cores.
     - costs the aim
     - One model load a run, the 16 bias codes in one transient, and the tone bench on long power-up steps with short steps only during the tone.
     - ``.ci/run`` prints the elapsed time of each stage. CI has not been timed on two cores yet, so the 30-minute aim is not shown.
   * - R9
     - The bench left the ground path ideal, while 1 nH more in it would take S11 at ff_cold to about -10 dB.
     - costs s11 margin
     - The board puts 0.2 nH on VSS, and Ls is sized with it. The same bond carried the ringing current of the supply decoupling into the input loop, which is why each decoupling unit has its own series poly.
     - ``s11``, ``stability_k`` and ``stability_delta`` rows, which run with the board's ground path (CI).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The rows that the specification sets on the extracted core can pass on schematics, whose plates and wiring are estimates, while the drawn wiring pushes S11 above -10 dB.
     - would release a missed row
     - Once cascode, capbank and bias are drawn, each gets its layout key in the configuration, so that the nf, gain, s11 and kstab benches simulate the extracted netlist of the same run, and signoff names the view beside every figure.
     - Built. The nf, gain, s11, kstab, bias, power, tone and two_tone benches print the view of each cell and fail when a drawn cell's extraction is missing (CI).
   * - C2
     - Gain droop alone misses the quadrature part of the follower's third-order error, which reads IIP3 about 3 dB high.
     - could pass a missed row
     - The model's fit takes a complex third-order coefficient from both amplitude and phase of the fundamental, and IIP3 from its magnitude. The two-tone cross-check gets a tolerance.
     - Built. The model bench fits complex c3 from amplitude and phase, at tt in sign-off and at the other corners with ``make intercepts`` (R17), and the model's intercept lies within 1.5 dB of the ``two_tone`` row as a goal: -12.07 against -12.01 dBm at tt (CI run of f339ddc).
   * - C3
     - A mixer biased near 1 V draws no DC from OUT, so a sink of 0.7 mA leaves the follower at 0.7 mA and its intercept near 1.6 V.
     - could miss iip3
     - M4 sinks 1.2 mA by itself (1.27 mA at tt), whether or not the mixer load draws DC.
     - The sink is now 3 mA from a fixed mirror of IREF (R10, R14). The ``power`` row counts it, and the model bench and the ``two_tone`` bench run both load returns. At tt the 1 V return is the worse one: -12.07 dBm from the model and -12.01 dBm from the transistors' two tones (CI run of f339ddc).

Review of the second plan
-------------------------

The second plan added linearity, the drawn core and the model's fit window. Its review found five faults, which were fixed in the circuit, the benches and the layout as follows. The figures come from ``signoff sim signoff/lna.toml BENCH --corner CORNER`` on the extracted core unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The repair of the intercept was measured without M3's well junction. The first circuit's stand-in was the p-well to n+ diode, 3.5 times the capacitance of the real p-well to deep n-well junction, and a well of 85 um2 still puts 40 to 60 fF of nonlinear capacitance at OUT.
     - costs the IIP3 margin
     - The follower carries the kit's p-well to deep n-well junction at 85 um2 and 44 um, the sink is 3 mA from a fixed mirror of IREF, and the gain from the pin is 17.5 dB at tt. The next lever, a narrower M1, made IM3 worse and was dropped. The flipped follower was not taken (see the failure notes).
     - ``two_tone`` row at tt, both load returns: -12.01 dBm with the load returned to 1 V and -11.26 dBm returned to 0 V (CI run of f339ddc). The -11 dBm budget is not reached at the 1 V return. The follower is not drawn, so its junction is the schematic's estimate.
   * - R11
     - A compression fit that runs to 1 dB of droop reaches into the follower's clipping and reads the clip, not the third-order term.
     - blocks iip3 and model_gain
     - The fit window is bounded by OUT's swing, about 0.17 to 0.3 V peak, with a complex coefficient and the A^2 law checked.
     - Built. The model bench fits five points at 0.17 to 0.3 V peak at OUT for each load return, and the gain lay within 0.0027 dB of the A^2 law at tt (CI run of f339ddc) and within 0.0057 dB at the other corners (``make intercepts`` on commit 0ca7c1b). ``iip3`` row: -12.07 dBm at tt. The fit has unit tests with a known complex cubic, a clipped curve, both orders of the points and a missing or garbled sweep (``tests/test_fit.py``). The points run on the trapezoidal rule, not gear (M2 below).
   * - R12
     - At -50 dBm a tone, IM3 at OUT sits near the solver's error, so the two IM3 lines disagree and the intercept moves with the level.
     - blocks two_tone
     - The two_tone bench runs at -40 and -36 dBm a tone, fails unless IM3 rises 3 +- 0.5 dB for each dB of input and the lower and upper lines agree within 1 dB, and reads the intercept from the lower level.
     - ``two_tone`` row and its checks (CI run of f339ddc): -12.01 dBm at the worse return, slopes of 2.99 to 3.11 dB/dB at tt, with the tones at 1.570 and 1.580 GHz since R17. The model's intercept lies 0.06 dB below it (goal, within 1.5 dB). The FFT and intercept code has unit tests with known answers, including a missing or garbled waveform (``tests/test_measure.py``, CI).
   * - R13
     - Ct includes M1's Cgs, which lives in the cascode cell, so the bank's span judged on the bank alone reads about 96 %, and a bank of +-12.5 % would pass.
     - blocks bank_span once drawn
     - ``bank_span`` stays in ``signoff/lna.toml`` on the extracted cascode and bank together. The bank's own configuration judges its effective step at each bit.
     - ``bank_span`` row at every corner (CI). ``unit_step`` row in ``signoff/capbank.toml``: 8.80 to 13.88 fF a unit over the four corners against 7.5 to 14 fF (CI).
   * - R14
     - The follower's sink mirrored the DAC's summing node, so it moved with the bias code, and the DAC's 6.25 % step was 10 % of the current at code 0.
     - costs IIP3 and bias margin
     - The sink's reference is a fixed 16-unit mirror of IREF. The DAC is 62 + 3 code units over 80, so one step is 3.75 % of nominal and at most 4.4 % of the current at codes 2 to 13. The budget carries 0.2 mA for the bias.
     - ``bias`` and ``bias_mismatch`` rows at every corner (CI). ``dac_step`` row in ``signoff/bias.toml``: 4.38 % at most over codes 2 to 13 against 5 % (CI). The crossing runs' picks are in the README.

Changes from the model's runs
-----------------------------

Two changes to the plan's Model section came from the model bench's own runs. They have not been through a review of their own, and they are listed here with the runs that led to them: ``signoff sim signoff/lna.toml model --corner CORNER``, the model bench run by hand at tt with bias code 7 and cap code 3 (``python -m glass_ear.model --codes 7,3``), and the model's unit tests.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The plan puts the third-order term on the transconductance. Its current then flows in Ls, whose feedback cuts it a second time (the model read -9.9 against -12.1 dBm at tt), and its quadrature, the derivative of vgs, feeds back on itself through Ls. Scaled to match, the model left the A^2 law by 3.9 dB at ss_cold and jumped to a large swing with the planted tank fault.
     - blocks iip3
     - The band-pass cubic acts on the drain's swing in the follower, outside the Ls loop, with c3 referred from the source EMF to the drain through the transistors' drain swing. The bench checks the model's own compression against the fit within 0.1 dB.
     - ``iip3`` and ``model_gain`` rows; the goal on the model's intercept against the ``two_tone`` row; ``tests/test_model.py`` (one tone with complex c3 and its conjugate, two tones against the band-pass cubic).
   * - M2
     - Gear at reltol 1e-5 took 290 to 500 s an amplitude on the extracted core, about eight times the trapezoidal rule at reltol 1e-4, so ten amplitudes at four corners would take most of the CI's two hours.
     - costs the CI's time
     - The compression sweep keeps one 6.25 ps step for every amplitude, starts from the operating point and reads whole periods, with the trapezoidal rule at reltol 1e-4. The fit's A^2 law check (0.01 dB) stays.
     - The fit's law check at every corner (CI). At tt, load to 0 V, gear at reltol 1e-5 read every point 0.015 to 0.019 dB lower, the same droop within 0.004 dB, and IIP3 0.2 dB lower (see the failure notes).

Third review
------------

The third plan added the power-down mode, the GNSS-wide band mode, the whole macro drawn with its LEF, a guard value for the trim's readings and a budget for the sign-off time. Its review found four faults. R15 and R16 belong to the power-down mode, R17 to the sign-off time and R18 to the drawn follower, and all four are built. The figures of R15 to R17 come from the CI run of 2897528 (``.ci/run`` on a clean clone, 8 cores, every cell extracted but the follower). Those of R18 come from the CI run of a70d0c9, with all six leaf cells extracted. A line that names another run says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - With the reference still on and the IREF node pulled to VSS in power-down, the supplies carry the whole 18 to 22 uA, 18 to 22 times the 1 uA row.
     - blocks pd_current
     - A 6 um NMOS switch (MEN) cuts the IREF pin, and MREFOFF holds the NMOS mirror gates (REF) at VSS behind it. The PMOS mirror gates are pulled to VDD, and REP, VCAS and the sink's gate to VSS. The board's reference is a PMOS mirror of 80 x 4 um on its own supply, so it runs out of compliance at the open pin. The switch's source sits at REF, 0.7 V up, so a 2 um switch saturated at 16 uA at ss_cold, and it was widened (failure notes).
     - ``pd_current`` row at every corner with both load returns, counting VDD, VDD_RF and the IREF pin (CI): 0.45 to 1.09 nA against 1000 nA, the worse at ss_hot. The planted fault ``follower_drain_switch`` reads 402 to 606 uA with the drain switch left out, so ``pd_current`` fails at every corner (CI). The leakage crossing (ff, 85 C, 1.98 V) reads 1.92 nA (``make -j4 crossings`` on commit 1af3447, whose circuit is that of 2897528, outside CI).
   * - R16
     - If REP is released before VCAS is up, the replica's 240 uA drives REP and M1's gate towards VDD, and the gate comes back through R_B after a surge. On the gate alone, 0.5 dB of gain needs 3.6 time constants of R_B and the 20.5 pF on the gate, 1.75 us at ss_hot.
     - misses the 2 us target
     - MREPOFF holds REP under 0.1 V until a detector on VCAS (MHOLDP of 0.42 x 8 um against MHOLDN) sees VCAS past about 0.7 V, so M1's gate starts from VSS and rises once. The wake row is 3 us with the board's 20 pF DC block, which the datasheet names. R_B is unchanged.
     - ``wake`` and ``wake_gain`` rows at every corner (CI): 2.26 to 2.79 us against 3 us, the slowest at ss_cold, and the gain 3 us after EN within 0.08 dB of the settled gain. The wake-up record at every corner (``doc/plots/wake_up.png``, ``make plots`` on commit 1af3447, whose circuit is that of 2897528). The crossings give 2.12 to 2.73 us, the slowest with res and cap high at tt (outside CI).
   * - R17
     - A tone held through the wake-up costs about 2.8 s of processor time for each ns on the extracted core, about 7,000 s a corner. The lna configuration already took about 1,960 s on 8 cores, with the model bench at 1,030 to 1,140 s at every corner and two_tone (812 s at tt) starting near 1,150 s behind the 20 tone mismatch samples.
     - costs the time aim
     - The compression sweep runs in sign-off at tt alone, where the specification sets IIP3, and the other corners take model_gain from the model's small-signal parameters. Each compression point settles 5 ns and 8 cycles and reads 16 cycles. two_tone drives 1.570 and 1.580 GHz over a 100 ns beat after 20 ns to settle. The trim's bias walk takes 20 ns steps. ``make signoff`` starts the lna configuration first with the cells' configurations beside it, and two_tone is the first of the project's rows. Wake-up is read from a coarse transient of 10 ns steps with one 48-cycle tone window at EN + 3 us and a settled one, in the power_down bench (R16).
     - The run times that ``make times`` prints after sign-off, recorded in the README: 1307 s for the whole of ``.ci/run`` on commit 2897528, with two_tone (598 s, from 384 s) and the tank fault's model run (266 s) holding the stage, and the power_down runs (69 to 78 s) beside two_tone. The fit's A^2 law at tt (0.0005 dB against 0.01 dB), the two-tone slope and line checks (3.12 to 3.15 dB/dB), and the intercepts: iip3 -12.25 dBm, two_tone -11.98 dBm. The other corners' intercepts come from ``make -j3 intercepts`` (README).
   * - R18
     - Magic makes no device of M3's two well junctions, so the drawn follower would fail LVS on the schematic's diodes, and its extraction would keep about 10 fF of linear overlap at OUT in place of 33 fF of nonlinear junction.
     - blocks the follower's LVS, costs intercept margin
     - The follower's schematic holds neither diode nor any wire load. The SPICE top level carries the p-well to deep n-well junction from OUT to VDD at the drawn p-well's 61.30 um2 and 32.14 um (6.23 x 9.84 um), and the deep n-well to substrate junction from VSS to VDD at 98.65 um2 and 40.38 um (8.29 x 11.9 um). The extraction still keeps about 7 fF of linear overlap from OUT to VDD, which the diode counts again (an estimate from Magic's tech file, not measured). Every transistor run sets the diodes' series resistance to 0, because ngspice divides the kit's 900e-12 by the area to about 1e-11 ohm and then holds KCL to microamps only (failure notes).
     - The follower's LVS in ``signoff/follower.toml``, which matches with no diode (CI). ``two_tone_0v`` and ``two_tone_1v`` at tt on the extracted follower with both diodes in the simulated netlist: -11.66 and -12.72 dBm against -14 dBm, and the model's ``iip3`` -13.07 dBm (CI run of a70d0c9).

Macro floorplan review
----------------------

The plan's macro floorplan and wiring budgets were reviewed once the sign-off time was inside the aim. R19 and R21 belong to the leaf cells and R20 to the macro's wiring, and all three are built. Figures come from the CI run of a70d0c9 for R19 and R21 and from the CI run of aa8211c for R20, unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Magic extracts every finger. M3's 30 fingers and M4's 300 units would take the simulated core from 630 to about 1,000 devices, two_tone from 725 s to about 1,070 s, and CI to about 2,180 s before the power-down and GNSS benches.
     - costs the time aim
     - M4 is 62 fingers of 5 um and its diode in the bias cell one finger of the same size fed 48 uA, from twelve units of the SREF mirror over a one-unit diode at 4 uA. M3 is 8 fingers of 7.5 um contacted at both ends, 39 ohm of gate against its 1/gm of 45 ohm at tt. MSW is 24 fingers of 20 um. The follower extracts to 94 devices and the six cells to 797, of which 54 are the decoupling's MIM plates. two_tone is split by the mixer load's return into ``two_tone_0v`` and ``two_tone_1v``, each with its own row at -14 dBm, and the model's goal is taken against the worse.
     - Before the follower's layout went into ``signoff/lna.toml``, one two_tone run (1 V return) and one model run at tt took 313 s and 318 s side by side, with the follower, tank and decoupling extracted (``signoff sim`` on a copy of the configuration with the follower's layout, on the tree that became c8b1a2b, tank MIM still 18.4 um). Against that, the CI run of 2897528 took 598 s for the two-tone with both returns and 305 s for the model at tt. The CI run of 3a3bff5 took 1237 s in all, with the two-tone halves at 378 and 382 s side by side and the tank fault's model run at 311 s holding the stage, and the runs of a70d0c9 and 5108223 took 1390 and 1179 s (README).
   * - R20
     - The tank's circulating current flows through Ld, the DRAIN and VDD_RF ports and the tank. Two ohms there cost 0.36 dB of gain at every corner, and the extraction keeps capacitance only, so no bench would see it.
     - costs gain margin, most of gnss_gain's at ss_hot
     - The tank cell brings DRAIN and VDD_RF side by side to one edge, and the macro places it at its left edge, in a channel beside the decoupling's VDD_RF rail, so that its port metals are the macro's DRAIN and VDD_RF pins, where the chip connects Ld. The loop then closes inside the tank cell: metal4 7.8 um wide and 2.4 um long and metal3 8 um wide and 2 um long, 0.026 ohm at typical with no via. The SPICE top level carries both as the kit's ``sky130_fd_pr__res_generic_m4`` and ``_m3`` at those widths and lengths beside Ld, so the corners move them. The macro's DRAIN wiring, 4.5 fF in its extraction, replaces the top level's 14 fF estimate, and the tank MIM went from 17.9 to 18.03 um a side (9.4 fF) to keep the resonance where the leaf-cell view had it.
     - The gain, gnss_gain and kstab rows at every corner with the loop's resistors and the drawn wiring in the SPICE top level: gain 16.23 to 17.51 dB, least GNSS-band gain 15.61 dB at ss_hot, K at least 1.89 (CI). The macro's row ``macro_gain`` on the whole extracted macro at codes 7 and 3: 15.82 to 17.63 dB against 14 dB, and 17.404 dB at tt against 17.398 dB on the leaf-cell view at the same codes (CI).
   * - R21
     - The kit's generic poly model has no term for the heads, while a poly contact is 145 ohm at tt, so the decoupling's series poly would be drawn at 2.4 times its simulated value and damp the supply far less, unseen by LVS and by the extraction.
     - costs supply damping, unseen by every check
     - Each series poly is sized with its heads counted, and a head holds its contacts and the 1.9 um of poly that the kit's generator draws between the contacts and the body. A VDD_RF unit is 22.5 x 1.73 um with 66 contacts a head, a VDD unit 30 x 1.71 um with 88, 16.28 and 12.17 ohm at tt. The SPICE top level carries each rail's heads, lumped exactly because a rail's units are equal: the kit's ``mrcp1`` card at m = 132 and 88, and 3.8 um of the kit's poly resistor at m = 4 and 2. The corners move both.
     - The decap configuration's row ``rf_supply_peak``, the largest VDD_RF impedance from 0.1 to 3 GHz through the 1 nH bond with the heads, 4.69 to 6.56 ohm against 7.5 ohm (CI). On the same extracted cell without the heads it read 9.7 to 15.7 ohm, and with units drawn as R21 describes 8.3 ohm at tt and 10.5 ohm at ss_hot (decks by hand, outside CI). The gain, s11 and kstab rows at every corner with the heads in the simulated netlist (CI).

Trim range
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Code 0 read 0.82 to 0.86 of the Ct that the match takes at tt and ss.
     - misses a requirement
     - Ls at 2.0 nH and sparser gate stacks in the cascode.
     - ``ct_floor`` and ``ct_top`` at every corner (CI).

Power-down leakage
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The kit's PMOS at L = 0.15 um leaks about 31 nA for each um of width at ff, 85 C and 1.98 V. A drain switch of 150 um at that length leaks 4.7 uA into the follower there, while the four sign-off corners pass.
     - blocks pd_current at the leakage crossing
     - MSW is 24 x 20 um at L = 0.25 um, which dropped 44 mV at ss_hot with the sink on (a plain deck on the follower's schematic at commit 2897528, outside CI), and every PMOS that is off in power-down has L = 0.25 um or more.
     - ``pd_current`` at every corner, 0.46 to 0.97 nA (CI). The leakage crossing read 1.81 nA with all six cells extracted (``make -j4 crossings`` on commit 4d11091, whose circuit is that of a70d0c9, outside CI).
