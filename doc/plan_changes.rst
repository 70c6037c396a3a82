Changes to the plan from build steps 1 and 2
============================================

Building the stage 1 core and the stage 1 transformer moved some of the plan's numbers and added rules the plan does not state. Each change is listed with the run that made it.

Stage 1 core
------------

- M1 and its cascode are 64 fingers of 3 um (192 um) at 2.373 mA per side, where the plan budgets about 150 um at about 2.2 mA. The cascode's source conductance loads M1's drain and takes about 6% of M1's gm from the source current, and the drawn source wiring about 1% more. The sizer keeps M1 at gm/Id = 12 and raises the current until the extracted core reaches 26.7 mS at tt (design/ifamp.sizes.toml; core bench on the extracted core, 26.79 mS). Stage 1 then draws 4.75 mA at tt instead of 4.4 mA.
- The RF ports of the core end on via stacks to TopMetal2, where the spirals land.

Spirals
-------

- All three pins of every spiral sit on one edge of its inductor marker, in the x order LA, LC, LB. The kit's deck measures d from the extent edges of the marker that neither touch a pin nor meet such an edge, so pins on two or more sides read d = 0, which the sign-off refuses (trial runs of run_lvs.py on xfmr1 drawn with pins on three sides).
- The tapped spiral runs clockwise from the bottom flat of its outer turn and steps inward by 45 degree jogs on the bottom flat. A tap on a bottom flat drops straight to its pin; a tap a quarter turn away comes round the outside on TopMetal2.
- Each lead runs from the winding to a pin on the marker edge and is part of the spiral's segments, so the model and the extraction both carry it. A lead must be at least the space plus 1.5 widths long, so that the tap's TopMetal2 stub is read with the trace width.
- The oxide capacitance of each winding counts the fringe of its edges with the kit's Magic perimeter coefficients, shielded where an edge faces another turn as Magic shields it, and facing turns couple by the kit's sidewall coefficients. The extracted netlist holds each winding's substrate network explicitly, Cox to an inner node and Csi with Rsi from there to the substrate.
- The extractor reads each spiral back from the GDS by finding the geometry whose drawing equals the metal inside the marker, so the tap position and the ends come from the layout.

Stage 1 transformer
-------------------

- The model's search, held to an outer size of 350 um, chose 3 turns of 12 um TopMetal2 at 5 um space with the tap one turn from the inner end (xfmr1). L_a = 2.65 nH, L_b = 0.70 nH, n = 1.94 and k = -0.51 at DC (the model), and the bench on the extracted cell reads L_a = 2.89 nH, L_b = 0.70 nH, k = -0.56, Q_a = 12.4, Q_b = 9.6 and a self-resonance of 16.5 GHz at 5.5 GHz and tt.
- The coupling of a tapped planar spiral is about 0.5 in magnitude at every geometry the search tried. The plan's input-admittance line and its budget assume unity coupling.
- No geometry under about 250 um outer meets n = 2 with a 0.7 nH source winding. With six spirals on a 2 by 3 grid one outer size apart, the spirals alone span about 1.75 mm by 1.05 mm.

Changes from the stage 1 input work
===================================

Measuring the stage 1 input against the general form moved these points of the plan. doc/stage1_input.rst has the runs.

- The wrong-turns-ratio fault names tap 5 of the 12 quarter turns of xfmr1 instead of setting n = 1.0. No tap of the built geometry gives a ratio of exactly 1. Tap 6 comes nearest (sqrt(L_a / L_b) = 1.32) but leaves the windings coupled by only k = -0.074, so it would fail the match by losing the feedback rather than by its ratio. Tap 5 gives sqrt(L_a / L_b) = 0.73 at k = -0.35, and the input conductance rises past the match as a low ratio makes it. The patch carries a complete [xfmr1] table for that tap, because signoff holds the extracted spiral to the schematic's deck values before it simulates. Until the whole block's ac bench exists, the fault fails the project row stage1_s11 (-7.15 dB at tt on the extracted stage1 cell in the fault run) rather than spec:s11.
- The stage 1 input uses a 1.5 pF input capacitor and a 5 pF Cb as kit MIMs, a 5 ohm rppd in series with Cb, and a 5 kohm rppd as the bias resistor, each sized by runs of the kit's models. The bias resistor is 5 kohm at DC. At 5.5 GHz its substrate capacitance takes it to 4.72 - j1.15 kohm at tt, a run of the kit's model.
- The general form counts the stage 1 core's wiring capacitors, which it reads from the extracted netlist that the bench simulates. Without them it missed the extracted bench by 14.2% at tt, and with them by 5.2%.
- The row stage_yin_low is measured on the stage 1 half circuits, with cell stage1_core, until stage 2 joins the bench.
- The cascode node of the stage 1 core sits at 0.597 V at tt on the differential core bench, not at the 0.55 V that the sizer assumes, and it follows VDD at the other corners (0.464 V at ss_hot, 0.724 V at ff_cold). The sizer reads M1 at 0.55 V at every corner. The budget search of build step 3 must take the node per corner from the cascode's gate voltage and its Vgs with body effect.
- At the coupling of xfmr1 the match depends on the turns ratio on both sides of its best point, near sqrt(L_a / L_b) = 1.75 (review of the stage 1 input changes, case 1), so the plan's statement that S11 barely depends on n above 1.5 holds only at unity coupling.

Changes from the two-stage budget
=================================

The search of doc/budget.rst replaced the budget table of the plan with its own figures, confirmed by an ngspice deck of the whole amplifier at the three corners.

- Stage 2 uses a tapped spiral of 280 um, 10 um wide, four turns with the tap one turn from LB (L_a 3.62 nH, L_b 0.46 nH, k -0.43 in the model), where the study had 290 um, whose gate winding reads 4.15 nH at 5.5 GHz. M3 is 156 um (52 fingers of 3 um) at 1.95 mA per side, where the study had 180 um at 1.9 mA.
- Both drain spirals are the same centre-tapped spiral of 500 um, 12 um wide and two turns, 2.15 nH per side in differential mode. Stage 1's drains are tuned by 0.075 pF and stage 2's by 0.125 pF.
- The interstage capacitor is 1.25 pF, where the study had 2 pF, and the output capacitor 0.35 pF.
- The output carries a 4 kohm rppd from each output pin to VSS beside the series capacitor. Without it S22 approaches 1 below the band and mu falls to 1.00001 at 0.1 GHz. With it the least mu from 0.1 to 20 GHz is 1.026 in the model and 1.028 in the deck.
- The model and the deck carry the bottom-plate capacitance of every MIM, which the kit's cap_cmim model leaves out, and the search holds every row also with 30 fF more at each drain for the routes.
- The supply current at tt is 9.15 mA with 0.5 mA of bias share (4.75 mA in stage 1, 3.9 mA in stage 2).
- The least gain is 17.07 dB at ss_hot in the model and 16.95 dB in the deck, where the plan expected 17.2 dB, and 16.55 dB in the model with the route allowance. The greatest ripple is 1.47 dB at ff_cold in the model and 1.24 dB in the deck. Over the corners S11 is -12.6 dB or lower, the noise figure 3.6 dB or lower and IIP3 -7.3 dBm or higher in both.
- The search holds stated margins over the limits (gain 1.5 dB, ripple 0.5 dB, S11 3 dB, noise figure 1.5 dB, IIP3 3 dB, mu 0.02, current 0.8 mA under the limit) and writes its figures per corner into design/ifamp.sizes.toml.
- The stand-in for stage 2's input in the stage 1 yin bench is now the chosen interstage capacitor (1.25 pF) with 126 ohm, the real part of the chosen stage 2's gate admittance at 5.5 GHz and tt in the model.

Changes from the stage 1 layout
===============================

Drawing stage 1 whole (doc/stage1.rst) moved these points. The figures come from `lucidband size`, `lucidband budget --confirm` and the yin bench on the extracted stage1 cell at commit 578ec8f, unless a step names another.

- The drain spiral's LA and LB leads drop straight from the turns and then run sideways on TopMetal1, 73.6 um below the turns and clear of them, to pins over the two drain pads, 241 um either side of the centre and 101.6 um below the turns. The route from each drain to its spiral is therefore part of the spiral's segments, so the model, the schematic and the extraction all carry it, and no strap joins a drain to its load. The chosen 510 um spiral, 14 um wide, reads 1.48 nH a half with k = -0.49 in the model. The drain spiral cell drain1 draws the same spiral with the same leads.
- The drain pads fix the spread, so the drain spiral cannot be smaller than about 500 um while its pins stay within the turns' extent, and its marker must stay clear of the gate networks, which holds it to 530 um. The budget search holds every stage 1 drain spiral it tries to these rules.
- The sizer draws the stage1 cell for the design it starts from, extracts it with Magic, and adds the wiring capacitance of one half circuit (averaged over both sides) to its amplifier model and to the confirmation deck. The extraction then holds the bottom plates of the input MIM and Cb, so the model adds no plate of its own for them. The sizer draws the cell again for the chosen design and searches again from it if any capacitor moved by more than 1 fF, at most three times. Without the wiring, the model read S11 3.2 dB better than the bench (commit 9c4d28c).
- The input capacitor is 4 pF, where the budget's study point had 1.5 pF. With the cell's wiring, 1.5 pF left the stage at -10.2 dB of S11, because the input reads about 64 - j26 ohm and the series capacitor adds to the negative reactance. A scan of the general form with the cell's wiring gave -10.7, -11.8, -12.5, -13.0, -13.7 and -14.1 dB at tt for 1.5, 2, 2.5, 3, 4 and 5 pF (commit 9c4d28c). At 1.5 pF the budget search could not meet its S11 margin.
- The device tables are made from one 3 um finger with its drawn junction areas and pre_layout = 0, as the extraction holds the devices. The kit's 60-finger instance with pre_layout = 1 read Cgd about 15% lower, and with it the general form stood 6.65, 8.35 and 3.95% from the bench. Now the general form and the amplifier model stand 3.17, 3.60 and 2.31% from it, and the model's stage gain within 0.07 dB.
- Each cascode gate of stage 1 has its own 1.6 pF MIM beside its pad and reaches the shared vcas line through a 400 ohm rppd. A line of 232 um from each gate to one decoupling MIM left about 0.29 nH between the gate and its AC ground, which took the stage's mu to about 0.5 in a probe run. The models and the confirmation deck carry the network, and the stage alone reads mu of 1.002, 1.004 and 0.997.
- Where no single step improves the least margin, the budget search also tries every pair of steps on two different knobs, because gain and ripple form ridges that single steps cannot follow. A tuning step now leads from no MIM to the least MIM, where it stuck at none before. The search stopped after 504 of its 2000 evaluations at a least scaled margin of 0.27.
- doc/budget.rst lists the chosen design's figures per corner, from the model and the confirmation deck, with and without the route allowance. The least scaled margin is the least of each row's margin divided by its scale (1 dB for gain, S11, noise figure and IIP3, 0.5 dB for ripple, 0.02 for mu, 0.2 mA for the current), here the current's 0.054 mA under 9.2 mA.
- The chosen design has no tuning MIM on stage 1 and a 510 um, 14 um wide drain spiral. Stage 2 has a 270 um transformer (four turns, tap at quarter 12), a 530 um drain spiral 12 um wide tuned by 0.1 pF, a 0.5 pF interstage capacitor and M3 of 156 um at 1.95 mA. The output has 0.4 pF and a 2 kohm shunt, which the search chose for mu at 0.2 dB more loss than 4 kohm. The supply current stays at 9.15 mA. The stand-in for stage 2's input in the stage 1 yin bench is 0.5 pF with 124 ohm.
- The vcas decoupling MIM is now below the vss bus between the transformers, and a tuning MIM, where there is one, sits beside its drain pad on the bus, because the drain spiral's marker now reaches down to the pads.
- The vss path between the two transformer taps, about 0.26 nH a side along the 4 um bus, is in no model and no extraction. The floorplan does not yet put the common VSS point at the taps (the note Design review, section Review of the stage 1 layout changes, case 1).

Changes from the damped cascode gate MIMs
=========================================

The stage 1 cell's cascode gates were decoupled by MIMs that nothing damped. These points moved when a damping rppd joined each of them. The figures come from `lucidband size`, `lucidband budget --confirm`, `signoff run signoff/ifamp.toml` and probe runs of the yin bench on the extracted stage1 cell at commit 20d1315, unless a step names another.

- Each cascode gate now reaches its own 1.6 pF MIM through a 10 ohm rppd (20 by 0.5 um) in series, and the shared vcas line through the 400 ohm rppd as before. Without the damping, the stage alone read a least mu of 0.996 at ff_cold, and 0.93 with 0.1 nH in the MIM's return path (probe runs on commit 578ec8f).
- The MIM's return path to its transformer's tap, along the bus, across the ring and over the strap, is about 0.07 nH as straight bars, leaving out the stretch under the MIM. With it, the tap path and the gate line inserted, the stage reads a least mu of 1.019, 1.021 and 1.011 at tt, ss_hot and ff_cold.
- 15 ohm (22 by 1 um) gave a least mu of 1.027 with the same three routes, but the confirmation deck then read S11 of -11.83 dB at ss_hot, and -11.94 dB with a 5 pF input capacitor, against the search's -12 dB, so 10 ohm stays. 20 ohm left the search short of its S11, gain and ripple margins by 0.16, 0.18 and 0.09 dB.
- The MIM's top plate is a net of its own (vmp, vmn). The sizer counts wiring capacitors to it to vss. Magic finds only its bar's capacitance to vss and 3 fF to its gate across the rppd.
- The budget search chose again: a 530 um, 10 um wide stage 1 drain spiral (1.69 nH a half at DC, k = -0.51), a 260 um stage 2 transformer, M3 at 1.9 mA, a 530 um, 14 um wide stage 2 drain spiral tuned by 0.075 pF, and 0.45 pF at the output with a 4 kohm shunt. The supply current at tt is 9.05 mA. The search stopped after 330 evaluations at a least scaled margin of 0.27, set by S11 and ripple together. The deck's S11 at ss_hot is -12.002 dB.
- The stage alone reads mu of 1.049, 1.051 and 1.040, S11 of -12.04, -11.73 and -12.37 dB and a gain of 11.66, 10.96 and 12.52 dB at tt, ss_hot and ff_cold.
- With the estimated 0.26 nH a side in the vss path between the transformer taps, the stage now holds its rows: S11 of -10.10, -9.69 and -10.71 dB with all three routes, at 1.7 to 1.9 dB less gain. The path is still in no model or extraction.
- With the kit's pre_layout = 1 allowance on every finger on top of Magic's wiring, which counts the gate-to-contact capacitance twice and so bounds it, the stage reads S11 of -10.61, -10.64 and -10.45 dB and 0.25 to 0.35 dB less gain. For the 64 fingers of M1, Magic reads 8.4 fF from gate to drain and 9.4 fF from gate to source, and the kit's allowance adds 23.9 and 44.3 fF at tt (an operating-point run of one finger at 0.546 V and 0.55 V).
- The kit's LVS deck reads xfmr1 turned by 90, 180 and 270 degrees and mirrored about either diagonal with the same w, s, d and nr_r as upright, with the tap in the middle of its terminals (probe runs of run_lvs.py). The project's extractor does not read a spiral turned on its side, and no floorplan uses one.

Changes from the stage 1 return paths
=====================================

The stage 1 cell was drawn again so that the taps meet at one point and every route that carries RF current is in the extraction or bounded (doc/stage1.rst). These points moved against the plan. The figures come from `lucidband size` and `signoff run signoff/ifamp.toml` on the design that this change chose.

- The two transformers of stage 1 stand one above the other across a 120 um channel, pin edges facing, where the plan puts about one core width (100 um) between them side by side. The gate network of each half needs the half channel's height, with Cb and the input MIM 44 um tall. Each tap lead is 60 um, 32.0 pH, and the transformer reads k = -0.470 at DC with it.
- The drain spiral stands to the right of the transformers on the cell's centre line, turned so that its pins face the channel, rather than on the plan's 2 by 3 grid. Its LA and LB routes run as a close pair 276 um long to the drain pads, and travel in its inductor3 line.
- The junction's via stack carries the returns of the cascode gate MIMs, the vcas MIM and the rings' ties as well as the taps' common-mode current, where the plan gives it nothing else to carry. They close at the junction, and the stack is 3.7 pH.
- A route's resistance goes into the extraction as our own resistor from the kit's ITF sheet and via resistances, because Magic's resistance extraction names every labelled point of a net after the net. The resistors hold the typical sheet resistance, because signoff reads only a number as a resistor's value.
- The coupling between spirals is computed from the same segments. The plan holds it below 2%, which the two transformers meet (1.44% at most). The drain spiral couples to the two gate windings in series by about 2.0% in the differential mode, and its effect on the stage is held by a bench of the coupled netlist instead (lucidband.coupled).
- Stage 1 has no tuning MIM, whose return would not close at the taps, and the sizer's search offers none.
- A tap off a transformer's bottom flat now comes round the outside to the nearest pin column beside LA, rather than halfway between LA and LB, so that its pin stays clear of the core on LB. The chosen stage 1 transformer's tap is on a bottom flat and does not move. Stage 2's tap at quarter 13 does, and the search ran again with it.
- The budget search chose again with the new floorplan in its model: a 520 um, 14 um wide stage 1 drain spiral, a 250 um stage 2 transformer with its tap at quarter 13, M3 at 1.95 mA with a 0.75 pF interstage capacitor, a 520 um stage 2 drain spiral tuned by 0.1 pF, and 0.4 pF with a 2 kohm shunt at the output. The supply is 9.15 mA at tt. The search used its whole count of 2000 evaluations and ended at a least scaled margin of 0.087, set by gain and S11 together. The confirmation deck reads S11 of -11.81 dB at ss_hot against the model's -12.09 dB.
