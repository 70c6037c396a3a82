Two-stage budget
================

The budget of the IF amplifier is now set by one search over both stages at the real coupling of the spirals, and an ngspice deck of the chosen design confirms it at the three corners. Stage 1 stays as built (stage1_core, xfmr1 and the input parts of doc/stage1_input.rst), and its wiring is that of the drawn stage1 cell (doc/stage1.rst). The search chooses stage 2, both drain spirals, their tuning, the interstage and output capacitors and the stage 2 current.

Chosen design
-------------

From design/ifamp.sizes.toml, which `lucidband size` writes with the search (lucidband/budget.py) after sizing stage 1. Every spiral value is the project's lumped model, at DC unless a frequency is given.

.. list-table::
   :header-rows: 1

   * - Part
     - Stage 1
     - Stage 2
   * - transformer
     - xfmr1: 350 um, 12 um wide, three turns, tap at quarter 8
     - 250 um, 10 um wide, 5 um space, four turns, tap at quarter 13: L_a 3.20 nH (3.36 nH at 5.5 GHz), L_b 0.49 nH, k -0.21, sqrt(L_a / L_b) = 2.56, Q 11.4 and 7.5, self-resonance 19.3 GHz
   * - M1 and cascode, L = 0.13 um
     - 192 um (64 x 3 um) at 2.373 mA per side
     - 156 um (52 x 3 um) at 1.95 mA per side
   * - input capacitor
     - 4 pF
     - 0.75 pF from the stage 1 drain (interstage)
   * - Cb, series rppd, bias rppd
     - 5 pF, 5 ohm, 5 kohm
     - 5 pF, 5 ohm, 5 kohm
   * - cascode gate
     - its own 40 by 26.5 um MIM to the tap junction (1.6 pF) through a 10 ohm rppd, and a 400 ohm rppd to the shared vcas node
     - AC ground
   * - drain spiral, both sides
     - centre-tapped, 520 um, 14 um wide, 5 um space, two turns, 20 um leads and the stage1 cell's routes to the drain pads
     - centre-tapped, 530 um, 12 um wide, 5 um space, two turns, 20 um leads
   * - tuning MIM per side
     - none
     - 0.1 pF
   * - output
     -
     - 0.4 pF in series into 100 ohm per side, and a 4 kohm rppd from each output pin to VSS

The stage 1 drain spiral with its routes has L_a = L_b = 1.58 nH at DC with k = -0.45, so each side sees 2.29 nH in differential mode. The stage 2 drain spiral has 1.44 nH with k = -0.61, 2.33 nH a side. Cb and the input MIM of stage 1 are 44 um tall, to fit the half channel of the stage1 cell (75.6 and 60.5 um wide); the other MIMs are square cap_cmim sized from the kit's typical density.

The supply current at tt is 2 x (2.373 + 1.95) = 8.65 mA for the amplifier and 0.5 mA for the replicas and the DAC, 9.15 mA in all.

The amplifier model
-------------------

lucidband/amplifier.py solves the nodal equations of one half of the differential amplifier in numpy at every frequency. Each stage is the general form of doc/sgtxfb.rst: the transformer and the drain spiral as the spiral model's admittance matrices at the corner's temperature and rmetal, M1 and its cascode from the device table of the corner at the planned current and a cascode node of 0.55 V, and the MIMs and rppds at the corner. The device tables are made from one 3 um finger as the layout draws it and the extraction holds it (drawn junction areas and pre_layout = 0), because the kit's multi-finger instance reads Cgd about 15% lower than the drawn fingers. Stage 1's cascode gate reaches AC ground through its own MIM with the damping rppd in series, and through the feed rppd, as the stage1 cell draws them. A MIM takes the kit's area density of its corner, which one ngspice run of a 30 um square cap_cmim gives, and each rppd is the impedance that the kit's model gives over the sweep. The kit's cap_cmim model leaves out the capacitance of its Metal5 bottom plate to the substrate, so the model adds it at the MINUS terminal from the kit's Magic extraction rules (7.136 aF/um2 and 27.527 aF/um). The bottom plates face the pin of stage 1's input capacitor and the gate of the interstage capacitor, the LA side of each Cb, VSS for the tuning MIMs and the load for the output capacitor. The drain spiral enters as one side of its differential mode, Y11 - Y12 with the tap at AC ground.

Stage 1 also carries the wiring capacitors of the drawn stage1 cell, from Magic's extraction of the cell that the sizer draws for the design it searches ([stage1_wiring] in the sizes, about 351 fF on one half circuit, its cascode gate node and 62 fF of drain route to VSS included; a capacitor to the top plate of the cascode gate's MIM counts to VSS). They include the bottom plates of the input MIM and Cb, so stage 1 adds no plate of its own for those two. The sizer draws and extracts the cell again for the chosen design, and searches again from it if any capacitor moved by more than 1 fF, at most three times before it stops with an error. For the design of doc/stage1.rst the cells drawn after the first and second searches each differed by more than 1 fF from the one before, and the cell drawn after the third search did not. tests/test_size.py holds the written wiring to a new extraction of the cell within 1 fF.

- Gain is the load voltage over the pin voltage with 50 ohm at the pin and 100 ohm at the output, which is the differential gain into 200 ohm. S11 is against 50 ohm, the half of the 100 ohm source.
- The noise model is thermal noise 4 k T Re{Y} of every passive part at the corner's temperature, with the spirals as multiports (4 k T times the Hermitian part of their admittance), and channel noise 4 k T gamma gm with gamma = 1 for M1 and its cascode. Gate resistance noise, induced gate noise and flicker noise are left out. The noise figure takes the source at 290 K, and the load is noiseless.
- mu is the Edwards-Sinsky factor of the two-port from the pin to the output pin, with 50 and 100 ohm references, from 0.1 to 20 GHz.
- IIP3 is an estimate. Each device's gate-referred intercept sqrt(4 g1 / (3 g3)) comes from the curvature of gm in its table, and the voltage across each gate and source per volt at the pin weighs it. The four transistors' contributions add as the sum of their inverse squares, and the estimate leaves out the cascodes, the drain swing and the loop's own suppression of distortion. It is read at 5.5 GHz and converted to power available from the 100 ohm differential source.

The search
----------

The search starts from the differential study point (stage 2 transformer with four turns, the drain spirals at 500 um, 2 pF between the stages, 0.3 pF at the output) with a 2 kohm output shunt. The study's 290 um transformer reads 4.15 nH at 5.5 GHz in the model, so the search starts at 280 um. It moves one knob a step at a time: the outer size and width of each drain spiral and of the stage 2 transformer, its tap, the tuning of each drain, the interstage and output capacitors, the output shunt, and the stage 2 current with M3 kept at gm/Id = 12. Where no such step improves, it tries every pair of steps on two different knobs, because gain and ripple together form ridges that single steps cannot follow. A candidate must keep every winding at or below 4 nH at DC and at 5.5 GHz, each half of a drain spiral counting as one winding, and self-resonant at 12 GHz or above. Stage 1's drain spiral takes the routes that the stage 1 floorplan draws from its pins to the drain pads, and stage 1 gets no tuning MIM, for which the floorplan has no place.

Each candidate is evaluated at the three corners twice, as drawn and with 30 fF more at each drain, the allowance for the routes that no floorplan gives yet, from each drain to the next stage or the output (review of the two-stage budget, case 1). The search keeps the candidate that raises the least margin over all six evaluations, each margin divided by its scale, and stops when no move improves or after 2000 evaluations. It used its whole count of 2000 for the design of doc/stage1.rst.

.. list-table:: Margins the search holds
   :header-rows: 1

   * - Row
     - Held to
     - Reason
   * - gain
     - at least 16.5 dB at every corner
     - the model is held to the deck within 1 dB, and stage 2's routes are not drawn yet
   * - ripple
     - at most 1.5 dB
     - the deck has read up to 0.2 dB more ripple than the model
   * - S11
     - at most -12 dB
     - Yin is held to within 10% of the deck and of the stage 1 bench
   * - noise figure
     - at most 4.5 dB
     - the noise model's gamma is a round figure
   * - IIP3
     - at least -12 dBm
     - the estimate leaves out the cascodes and the loop
   * - mu
     - at least 1.02 from 0.1 to 20 GHz
     - below the band S22 approaches 1 behind the output capacitor; without the output shunt mu is 1.00001 at 0.1 GHz
   * - supply current
     - at most 9.2 mA at tt with the bias share
     - every mismatch sample must stay below 10 mA

Each margin is divided by its scale before the least is taken: 1 dB for gain, S11, noise figure and IIP3, 0.5 dB for ripple, 0.02 for mu and 0.2 mA for the current. For the design of doc/stage1.rst the search closed at a least scaled margin of 0.087, set by S11 (0.087 dB under -12 dB at ss_hot) and gain (0.091 dB over 16.5 dB) together. Ripple keeps 0.058 dB under 1.5 dB, mu 0.003 over 1.02 and the current 0.054 mA under 9.2 mA, all with the route allowance. Before the stage 1 return paths, the design of commit 20d1315 closed at 0.27. With a 15 ohm damping rppd in place of 10 ohm the search closed at 0.087, and the confirmation deck then read S11 of -11.83 dB at ss_hot, above the -12 dB that tests/test_budget_confirm.py holds the deck to; a 5 pF input capacitor with it still left the deck at -11.94 dB (the note Design review, section Review of the damped cascode gate MIMs, case 2). Before the cell's wiring entered the model, a ceiling of 9.0 mA on the current, which the review of the two-stage budget asked for (case 5), left the search at a least gain 0.2 dB and a ripple 0.1 dB short of their margins, so the ceiling stays at 9.2 mA.

Figures per corner
------------------

The model column is `lucidband size` on the design of the stage 1 return paths (doc/stage1.rst; design/ifamp.sizes.toml, [budget.corner.*]). The deck column is lucidband/confirm.py on the same design, a deck of both halves with the kit's transistors, cap_cmim and rppd, every spiral as its model-library instance with its substrate networks and overlap capacitors, and ideal bias found by a DC sweep. `python -m lucidband.budget --confirm` prints both columns, and tests/test_budget_confirm.py runs the same deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt model / deck
     - ss_hot model / deck
     - ff_cold model / deck
   * - least gain (dB)
     - at least 15
     - 18.34 / 18.28
     - 16.94 / 16.86
     - 20.16 / 20.13
   * - ripple (dB)
     - at most 2
     - 1.20 / 1.03
     - 1.12 / 1.04
     - 1.34 / 1.11
   * - worst S11 (dB)
     - at most -9
     - -12.53 / -12.30
     - -12.09 / -11.81
     - -13.06 / -12.88
   * - worst NF (dB)
     - at most 6
     - 3.33 / 3.10
     - 4.01 / 3.76
     - 2.55 / 2.34
   * - IIP3 (dBm)
     - at least -15
     - -6.90 / -5.26
     - -5.34 / -4.65
     - -7.71 / -5.74
   * - least mu, 0.1 to 20 GHz
     - at least 1
     - 1.028 / 1.032
     - 1.027 / 1.030
     - 1.029 / 1.034
   * - supply current (mA)
     - at most 10
     - 9.15 / 9.15
     - 9.15 / 9.15
     - 9.15 / 9.15

With the 30 fF route allowance at each drain the model reads, at tt, ss_hot and ff_cold: least gain 18.13, 16.59 and 20.07 dB, ripple 1.39, 1.43 and 1.44 dB, worst S11 -12.84, -12.36 and -13.39 dB, worst noise figure 3.36, 4.04 and 2.58 dB, IIP3 -7.05, -5.48 and -7.85 dBm, and least mu 1.024, 1.023 and 1.025 (a script over amplifier.evaluate on the same design).

The deck's current is the 8.646 mA it draws plus the same 0.5 mA of bias share. The deck carries the bottom-plate capacitors, stage 1's wiring capacitors and its cascode gate network as explicit elements, and draws each transistor as its fingers (w = 3 um, m = finger count) with the drawn junction areas and pre_layout = 0, as the device tables do. Neither column holds the route allowance. tests/test_budget_confirm.py holds the model's gain within 1 dB and its Yin within 10% of the deck over 5 to 6 GHz at the three corners. The deck's S11 at ss_hot, -11.81 dB, misses the -12 dB that the same test holds the deck to by 0.19 dB, and the test lists that corner as a miss. The IIP3 estimate lies 0.7 to 2.0 dB below the deck, on the safe side. The deck's IIP3 and noise figure rest on two hand checks in tests/test_confirm.py: a cubic nonlinearity whose intercept is known in closed form and a matched resistive pad whose noise figure equals its loss.

Speed
-----

`python -m lucidband.budget --speed 4` times the same four candidates (the chosen design and its first three neighbours) at the three corners, the model with empty spiral caches and the deck with every analysis. On one thread, on commit 578ec8f, it gave 25.3 candidates a second for the model and 0.089 for the deck, a ratio of 285. The two-tone transient takes most of each deck's 4 to 7 s. The search evaluates each candidate twice, as drawn and with the route allowance.

What is left out
----------------

- The routes of stage 2 and of the path from each drain to the next stage, which no floorplan draws yet. Only their capacitance enters, as the 30 fF allowance at each drain.
- The wiring of stage 2's core, which has no layout yet. Stage 1's wiring comes from its drawn cell.
- The real bias network. Both the model and the deck take the planned currents, with the cascode gates at VDD.
- The cascode node per corner. The model reads both stages at 0.55 V.
