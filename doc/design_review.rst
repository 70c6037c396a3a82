Design review findings
======================

The plan of the IF amplifier was read against the specification before any design work. Each finding below gives the case that fails, its severity, what the design does about it, and the test or run that covers it. A finding whose part is not built yet names the part that will cover it, and its rows stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Finding
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - M1 far too narrow
     - high
     - Ten fingers of 1 to 2 um give at most 40 um, so at 1.7 mA the device runs at gm/Id of about 8 (13 mS) and each stage falls about 3.5 dB short, with S11 of -4.7 to -8.7 dB at tt. M1 is now sized by current density from our own gm/Id tables of sg13_lv_nmos (lucidband/devices.py, lucidband/size.py), with the cascode of equal width: 64 fingers of 3 um (192 um) at 2.373 mA per side. The sizer counts the cascode's loading of M1 and the source wiring, so the extracted core meets 26.7 mS at tt. Figures are in doc/stage1_core.rst.
     - tests/test_devices.py (a table point against a separate ngspice .op deck), tests/test_size.py, the core bench on the extracted stage1_core at every corner (rows core_gm, core_cgs, core_ft, core_current); later spec:s11.
   * - 2
     - Bias replica does not hold the current
     - high
     - A diode replica sits at Vds = Vgs while M1 sits at the cascode node, which moves the stage current by -10 to -16% at ss_hot and +7 to +8% at ff_cold. The plan adds a replica stack with a replica cascode. Case 3 of the second review shows that this stack alone still does not hold the current, see below. Our study deck benches/study/replica_cascode.sp gave the bare diode +11.4% at ff_cold, +3.3% at tt and -7.0% at ss_hot, which differs from the first review's figures in size but not in sign.
     - Not built yet: the replica bench of stage current against replica current at every corner (build step 3), pending.
   * - 3
     - Spirals cannot pass signoff's LVS as planned
     - high
     - signoff compares w, s, d and nr_r within 1%, orders terminals by pin x and refuses a size of zero. Our spirals put all three pins on one marker edge in the order LA, LC, LB, because the deck reads d = 0 when pins touch more than one side. The layout code predicts the deck's four values with the deck's own measures and refuses a geometry read with no space.
     - tests/test_spiral_layout.py (prediction against runs of the kit's deck on two tapped and one centre-tapped spiral, within 1%; a bar read with no space is refused). xfmr1 went through `signoff run --only lvs` before the model and extraction were written, and passes drc, lvs and pex in every run since.
   * - 4
     - Raised turns ratio does not fail S11
     - medium
     - The input match has a Q of about 0.8, so n from 1.5 to 2.0 leaves S11 at -11 to -14 dB. The fault plants n = 1.0 in the sizing output and rebuilds the views without the search. A tap a quarter turn off is a separate fault, caught by the extraction test.
     - [[fault]] tap_off (the tap drawn a quarter turn along in the layout code only, caught by `make xcheck`). [[fault]] wrong_turns_ratio plants tap 5 of xfmr1 (sqrt(L_a / L_b) = 0.73, k = -0.36), and the stage 1 yin bench on the stage1 cell reads -7.23 dB at tt in the fault run on the design of doc/stage1.rst, failing stage1_s11; the premise is held on the general form at every corner in tests/test_yin_bench.py. Not built yet: the same fault against spec:s11 (build step 4).
   * - 5
     - Input-admittance model leaves out parts of the drawn circuit
     - medium
     - Leaving out Cb, the bias resistor, gmb and Csb moves Yin by about 12% at 5 GHz. The sizer's general form carries all of them from per-corner device tables, which already hold gmb and Csb.
     - tests/test_sgtxfb.py (the general form reduces to the symbolic derivation when those parts are left out); the stage 1 yin bench holds the general form to the extracted cells within the stage1_yin_error_pct row (doc/stage1_input.rst). Not built yet: the predict bench of the whole block (build step 6).
   * - 6
     - Gain at ss_hot does not close
     - high
     - gm2 cancels out of the gain, so stage 1's turns ratio is the gain knob, and gain is sized at ss_hot with the replica stack holding the current.
     - Not built yet: sizing study (build step 3) and spec:gain at ss_hot (build step 4).
   * - 7
     - Ripple at ff_cold not budgeted
     - high
     - The metal resistance at ff_cold is 0.51 of typical, which doubles a metal-limited tank Q. Ripple is sized at ff_cold in the same search as the ss_hot gain, with a loaded Q near 2.5.
     - Not built yet: spec:ripple at ff_cold (build step 4).
   * - 8
     - CI does not fit 60 minutes on 2 cores
     - high
     - The single-thread simulations dominate. The ip3 bench will use one 20 ns window, mismatch samples run only DC benches, a fault's build remakes only what its patch touches, and CI prints the time of each step and nproc. The budget per check is set from a measured run.
     - doc/ci_timing.rst, from the CI run named there, checked at each later step.
   * - 9
     - The plan said the kit's DRC has no nmos latch-up rule
     - low
     - The kit's rule LU.b holds every n+ diffusion in p-well within 20 um of a substrate tie. The stage 1 core has one closed ptap ring on vss, and the project's own guard-ring rule (lucidband/guardring.py) checks that every MOS gate lies inside a closed ring on vss and that no other tie lies within 20 um.
     - tests/test_guardring.py, `make rings` on every build, [[fault]] no_guard_ring (drc, LU.b) and [[fault]] no_guard_ring_rule (own rule). The drc fault stands open with a 'tool:' row, see signoff/pending.
   * - 10
     - Headroom statement wrong
     - low
     - The cascode's drain-to-bulk voltage reaches 1.62 V at ff_cold, not 1.32 V. It stays below the 2.0 V breakdown, so only the statement changed.
     - None needed.
   * - 11
     - Stage 1 drain spiral too large
     - medium
     - With M1 at about 150 um the cascode output adds about 100 fF, so 3.5 nH would resonate near 4.5 GHz. The drain spiral is computed by the sizer, about 2.4 nH.
     - Not built yet: spec:gain and spec:ripple (build step 4).

Second review
-------------

A second reading of the plan raised three cases, found by reading alone. Each was run as a short study deck at one stage and the three corners; the decks and figures are in doc/review_cases.rst. All three held. None of the parts they concern is built yet, so each rule below binds the later build, and each case stands in signoff/pending under the row named.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Case
     - Severity
     - Rule for the build
     - Covered by
   * - 1
     - Cb turns the input conductance negative below about 1 GHz
     - high
     - Below the series resonance of Cb with the gate winding, the winding voltage reverses against the gate and the feedback turns positive. At ff_cold with k = 1 the gate admittance reaches -1.64 mS at 0.85 GHz and \|S11\| reaches 1.019, so mu falls below 1. Stage 2 behaves the same. The series resistance of the Cb branch at ff_cold must reach M gm / Cb (about 5.6 ohm at 5 pF). A 5 ohm rppd in series with Cb keeps Re{Y} at +0.21 mS or more from 0.1 to 10 GHz at every corner, for 0.5 mS less in band and about 0.2 dB of noise figure.
     - Row stage_yin_low on the stage 1 yin bench: a 5 ohm rppd in series with Cb gives +0.24 to +0.25 mS at the three corners on the extracted stage1 cell (doc/stage1_input.rst). Stage 2 joins the bench when it is built, then spec:stability.
   * - 2
     - Lead inductance is in no model
     - medium
     - A 100 um lead on TopMetal2 is about 68 pH by Grover's formula. With leads in the source and tap paths the reflection moves by up to 0.14 and Yin by 18 to 25% at 5.5 GHz, and both the prediction and the extraction would miss it. The spiral geometry module now carries the leads from the winding to the pins as segments of each spiral, so the model, the schematic values and the extraction all hold them. The floorplan must put the device terminals and the common VSS point at the pins, or lengthen the leads to reach them, and keep the tap lead short because it counts about twice as much as the source lead. The stage1 cell does so: the transformers' pins land on the source pads, the series rppds and the vss pads with the least tap lead (23 um), and the drain spiral's leads run out to pins on the drain pads (doc/stage1.rst). Stage 2 is not drawn yet.
     - lucidband/geometry.py and tests/test_spiral.py for the leads in the model; tests/test_stage1_layout.py for the stage1 cell (every pin on its terminal); spec:s11 and spec:yin_prediction, whose pending reasons name the case, for stage 2 (build step 4).
   * - 3
     - The replica's cascode is forced into triode
     - high
     - With the replica gate tied to the top of the stack, the replica cascode sits at a Vds of 21 mV against a Vdsat of 289 mV at ff_cold, and the stage current is 12.8% above the scaled replica current, worse than the bare diode. An amplifier that holds the top of the replica stack about 0.3 V below VDD brings the error to 1.0 to 1.6% at the three corners. It needs a dominant pole at its output (1 Mohm into 20 pF gave 85 degrees of phase margin) and started from zero in both an .op and a power-up run.
     - Row bias_tracking (project row, bench replica at build step 3). Pending.

Review of the changes from build steps 1 and 2
----------------------------------------------

The changes listed in doc/plan_changes.rst were read against the specification and the plan by a reviewer who had only those three documents. The reviewer ran a stage 1 half circuit with the kit's models and the as-built xfmr1 in ngspice, and Magic on straight TopMetal2 lines, to settle the cases below. The stage 1 core at 192 um and 2.373 mA, the use of xfmr1 at the stage 1 input (S11 of -13.2 to -17.5 dB and a stage noise figure of 1.7 to 2.3 dB over the corners in those runs), the spiral layout and extraction rules, and the explicit substrate networks were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The gain and current budget rest on unity coupling
     - medium
     - At equal current the stage 1 transconductance from the input pin is 32.2 mS with k = -0.54, against 37 to 39 mS for a k = 0.99 transformer with a comparable match, 1.2 to 1.6 dB less. Buying it back with stage 1 current would take 3.0 to 3.3 mA per side and put the block at 9.8 to 10.4 mA. The budget must be derived again from the general coupled form, and step 3 must close gain, ripple and current at ss_hot and ff_cold in one search before stage 2 is drawn. Not built yet.
     - spec:gain and spec:supply_current, pending (build steps 3 and 4).
   * - 2
     - Self-resonance of the gate winding depends on the substrate model
     - medium
     - The plan's pi model (Cox in series with Csi and Rsi) puts the self-resonance of both windings at 16.4 to 16.6 GHz on the extracted cell, with the turn-to-turn capacitance of case 3 included. Taken with the substrate as a ground under Cox, the reviewer's estimate for the gate winding was 9 to 11 GHz with LB open, before that change. The plan states its rule on the pi model, and we keep it, but Csi and Rsi rest on an assumed substrate depth of 100 um and 50 ohm cm, with no measured data behind them. Left open with this reason.
     - Row xfmr_srf on the pi model. No check stands for the grounded-substrate reading.
   * - 3
     - The fringe of facing turn edges is counted as if unshielded
     - medium
     - Magic shields the fringe of an edge that faces a neighbour and counts a sidewall coupling instead. On 12 um lines 5 um apart a facing edge keeps about 6 of its 31 aF/um, and adjacent turns couple by about 33 aF/um. The model overstated the capacitance to the substrate by about half and had no turn-to-turn capacitance. Fixed: the model shields facing edges closer than 8 um by the share Magic leaves, (2/pi) atan(0.02 Ca s), and adds the kit's sidewall coupling between facing turns, which brought the self-resonance of xfmr1 from 25.7 to 16.9 GHz in the model.
     - tests/test_spiral.py, against Magic runs of two and three lines at 2 to 8 um and of the whole xfmr1 metal. The whole spiral reads 20.5% below Magic because the model also shields 45 degree edges, which Magic does not; that test stays as a listed miss, and the same comparison with Magic's straight-edge rule passes within 5%.
   * - 4
     - The current is set at tt, where the plan sizes gain at ss_hot
     - low
     - From tt to ss_hot the stage 1 transconductance falls 0.85 dB, of which 0.48 dB is winding loss, which the ss_hot derating does not list. The stage sizing of build step 3 must be done at ss_hot with a line for transformer loss. Not built yet.
     - spec:gain at ss_hot, pending (build step 4).
   * - 5
     - Less margin in the supply current
     - low
     - With the cascode loss in stage 2 as well, the block comes to about 8.5 mA at tt against the 9.2 mA ceiling, so 0.7 mA is left for the IIP3 trade. It still passes.
     - spec:supply_current, pending (build step 4).
   * - 6
     - The wrong-turns-ratio fault was defined for unity coupling
     - low
     - With k = -0.54 a 1:1 transformer gives S11 of -6.9 to -8.2 dB at tt, so the fault still fails the row, with as little as 0.8 dB of margin. The fault names tap 5 of xfmr1, where the spiral model gives sqrt(L_a / L_b) = 0.73 at k = -0.35, so the feedback ratio L_a / |M| falls from 3.84 to 2.07 and the input conductance rises past the match. Its unit test evaluates the general form at that tap's own coupling.
     - [[fault]] wrong_turns_ratio against stage1_s11, and tests/test_yin_bench.py (the planted tap fails S11 by at least 2 dB at every corner, the sized tap passes by at least 3 dB).
   * - 7
     - Long RF routes between 350 um spirals are in no model
     - low
     - Routes of 100 to 200 um add 0.07 to 0.16 nH, which moves the stage 1 transconductance by up to 0.6 dB. The floorplan must keep the routes short or carry them as segments, the same rule as case 2 of the second review. Fixed in stage 1: the drain spiral's leads reach the drain pads as segments of its model (238 um out and 101.6 um down), in place of the 262 um TopMetal2 straps of the first stage1 cell, which no model held. Not built yet for stage 2.
     - tests/test_stage1_layout.py and the yin bench on the extracted stage1 cell; spec:s11 and spec:yin_prediction, pending (build step 4).

Review of the stage 1 input changes
-----------------------------------

The changes of the stage 1 input work (the last section of doc/plan_changes.rst) were read against the specification and the plan by a reviewer who had only those documents. The reviewer ran a stage 1 half circuit in ngspice with the kit's models, kit MIMs, ideal coupled windings at the extracted xfmr1 values (2.89 nH, 0.70 nH, k -0.56, loss set by the bench's Q) and a drain stand-in. The reviewer found sound: the cascode node rule (reading M1 at 0.55 V moves Yin by at most 1.3%, at ff_cold), the smoothness of S11 over the band (no peak between sample points), a positive input conductance up to 80 GHz, the 5 kohm bias resistor (0.06 dB of noise figure) and a stage noise figure of 2.0 to 3.9 dB.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The first planted tap failed S11 by losing the coupling
     - high
     - The first patch named tap 6, whose windings couple by only -0.074, so the input conductance fell (7.2 mS against 14.5 mS at tt in the reviewer's run) instead of rising as a low ratio makes it. Whether it failed at all depended on about 0.6 nH of tap lead. The reviewer also found that at k = -0.56 the match depends on n on both sides of its best point near 1.75 (n = 1.32 fails only at ff_cold, by 0.28 dB, and n = 2.5 fails at ss_hot with -8.7 dB), so the plan's statement that S11 barely depends on n above 1.5 does not hold. Fixed: the fault names tap 5 (sqrt(L_a / L_b) = 0.73, k = -0.35), whose gate conductance at 5.5 GHz rises to 21.3 mS against 15.0 mS at tt in the general form. The budget search of build step 3 must hold S11 over its choice of ratio at every corner.
     - [[fault]] wrong_turns_ratio against stage1_s11 (-6.76, -7.48 and -5.85 dB at tt, ss_hot and ff_cold in the fault run on the stage1 cell at commit 9c4d28c) and tests/test_yin_bench.py, which also requires the planted windings to couple by more than 0.3 and the gate conductance to rise by more than 20%.
   * - 2
     - The prediction reads the core's wiring capacitors from the netlist it is held to
     - medium
     - Without them the general form misses the extracted bench by 14.2% at tt, so stage1_yin_error_pct passed only with the extraction's capacitors back-annotated, and the sizer had no such figures before a layout existed. Fixed for stage 1 in another way than the case asked: the sizer draws the stage1 cell itself for the design it searches, extracts it with Magic and writes the wiring of one half circuit into the sizes ([stage1_wiring]). Its amplifier model and the general form of the yin bench both take the wiring from there, and the post script reports how far the simulated cell's wiring lies from it (0.07 fF at tt). No estimate from geometry alone was built, because the sizer can draw and extract the cell in about 5 s. Stage 2 has no cell yet.
     - stage1_yin_error_pct (3.17, 3.60 and 2.31% on the extracted stage1 cell at commit 578ec8f), tests/test_size.py (the written wiring within 1 fF of a new extraction of the cell) and tests/test_yin_bench.py (the amplifier model within 10% and 1 dB of the bench at tt).
   * - 3
     - The prediction margin was given at tt only
     - medium
     - The yin bench and the general form run at every corner, each with the corner's MIM and rppd models, rmetal, temperature and device table. No change was needed.
     - stage1_yin_error_pct at the three corners: 3.17%, 3.60% and 2.31% on the extracted stage1 cell (doc/stage1_input.rst).
   * - 4
     - The 5 ohm rppd in series with Cb had no stated purpose
     - low
     - The reviewer's run, with winding losses scaled from the bench's Q, kept the input conductance positive without it and found that it costs 0.5 to 0.7 dB of S11 and about 0.25 dB of gain. The general form with the spiral model's own ladders at ff_cold gives -0.91 mS at 0.81 GHz without the resistor and +0.24 mS with it, at tt +0.02 mS without it. The resistor stays, and doc/stage1_input.rst gives this reason.
     - stage_yin_low at the three corners on the extracted cells.

Review of the two-stage budget
------------------------------

The changes of the two-stage budget (the last section of doc/plan_changes.rst, in its first form with a 3.75 pF interstage capacitor, 510 um drain spirals and 9.05 mA) were read against the specification and the plan by a reviewer who had only those documents. The reviewer built a stand-in of the whole amplifier in ngspice with the kit's transistors, rppd and cap_cmim, ideal coupled inductors with loss from the stated Q, and a replica bias, and ran its cases on it. The reviewer found sound: the headroom of both cascode nodes, the MIM areas, the 4 kohm rppd and the mu it gives at 0.1 GHz, the differential mu on a 10 MHz grid up to 60 GHz, the self-resonance of the new spirals, IIP3 on a 3:1 slope and S11. The design was then searched again with the fixes of cases 1 and 6, which gave the values that doc/budget.rst now holds.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The ripple margin is smaller than the parasitics the budget left out
     - high
     - The kit's cap_cmim model leaves out its Metal5 bottom plate (about 23 fF on a 3.75 pF MIM), and a 200 um route to a drain spiral adds about 20 fF. In the reviewer's stand-in the plates raised the worst ripple from 1.15 to 1.70 dB and plates with 20 fF per drain to 2.46 dB, and 25 fF per drain adds 0.63 dB at ff_cold. Fixed: the model and the confirmation deck carry every bottom plate from the kit's Magic extraction rules, with the plate of each MIM on a stated side, and the search holds every row also with 30 fF more at each drain. The chosen design reads 1.44 dB of ripple at ss_hot with that allowance. Stage 1's own routes are now carried as segments and its wiring enters the model from the drawn cell. Not fixed yet: the routes of stage 2 and between the stages.
     - design/ifamp.sizes.toml [budget] (margins over both evaluations), tests/test_budget_confirm.py (the deck with the plates meets every margin at the three corners).
   * - 2
     - The stability row cannot see a common-mode oscillation
     - high
     - The cascode gates of each stage share one decoupled node, a virtual ground in differential mode, so sparam.mu_min sees no inductance in its decoupling. With 0.2 nH in that path the reviewer's common-mode mu fell to 0.80 to 0.91 at 20 GHz and -0.77 at 22 GHz. 50 ohm gate stoppers cured that case but took the differential mu at ff_cold to 1.018. Not fixed yet: the cascode gate's decoupling is drawn in the stage 1 cell (a 2 pF MIM below the vss bus, joined to the vcas line by a 4 um TopMetal1 strap), and the whole block's sparam bench (build step 4) must add a common-mode stability row from 0.1 to 40 GHz with the decoupling's loop inductance, and a start-up transient with a common-mode kick.
     - Open, named in the pending reason of spec:stability.
   * - 3
     - The breakdown claim holds only near the test level
     - medium
     - In the reviewer's stand-in at ff_cold the output drain peaks at 2.16 V at -20 dBm per tone and the cascode's Vds at 2.03 V at -15 dBm, past the 2.0 V breakdown and the kit model's 1.5 V drain-source range. The plan states no input that the block must survive. Not fixed yet: the whole block's benches (build step 4) must state that input level and hold the drain and Vds peaks at ff_cold in a transient.
     - Open for build step 4.
   * - 4
     - A decade sweep misses the 6 GHz band edge
     - medium
     - `ac dec 100 5G 6G` ends at 5.874 GHz, and the worst S11 and, with detuned tanks, the least gain sit at 6 GHz. Every band figure of the project's benches comes from a linear sweep that holds both edges (benches/yin.sp, lucidband/confirm.py with 101 points from 5 to 6 GHz and 399 from 0.1 to 20 GHz), and the model's band and wide sweeps hold both ends. The least gate conductance of the yin bench is read from 0.1 to 6 GHz on a decade sweep from 0.1 to 10 GHz, and it is least at its first point.
     - tests/test_budget_confirm.py and tests/test_yin_bench.py hold the first and last frequency of the sweeps.
   * - 5
     - The supply-current margin against mismatch is thin
     - low
     - With replica stacks and the kit's mismatch models the reviewer found a block sigma of 0.26 to 0.29 mA, so a set of 20 samples passes 10 mA with a chance of 0.3 to 0.9% per corner at 9.05 mA and 2.4 to 4.8% at 9.2 mA, and asked for a 9.0 mA ceiling. With the route allowance of case 1 the search found no design under 9.0 mA that holds gain and ripple (it stopped 0.21 dB and 0.11 dB short), so the ceiling stays at 9.2 mA and the chosen design draws 9.15 mA. Not fixed: the op bench's 20 samples will show it, and the budget must take current back if they fail.
     - spec:supply_current with 20 samples (build step 4), pending with this reason.
   * - 6
     - The winding rule is close and loosely worded
     - low
     - The stage 2 gate winding of 3.62 nH at DC is about 3.95 nH at 5.5 GHz, and a drain spiral is 4.4 nH from LA to LB. Fixed: the search holds every winding at or below 4 nH at DC and at 5.5 GHz in the model, and each half of a centre-tapped spiral counts as one winding. The study's 290 um stage 2 transformer reads 4.15 nH at 5.5 GHz and is refused, so the search starts at 280 um (3.88 nH).
     - lucidband/budget.py spiral_fits, tests/test_amplifier.py.

Review of the stage 1 layout changes
------------------------------------

The changes of the stage 1 layout (the last section of doc/plan_changes.rst, in its first form at commit 9c4d28c, before the cascode gate network and the finger tables) were read against the specification and the plan by a reviewer who had only those documents. The reviewer ran a stage 1 half circuit in ngspice with the kit's transistors at 192 um and 2.37 mA, the extracted xfmr1 values as ideal coupled windings with loss from their Q, the 4 pF input MIM, Cb with its rppd, the bias rppd and an ideal drain tank, and added route inductances to it. The reviewer found sound: carrying the drain routes as segments of the drain spiral, the wiring from the drawn cell in the model without counting the MIM plates twice, the 4 pF input capacitor (noise figure unchanged in that run, 2,640 um2 against the kit's 5,625 um2), the pair steps of the search while they stay bounded and deterministic, moving the tuning and decoupling MIMs out of the marker, the resistance of the TopMetal1 leads (about 0.5 ohm), the 9.15 mA supply and the cascode node of about 0.6 V at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The vss path between the two transformer taps is in no model
     - high
     - In differential mode the whole tap current of each side flows to the other tap. The taps are 590 um apart and meet only through the 4 um vss bus between the rings, about 0.26 nH a side as straight bars along the drawn path. The extraction holds no wire inductance, so no bench sees it. On the extracted stage1 cell of commit 578ec8f with 0.26 nH inserted between each tap and vss, the yin bench reads S11 of -10.18, -9.77 and -10.82 dB and a stage gain 1.5 to 1.7 dB lower at tt, ss_hot and ff_cold (a probe run). The reviewer's half circuit lost about 2 dB of S11 per 0.1 nH. Not fixed: the floorplan must join both taps at one point, for example with the transformers turned so that their pin edges face each other across the 150 um between them, and carry what remains as segments.
     - tests/test_yin_bench.py test_stage_holds_its_rows_with_the_route_inductance, a listed miss, and the pending reasons of spec:s11 and spec:gain.
   * - 2
     - The cascode gates reach their decoupling through a long line
     - high
     - Each cascode gate reached the 2 pF MIM at the centre through 232 um of 1 um Metal3, about 0.29 nH. In the reviewer's two-port 0.25 nH took the least mu to 0.71 and |S22| to 1.22 near 20 GHz. On the extracted cell with 0.29 nH in each gate path the stage's least mu fell from 0.99 to 0.52, 0.55 and 0.46 at tt, ss_hot and ff_cold (probe run). A MIM beside each gate alone made it worse (mu of -0.12 with 1 pF), because it resonates with the line. Fixed: each cascode gate has its own 1.6 pF MIM beside its pad, 12 um of Metal3 away (about 4 pH), and reaches the shared vcas line through a 400 ohm rppd, which damps the line. The amplifier model, the general form and the confirmation deck carry this network. The stage alone now reads mu of 1.002, 1.004 and 0.997, and 1.000, 1.001 and 0.994 with the 4 pH in place. A first trial of the network missed the Yin row (10 to 11%), because the device tables then read Cgd 15% low (case 5). A trial that added the transcapacitance Cdg - Cgd to the models did not explain that miss and was not kept. Stage 2 must be decoupled the same way.
     - stage1_mu at the three corners, and the listed miss in tests/test_yin_bench.py, which inserts the estimated gate-line inductance.
   * - 3
     - Stage 2's drain spiral is modelled with leads its floorplan will not have
     - medium
     - On stage 1 the leads took the differential inductance from 2.14 to 2.25 nH a side, about 19 fF of tank capacitance, most of the 30 fF allowance. Not fixed: stage 2 has no floorplan yet. When it is drawn its leads must enter the search as stage 1's do.
     - spec:gain and spec:ripple, pending (build step 4).
   * - 4
     - The model ignores the coupling between spirals
     - medium
     - The reviewer's filament estimate gives k of about -0.01 between the drain spiral and a transformer, and -0.014 between the two transformers, a feedback of a few tenths of a dB with unknown phase. The spirals keep 0.4 of the smaller outer size apart (tests/test_stage1_layout.py). Not fixed. A trial computed the mutual inductance between the paths of two placed spirals from the partial inductances of their segments. Between the open paths the leads dominate: for two 300 um spirals 10 mm apart it gave +14 fH against the -1.6 fH of two closed dipole loops, so a coupling figure needs the return path of each loop, and the trial was not kept.
     - Open.
   * - 5
     - Little margin on the Yin prediction
     - medium
     - The general form and the amplifier model were within 8.4% of the bench at ss_hot against the 10% limit. The reviewer found that the cascode node does not explain it (0.47% of |Yin|). Fixed: the device tables were made from the kit's 60-finger instance with pre_layout = 1, while the extracted cell holds 64 separate fingers with their drawn junction areas and pre_layout = 0, whose Cgd reads about 15% higher (92.5 against 78.8 fF for M1 at tt). The tables are now made from one drawn finger, and the confirmation deck draws its devices the same way. The distance fell to 3.17, 3.60 and 2.31%.
     - stage1_yin_error_pct at the three corners, tests/test_budget_confirm.py.
   * - 6
     - TopMetal1 leads under TopMetal2 turns
     - low
     - The sideways runs of the drain spiral's leads lie 73.6 um below the turns and cross no turn, so there is no such overlap. The self-resonance of drain1 on its bench is 17.5 to 17.7 GHz (doc/drain1.rst).
     - drain_srf on drain1.
   * - 7
     - The drain spiral's longer marker and LVS
     - low
     - drain1 and stage1 pass lvs and the kit deck reads d = 442 um as before, because the pins stay a width inside the turns' extent.
     - `signoff run signoff/ifamp.toml` on commit 9c4d28c, tests/test_spiral_layout.py (deck values with and without spread).
   * - 8
     - Records not rerun after the changes
     - low
     - The fault run was repeated on the chosen design of commit 578ec8f (-6.92, -7.64 and -6.01 dB), and the yin bench's stand-in is its chosen 0.5 pF with 124 ohm (design/ifamp.params.sp).
     - [[fault]] wrong_turns_ratio.
   * - 9
     - Whole-block figures and the search's terms
     - low
     - doc/budget.rst gives the figures per corner with and without the allowance, defines the scaled margin, and states the bound of three searches on a moved wiring.
     - design/ifamp.sizes.toml [budget].

Review of the cascode gate network and the finger tables
--------------------------------------------------------

The newest points of the stage 1 layout changes (the device tables from one drawn finger, the cascode gate network, the pair and tuning steps of the search and the chosen design of commit 578ec8f) were read against the specification and the plan by a second reviewer who had only those documents. The reviewer ran a device deck of M1 in four forms and a stand-in of the stage 1 half circuit in ngspice with the kit's transistors, ideal MIMs and rppds and ideal coupled windings at the extracted xfmr1 values. The reviewer found sound: the per-gate MIM and rppd topology (mu of 1.000 or more with an ideal return), the rppd's noise (its corner with 1.6 pF is near 250 MHz), tables made in the form the extraction holds, the pair steps, the step from no tuning MIM to the least one, and that the cascode isolates Yin from the interstage value.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The local MIM's return inductance sets the stage's mu
     - high
     - In the reviewer's stand-in the least mu was 0.998, 0.861 and 0.694 with 0.1, 0.2 and 0.29 nH in series with each gate MIM, and the 400 ohm rppd gave no damping there. A 20 ohm rppd in series with each gate MIM gave 1.047 or more from 12 to 20 GHz with 0.2 nH, at 0.2 dB of S21 and 1 dB of S11. In the cell the MIM's bottom plate lies on the vss bus beside its own ring, so its return runs through the ring and the tap of its own half, not between the halves; its inductance is not yet estimated. Not fixed: the series rppd and an estimate of the return path are the next step for the stage, whose own mu is 0.997 at ff_cold.
     - stage1_mu (printed), spec:stability, pending.
   * - 2
     - The chosen design's figures and the scaled margin
     - medium
     - doc/budget.rst lists the model's and the deck's figures per corner for every row, with and without the route allowance, and defines the scaled margin: each row's margin divided by its scale (1 dB for gain, S11, noise figure and IIP3, 0.5 dB for ripple, 0.02 for mu, 0.2 mA for the current), the least of them taken. The 0.27 of the chosen design is the current's 0.054 mA under 9.2 mA. The last section of doc/plan_changes.rst now points there.
     - design/ifamp.sizes.toml [budget].
   * - 3
     - The tables hold only while the extraction keeps the fingers apart
     - medium
     - The kit's fringe term is divided by the finger count, so one 64-finger instance at pre_layout = 0 reads Cgd of 54.4 fF against 92.0 fF for 64 single fingers. Fixed: a test holds every transistor of the extracted stage1 cell to one 3 um finger with pre_layout = 0, and most of them to the inner finger's junction areas that the tables take.
     - tests/test_yin_bench.py test_extracted_devices_are_the_fingers_the_tables_are_made_from.
   * - 4
     - pre_layout = 0 assumes Magic holds the gate-to-contact capacitance
     - medium
     - With pre_layout = 1 the single finger reads Cgd 115.7 fF against 92.0 fF, and the reviewer's stand-in lost 1.0 dB of S21 and 1.5 dB of S11. The 3.2 to 3.6% agreement of the models with the bench rests on the same device cards on both sides, so it shows consistency, not accuracy. signoff's own extraction also sets pre_layout = 0. Not fixed: Magic's capacitance of one drawn finger has not been compared with the kit's pre_layout allowance, and the confirmation deck has not been run with pre_layout = 1 as a sensitivity case.
     - Open.
   * - 5
     - Parasitics alone set the stage 1 tank
     - medium
     - With no tuning MIM on stage 1, the device and wiring capacitance set the tank's centre, and each of the finger junctions and the 30 fF allowance moves it by about 4%. The tables take the inner finger's junction areas as Magic reads them (ad = as = 0.57 pm2, pd = ps = 3.38 um). The layout keeps the place for a tuning MIM beside each drain pad, which the search can take again. Not fixed: gain and ripple have not been run with those shifts.
     - spec:gain and spec:ripple, pending.
   * - 6
     - Common mode is not covered by the mu row
     - medium
     - The pair has no tail, and the cascode gates share vcas through 400 ohm a side in common mode. Not fixed, the same case as case 2 of the review of the two-stage budget.
     - Open, in the pending reason of spec:stability.
   * - 7
     - The stage 2 stand-in in the stage 1 bench
     - low
     - The bench uses the chosen 0.5 pF with 124 ohm (design/ifamp.params.sp). The reviewer found that 0.5 against 1.25 pF moves Yin by at most 1.4%.
     - stage1_yin_error_pct.
   * - 8
     - The 2 kohm output shunt
     - low
     - The search chose 2 kohm, which costs at most 0.42 dB of gain, about 0.2 dB more than 4 kohm, for mu of 1.037 or more over the sweep. No change.
     - spec:gain and spec:stability, pending.

Review of the damped cascode gate MIMs
--------------------------------------

The change that put a damping rppd in series with each cascode gate MIM (the last section of doc/plan_changes.rst, in its first form with the commit not yet named) was read against the specification and the plan by a reviewer who had only those documents. The reviewer ran DC runs of the kit's rppd and transistors and a stand-in of the stage 1 half circuit in ngspice from 0.1 to 20 GHz, with the kit's transistors, xfmr1 as ideal coupled windings with loss from its Q, an ideal drain tank and the cascode gate network with an inserted return inductance. The stand-in read S11 about 4 dB better than the project's bench, so only its trends count. The reviewer found sound: damping the MIM by a series resistor, its noise (0.03 to 0.04 dB at tt in the stand-in), choosing the value by the search's margins, and running the tap path as a probe.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The vss path between the taps uses up the S11 and gain margins
     - high
     - The stage's S11 moves about 0.8 dB per 0.1 nH of tap path at ss_hot, and 1.7 to 1.9 dB of stage gain goes with the estimated 0.26 nH. If that loss carries into the block, its least gain falls from 17.07 to about 15.2 dB. Not fixed. The taps lie on the pin edges of two transformers whose turns keep 150 um apart. Widening the bus helps only logarithmically, and a TopMetal2 strap from tap to tap would meet the source pads' via stacks. The kit's deck reads a turned spiral (plan changes, last section), so the pin edges could face each other, but the cores would then sit at the transformers' mid-height and the drain spiral's leads would run about 300 um along the transformers' inner turns, a coupling that no model holds. With all three estimated routes the stage reads S11 of -9.69 dB at ss_hot. Stage 2's floorplan must bring its taps together from the start. Later fixed by the stage 1 return paths (section Review of the stage 1 return paths, case 14).
     - The stage 1 rows on the new extraction and [[fault]] long_tap_return (section Review of the stage 1 return paths).
   * - 2
     - The damping value is chosen against a return inductance that was never estimated
     - high
     - The reviewer's stand-in read a least mu of 1.013, 0.997 and 0.945 with 10 ohm and 0.1, 0.2 and 0.3 nH at ff_cold, and 1.062, 1.056 and 1.021 with 20 ohm. Fixed in part: the return path is now estimated as straight bars, about 0.07 nH, and the stage reads 1.011 or more with it, the tap path and the gate line in place. 15 ohm read 1.027 or more, but left the confirmation deck's S11 at -11.83 dB at ss_hot, and -11.94 dB with 5 pF at the input, above the -12 dB that tests/test_budget_confirm.py holds the deck to, so 10 ohm stays. The reviewer's MIM from gate to gate needs both gates close together, while here they are about 460 um apart, the 0.29 nH line of case 2 of the review of the stage 1 layout changes.
     - Since the stage 1 return paths, each cascode gate MIM returns to the tap junction on a 2.6 pH strap, and tests/test_yin_bench.py test_stage_holds_its_rows_with_the_short_routes holds mu with the cascode gate lines inserted.
   * - 3
     - Common-mode stability is not checked
     - high
     - The pair has no tail, and inductance shared by both halves counts twice in common mode. In the reviewer's common-mode stand-in, with assumed shared returns of 0.1 to 0.2 nH, 10 ohm read a least mu of 0.912 at ff_cold, 20 ohm 1.034 and 30 ohm 1.060, and the shared return of the gate MIMs drove it. Not fixed: the shared returns are set by the block's supply and ground network off the cell, which build step 4 draws. A common-mode bench belongs to the whole block.
     - Open, in the pending reason of spec:stability.
   * - 4
     - Sign-off cannot see any wire inductance
     - medium
     - Magic extracts R and C only, so the sign-off rows pass without the tap path and the MIM's return. Fixed for the routes that leave a spiral pin by the route extraction (section Review of the stage 1 return paths); short routes stay out, each bounded.
     - The stage 1 rows on the extracted cell; tests/test_yin_bench.py for the short routes.
   * - 5
     - The MIM's top plate counted to vss
     - low
     - The stated reason was wrong: the plate lies 10 ohm from the gate and one MIM from vss. Magic finds only its bar's capacitance to vss and 3 fF to its gate across the rppd, and none to the drain, so the count changes nothing the model reads. The comment now says so.
     - tests/test_predict.py test_capacitor_to_a_cascode_mim_plate_counts_to_vss.
   * - 6
     - The 10 ohm rppd at the corners
     - low
     - The reviewer's kit runs read 10.00, 10.53 and 9.51 ohm at tt, ss_hot and ff_cold, and about a third of it is the heads. The amplifier model and the confirmation deck take the kit's value at each corner, and the yin bench holds the drawn rppd. No change.
     - stage1_mu at the three corners.
   * - 7
     - Noise of the damping rppd
     - low
     - 0.03 to 0.04 dB at tt in the reviewer's stand-in. The model's noise figure is 4.00 dB at ss_hot. No change.
     - spec:nf, pending.
   * - 8
     - Turned spirals and the kit's deck
     - medium
     - Tried on xfmr1 only, at five orientations. The deck's terminal order on a turned spiral may come from a tie-break. The stage 1 return paths turned the drain spiral, and signoff's lvs passed it at all four sideways orientations (section Review of the stage 1 return paths, case 16).
     - signoff lvs of stage1.
   * - 9
     - Placeholders and missing block figures
     - medium
     - The commit is now named, doc/budget.rst gives the block's figures per corner from the model and the deck with and without the route allowance, and the probe configurations are stated. Stage 2's cascode gates are AC ground in the model until stage 2 is drawn. The 4 kohm output shunt gives a least mu of 1.032 over 0.1 to 20 GHz in the model.
     - doc/budget.rst.

Review of the stage 1 return paths
----------------------------------

Finding 14 of the plan's review showed that stage 1 as first drawn sent each side's tap current through the two 0.4 um Metal1 edges of its ring and 229 um of bus to the centre, and that the extraction held none of it. A second calculation from the GDS (partial inductances from Grover's and Ruehli's closed forms and the kit's sheet resistances, written apart from the project's model), inserted into the extracted cell and run on the yin bench, gave:

.. list-table::
   :header-rows: 1

   * - Netlist
     - S11 max, tt / ss_hot (dB)
     - least stage gain (dB)
     - least mu
   * - extraction as then signed off
     - -12.04 / -11.73
     - 11.66 / 10.96
     - 1.049 / 1.051
   * - route inductance and resistance of the second calculation
     - -8.04 / -7.25
     - 6.48 / 5.32
     - 0.928 / 0.940
   * - taps joined at one point, other routes as drawn
     - -12.54 / -12.05
     - 11.81 / 11.12
     - 1.055 / 1.063

The floorplan was drawn again around the return paths and the extraction now carries each route that leaves a spiral pin (doc/stage1.rst). The change to the floorplan was then read against the specification and the plan by one reviewer who had only those documents and a note of the change. The reviewer worked with hand calculations and a stand-in of the stage in ngspice with the kit's transistors and ideal coupled windings, whose absolute figures differ from the project's bench, so only its differences count.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 30

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - RF return through the guard ring and a long bus
     - high
     - The taps now meet at one point on the centre line after 60 um of TopMetal2 each, the rings tie to vss only at the junction's via stack, and each route that leaves a spiral pin travels in that spiral's inductor3 line with its resistance as a resistor. On the new extraction the stage reads S11 of -11.96, -11.56 and -12.44 dB at tt, ss_hot and ff_cold (`signoff run signoff/ifamp.toml` on the design of doc/stage1.rst).
     - spec:stage1_s11, stage1_yin_error_pct and stage_yin_low on the extracted stage1 cell at the three corners; [[fault]] long_tap_return, which puts the tap junction back at the far ends of a bus through the rings and fails stage1_s11.
   * - 15
     - Leads between a joined tap and its transformer lower the coupling
     - high
     - The transformers stand one above the other across a 120 um channel, so each tap lead is 60 um (32.0 pH) and the transformer reads k = -0.470 at DC against -0.510 alone. The two transformers couple by at most 1.44%, computed from the same segments.
     - tests/test_stage1_layout.py (coupling below 2%, tap path against a bar calculation); the sizer refuses a floorplan whose transformers couple by 2% or more.
   * - 16
     - A turned spiral and the deck's pin order
     - medium
     - The transformers keep their pin edges horizontal. The drain spiral is turned so that its pins face the channel, and signoff's lvs passed a trial cell of it at each of the four sideways orientations and failed one with LA and LC swapped in the schematic. The pins are drawn at exactly one x, so the deck's order comes from its tie-break on y.
     - signoff lvs of stage1; tests/test_stage1_layout.py reads back a spiral at each sideways orientation.
   * - 17
     - The junction's link to vss is common mode only
     - medium
     - The junction's 8 um via stack (3.7 pH) carries the taps' common-mode current and the returns of the cascode gate MIMs and the vcas MIM, which close at the junction. A common-mode bench prints the least mu at every corner.
     - stage1_cm_mu (printed); case R2 below stays open.
   * - R1
     - The drain spiral couples to the gate windings
     - high
     - The reviewer's stand-in, with a drain spiral of its own guess, moved S11 by up to 1.4 dB and Yin by 10% for a coupling of 1.44% a winding, and noted that the two gate windings add in the differential mode (about 2.0%). Checked on the real geometry instead: lucidband.coupled writes the extracted cell's spirals out as paths coupled by the whole partial inductance matrix, and with every coupling the stage's S11 moves by -0.07, -0.16 and +0.08 dB and its gain by at most 0.07 dB at tt, ss_hot and ff_cold. No change to the floorplan.
     - tests/test_coupled.py (the written-out spirals repeat the extraction, and with every coupling the rows hold and move by less than 0.5 dB).
   * - R2
     - Common-mode stability depends on the ground beyond the cell
     - high
     - With an ideal vss port the common-mode bench reads a least mu of 1.06 or more. Probe runs of it with an inductor between the vss port and the ground to which the source and load return read 0.79 at 30 pH and 0.04 at 100 pH at tt, as the reviewer's stand-in found. A 10 ohm resistor in series brought 100 pH back to 1.00 but left 0.82 at 300 pH. Not fixed: the block's ground network sets this inductance, and the resistor would carry the stage's 4.75 mA.
     - Open, in the pending reason of spec:stability; tests/test_cm_bench.py lists the 30 pH case as a miss.
   * - R3
     - The route extraction reads the same list as the layout code
     - medium
     - The extractor fails where a named route's metal is missing or stops short, but it does not trace the connectivity from each pin, so metal that carries RF current outside the list is not seen. The fault long_tap_return edits the list with the layout, as a designer would. Not fixed.
     - Open.
   * - R4
     - Routes neither named nor bounded
     - medium
     - doc/stage1.rst now lists every RF route with its inductance: the taps and drain routes in the extraction, and the gate line, the cascode gate line, the transformers' LA and LB stubs, the junction's via stack and the cascode MIM's return strap left out with their values. The drain spiral's vdd port stands on its own stub and the input ports on the MIM plates, so they have no route in the cell.
     - tests/test_yin_bench.py (short routes within their bounds, and the stage's rows with them inserted at ss_hot and ff_cold).
   * - R5
     - The mutual inductance of the collinear taps is left out
     - low
     - About 7 pH, which adds to each tap in the differential mode and subtracts in common mode, so no spiral line can carry it. The probe that inserts the short routes inserts it too, and the stage holds its rows.
     - tests/test_yin_bench.py test_stage_holds_its_rows_with_the_short_routes.
   * - R6
     - The drain route figures did not reconcile
     - low
     - The note's figures came from a first cut before the routes became a close pair. The chosen design's routes read 277.5 um, 0.500 ohm and 218.1 pH each, and the pair's mutual inductance is inside the drain spiral's own line, which adds 0.25 nH to its differential inductance.
     - design/ifamp.sizes.toml [stage1_routes]; `make xcheck`.
   * - R7
     - Route resistors at the typical sheet resistance
     - low
     - The reviewer's stand-in moved gain and S11 by at most 0.04 dB without rmetal and 0.07 dB with the skin effect. No change; doc/stage1.rst states it.
     - None needed.
   * - R8
     - The deck's order of a turned spiral's pins rests on a tie-break
     - low
     - The reviewer read the deck's code: it sorts pins by x, then y. The drain spiral's pins are drawn at exactly one x. No change.
     - signoff lvs of stage1.
   * - R9
     - The change and the plan's text disagree
     - low
     - The junction's via stack carries the MIM returns and ring ties as well as the taps, the channel is 120 um against about 100 um in the plan, and the drain spiral stands on the centre line rather than on the plan's grid. doc/plan_changes.rst records these against the plan.
     - None needed.
