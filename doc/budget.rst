Two-stage budget
================

The budget of the IF amplifier is now set by one search over both stages at the real coupling of the spirals, and an ngspice deck of the chosen design confirms it at the three corners. Stage 1 stays as built (stage1_core, xfmr1 and the input parts of doc/stage1_input.rst). The search chooses stage 2, both drain spirals, their tuning, the interstage and output capacitors and the stage 2 current.

Chosen design
-------------

From design/ifamp.sizes.toml, which `lucidband size` writes with the search (lucidband/budget.py) after sizing stage 1. Every spiral value is the project's lumped model at 5.5 GHz and tt.

.. list-table::
   :header-rows: 1

   * - Part
     - Stage 1
     - Stage 2
   * - transformer
     - xfmr1: 350 um, 12 um wide, three turns, tap at quarter 8
     - 280 um, 10 um wide, 5 um space, four turns, tap at quarter 12: L_a 3.62 nH, L_b 0.46 nH, k -0.43, sqrt(L_a / L_b) = 2.81, Q 12.0 and 7.3, self-resonance 17.8 GHz
   * - M1 and cascode, L = 0.13 um
     - 192 um (64 x 3 um) at 2.373 mA per side
     - 156 um (52 x 3 um) at 1.9 mA per side, gm/Id of 12 at tt
   * - input capacitor
     - 1.5 pF
     - 3.75 pF from the stage 1 drain (interstage)
   * - Cb, series rppd, bias rppd
     - 5 pF, 5 ohm, 5 kohm
     - 5 pF, 5 ohm, 5 kohm
   * - drain spiral, both sides
     - centre-tapped, 510 um, 12 um wide, 5 um space, two turns
     - the same spiral
   * - tuning MIM per side
     - 0.125 pF
     - 0.125 pF
   * - output
     -
     - 0.3 pF in series into 100 ohm per side, and a 4 kohm rppd from each output pin to VSS

Each drain spiral has L_a = L_b = 1.37 nH at DC with k = -0.61, so each side sees 2.20 nH in differential mode, with Q of 10.6 and a self-resonance of 16.9 GHz. All MIMs are square cap_cmim sized from the kit's typical density, the largest being the 3.75 pF interstage capacitor at 49.9 um square.

The supply current at tt is 2 x (2.373 + 1.9) = 8.55 mA for the amplifier and 0.5 mA for the replicas and the DAC, 9.05 mA in all.

The amplifier model
-------------------

lucidband/amplifier.py solves the nodal equations of one half of the differential amplifier in numpy at every frequency. Each stage is the general form of doc/sgtxfb.rst: the transformer and the drain spiral as the spiral model's admittance matrices at the corner's temperature and rmetal, M1 and its cascode from the device table of the corner at the planned current and a cascode node of 0.55 V, and the MIMs and rppds at the corner. A MIM takes the kit's area density of its corner, which one ngspice run of a 30 um square cap_cmim gives, and each rppd is the impedance that the kit's model gives over the sweep. The drain spiral enters as one side of its differential mode, Y11 - Y12 with the tap at AC ground.

- Gain is the load voltage over the pin voltage with 50 ohm at the pin and 100 ohm at the output, which is the differential gain into 200 ohm. S11 is against 50 ohm, the half of the 100 ohm source.
- The noise model is thermal noise 4 k T Re{Y} of every passive part at the corner's temperature, with the spirals as multiports (4 k T times the Hermitian part of their admittance), and channel noise 4 k T gamma gm with gamma = 1 for M1 and its cascode. Gate resistance noise, induced gate noise and flicker noise are left out. The noise figure takes the source at 290 K, and the load is noiseless.
- mu is the Edwards-Sinsky factor of the two-port from the pin to the output pin, with 50 and 100 ohm references, from 0.1 to 20 GHz.
- IIP3 is an estimate. Each device's gate-referred intercept sqrt(4 g1 / (3 g3)) comes from the curvature of gm in its table, and the voltage across each gate and source per volt at the pin weighs it. The four transistors' contributions add as the sum of their inverse squares, and the estimate leaves out the cascodes, the drain swing and the loop's own suppression of distortion. It is read at 5.5 GHz and converted to power available from the 100 ohm differential source.

The search
----------

The search starts from the differential study point (stage 2 transformer of 290 um, four turns, the drain spirals at 500 um, 2 pF between the stages, 0.3 pF at the output) with a 2 kohm output shunt, and moves one knob a step at a time: the outer size and width of each drain spiral and of the stage 2 transformer, its tap, the tuning of each drain, the interstage and output capacitors, the output shunt, and the stage 2 current with M3 kept at gm/Id = 12. A candidate must keep every winding at or below 4 nH and self-resonant at 12 GHz or above. It keeps the candidate that raises the least margin over the corners, each margin divided by its scale, and stops when no move improves or after 300 model evaluations at the three corners. With 600 evaluations it reached a least scaled margin of 0.3755 against 0.3744, so we keep 300, which take about 40 s.

.. list-table:: Margins the search holds
   :header-rows: 1

   * - Row
     - Held to
     - Reason
   * - gain
     - at least 16.5 dB at every corner
     - the model is held to the deck within 1 dB, and the routes between spirals are not in it yet
   * - ripple
     - at most 1.5 dB
     - the routes will add capacitance to the drain tanks
   * - S11
     - at most -12 dB
     - Yin is held to within 10%, and the routes move the match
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

The search closed at a least scaled margin of 0.374, where ripple at ss_hot and gain at ss_hot bind together.

Figures per corner
------------------

The model column is `lucidband size` on this note's commit (design/ifamp.sizes.toml, [budget.corner.*]). The deck column is lucidband/confirm.py on the same design, a deck of both halves with the kit's transistors, cap_cmim and rppd, every spiral as its model-library instance with its substrate networks and overlap capacitors, and ideal bias found by a DC sweep. `python -m lucidband.budget --confirm` prints both columns, and tests/test_budget_confirm.py runs the same deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt model / deck
     - ss_hot model / deck
     - ff_cold model / deck
   * - least gain (dB)
     - at least 15
     - 18.45 / 18.05
     - 16.92 / 16.60
     - 20.09 / 19.91
   * - ripple (dB)
     - at most 2
     - 1.09 / 1.30
     - 1.26 / 1.41
     - 1.20 / 1.21
   * - worst S11 (dB)
     - at most -9
     - -15.46 / -14.79
     - -14.94 / -14.29
     - -15.57 / -15.11
   * - worst NF (dB)
     - at most 6
     - 2.97 / 2.76
     - 3.58 / 3.34
     - 2.30 / 2.08
   * - IIP3 (dBm)
     - at least -15
     - -6.55 / -5.35
     - -5.26 / -4.74
     - -7.03 / -5.48
   * - least mu, 0.1 to 20 GHz
     - at least 1
     - 1.029 / 1.033
     - 1.027 / 1.029
     - 1.031 / 1.035
   * - supply current (mA)
     - at most 10
     - 9.05 / 9.05
     - 9.05 / 9.05
     - 9.05 / 9.05

The deck's current is the 8.546 mA it draws plus the same 0.5 mA of bias share. Over 5 to 6 GHz the model's gain stays within 0.32 to 0.42 dB of the deck and its Yin within 2.4 to 3.9% at the three corners, against the 1 dB and 10% that tests/test_budget_confirm.py holds. The IIP3 estimate lies 0.5 to 1.6 dB below the deck, on the safe side. The deck's IIP3 and noise figure rest on two hand checks in tests/test_confirm.py: a cubic nonlinearity whose intercept is known in closed form and a matched resistive pad whose noise figure equals its loss.

Speed
-----

`python -m lucidband.budget --speed 4` times the same four candidates (the chosen design and its first three neighbours) at the three corners, the model with empty spiral caches and the deck with every analysis. On one thread it gave 10.8 candidates a second for the model and 0.047 for the deck, a ratio of 228. The two-tone transient takes most of each deck's 7 s.

What is left out
----------------

- The routes between the spirals and the devices, which the floorplan of the stage 1 cell must carry as segments.
- The wiring capacitance of the cores, which the model does not yet estimate from geometry (review of the stage 1 input changes, case 2).
- The real bias network. Both the model and the deck take the planned currents, with the cascode gates at VDD.
- The cascode node per corner. The model reads both stages at 0.55 V.
