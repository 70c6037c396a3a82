Three cases from the second reading of the plan
================================================

Each stage of the IF amplifier is a cascode pair whose gate is fed back from its source through a tapped spiral (source-to-gate transformer feedback). The gate winding end LA meets the gate through a DC block Cb, the tap LC goes to VSS and the source winding end LB is the source of M1. The gate bias comes through a 5 kohm rppd from a replica stack fed by the DAC. Only the stage 1 device core exists so far, so we checked three cases against this topology with short study decks before the rest of stage 1 is built. Each case below gives the deck, the corner, the figures, whether the case holds and the rule that the build must follow.

The decks are in benches/study. They use the kit's sg13_lv_nmos and sg13_lv_pmos models and ideal coupled inductors. Every deck is written at one corner. For the other corners the three corner lines of the deck (the cornerMOSlv.lib section, .temp and the vdd parameter) were set to the corner's values from the corner table of the locked specification, and the deck was run by benches/study/run_case.py (``python benches/study/run_case.py DECK CORNER [name=value ...]``), which runs it in its own folder under build/study, on one thread. The values below are copied from the printed ``name = value`` lines of those runs.

Study circuit
-------------

The decks share one stage 1 half circuit.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Element
     - Value
   * - M1 and cascode M2
     - sg13_lv_nmos, 180 um as 60 fingers of 3 um, L = 0.13 um, M2 gate at VDD
   * - Bias
     - 2.2 mA at every corner, from a gate voltage found by a DC sweep in the deck
   * - Transformer
     - source winding Ls = 0.5 nH, gate winding n^2 Ls with n = 2, coupling k = 1 or 0.7
   * - Winding resistance
     - 1.5 ohm in the gate winding, 0.75 ohm in the source winding
   * - Cb, input capacitor
     - 5 pF each
   * - Drain load
     - 2.4 nH in parallel with 250 ohm to VDD
   * - Source
     - 50 ohm, the half of 100 ohm differential

gm at 2.2 mA is 28.2 mS at ff_cold, 26.5 mS at tt and 25.3 mS at ss_hot. The admittance Y_G is taken at the gate node with the input capacitor removed, and S11 is taken at the pin. The stage 2 half circuit in cb_lowfreq.sp uses 110 um (44 fingers), 1.5 mA (gm 18.6 mS at ff_cold), n = 2.5 and a source winding of 0.6 nH. That winding is our assumption, because the plan gives none.

Case 1: Cb makes the input conductance negative below the band
----------------------------------------------------------------

Below the series resonance of Cb with the gate winding (about 1.6 GHz) the gate branch is capacitive. The source current gm v_gs then induces a voltage on the gate winding that drives a current through Cb with the wrong sign. The plan's estimate is Re{Y} = w^2 Cb (R Cb - M gm) + 1/Rbias, with M = k n Ls and R the resistance in series with Cb.

We ran cb_lowfreq.sp at ff_cold, tt and ss_hot from 0.1 to 10 GHz. It holds twelve variants in one run: the baseline and four kinds of fix, at k = 1 and 0.7. The metal resistance falls to about half at ff_cold (0.68 for rmetal and 3800 ppm/K over -67 K), so the ff_cold run was repeated with the windings at 0.76 and 0.38 ohm for stage 1 and 0.96 and 0.38 ohm for stage 2.

.. list-table:: Baseline, stage 1 gate node (cb_lowfreq.sp, variants base_k1 and base_k07)
   :header-rows: 1

   * - Corner
     - k
     - Re{Y_G} at 0.5 GHz
     - Least Re{Y_G}
     - Negative from
     - Greatest \|S11\| at the pin
     - Least Re{Y_G} of stage 2
   * - ff_cold
     - 1
     - -0.67 mS
     - -1.64 mS at 0.85 GHz
     - 0.24 to 1.05 GHz
     - 1.019
     - -0.64 mS
   * - ff_cold
     - 0.7
     - -0.28 mS
     - -0.71 mS at 0.81 GHz
     - 0.32 to 1.00 GHz
     - 1.009
     - -0.12 mS
   * - ff_cold, metal at ff_cold
     - 1
     - -0.91 mS
     - -3.02 mS at 0.97 GHz
     - 0.21 to 1.16 GHz
     - 1.028
     - -1.59 mS
   * - tt
     - 1
     - -0.58 mS
     - -1.36 mS at 0.83 GHz
     - 0.25 to 1.04 GHz
     - 1.016
     - -0.49 mS
   * - ss_hot
     - 1
     - -0.51 mS
     - -1.17 mS at 0.82 GHz
     - 0.26 to 1.01 GHz
     - 1.014
     - -0.38 mS

The case holds. At 0.5 GHz and ff_cold the estimate gives -0.6 mS and the simulation gives -0.67 mS. It is negative at k = 0.7 as well, and stage 2 has the same negative conductance at its gate. \|S11\| above 1 makes mu below 1 whatever the other S-parameters are, so the stability row fails between about 0.2 and 1.2 GHz.

We compared the four fixes at ff_cold with k = 1 (cb_lowfreq.sp at ff_cold, with the winding resistance of the plan and with the ff_cold metal). The noise figure is taken from a noiseless load, so only its change means something.

.. list-table:: Fixes at ff_cold, k = 1 (cb_lowfreq.sp)
   :header-rows: 1

   * - Change
     - Least Re{Y_G}, 1.5 ohm winding
     - Least Re{Y_G}, ff_cold metal
     - Re{Y_G} at 5.5 GHz
     - S11 in band, greatest
     - NF at 5.5 GHz
   * - none
     - -1.64 mS
     - -3.02 mS
     - 23.70 mS
     - -13.9 dB
     - 1.62 dB
   * - 3 ohm in series with Cb
     - +0.16 mS
     - +0.005 mS
     - 23.34 mS
     - -13.4 dB
     - 1.74 dB
   * - 4 ohm in series with Cb
     - +0.20 mS
     - +0.18 mS
     - 23.21 mS
     - -13.2 dB
     - 1.78 dB
   * - 5 ohm in series with Cb
     - +0.21 mS
     - +0.21 mS
     - 23.07 mS
     - -13.0 dB
     - 1.82 dB
   * - Cb = 20 pF
     - +0.24 mS
     - -0.33 mS
     - 22.41 mS
     - -14.5 dB
     - 1.63 dB
   * - bias resistor 600 ohm
     - -0.17 mS
     - -1.56 mS
     - 25.17 mS
     - -13.5 dB
     - 1.91 dB
   * - 200 ohm across the gate winding
     - -1.06 mS
     - -1.89 mS
     - 29.21 mS
     - -11.7 dB
     - 2.67 dB

A resistor in series with Cb is the least change that works. A larger Cb only helps while R Cb stays above M gm, and with the ff_cold metal the estimate asks for about 37 pF. A smaller bias resistor costs more noise and still leaves a negative dip. A damping resistor across the gate winding hardly touches the low-frequency term and detunes the band.

With 5 ohm in series with Cb the least Re{Y_G} from 0.1 to 10 GHz is positive at every corner and coupling we ran. The least value sits at 0.1 GHz, where the bias resistor alone sets it.

.. list-table:: 5 ohm in series with Cb, least Re{Y_G} from 0.1 to 10 GHz (cb_lowfreq.sp, variants rser5_k1 and rser5_k07)
   :header-rows: 1

   * - Corner
     - Stage 1, k = 1
     - Stage 1, k = 0.7
     - Stage 2, k = 1
     - Stage 2, k = 0.7
   * - ff_cold
     - +0.214 mS
     - +0.229 mS
     - +0.218 mS
     - +0.233 mS
   * - ff_cold, metal at ff_cold
     - +0.206 mS
     - +0.222 mS
     - +0.208 mS
     - +0.224 mS
   * - tt
     - +0.217 mS
     - +0.232 mS
     - +0.221 mS
     - +0.236 mS
   * - ss_hot
     - +0.220 mS
     - +0.233 mS
     - +0.224 mS
     - +0.238 mS

The cost in band at tt and k = 1 is 0.5 mS of Re{Y_G} at 5.5 GHz (22.27 to 21.78 mS), 1.1 dB of S11 (-15.1 to -14.0 dB, still within the -9 dB row) and 0.23 dB of noise figure (1.99 to 2.23 dB). At k = 0.7 S11 improves (-16.7 to -20.5 dB at tt).

Rule for the build:

- In each stage the resistance in series with Cb (the added rppd plus the gate winding at ff_cold) must be at least M gm / Cb, with M = k n Ls and gm taken at ff_cold. For stage 1 with Cb = 5 pF that is 5.6 ohm, met by 5 ohm in series. For stage 2 with the assumed 0.6 nH winding it is also 5.6 ohm, and the same 5 ohm gave a positive conductance in the run.
- The sizer carries this resistor in its admittance model, and the sparam bench of the stage covers 0.1 GHz upwards.

Case 2: lead inductance between spirals and transistors
--------------------------------------------------------

The spirals stand at least one outer diameter (168 um) apart with the pair between them, so the source lead from LB to the source of M1 and the tap lead from LC to the common VSS point are each about 100 um long. Neither is in the spiral model or the extraction. The tap lead carries both winding currents, so it adds in phase to both windings and subtracts from the anti-phase mutual inductance.

lead_inductance.sp computes the partial self inductance of a straight TopMetal2 bar 100 um long, 8 um wide and 3 um thick from Grover's formula, L = 2l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] with l in cm and L in nH. It prints 68.5 pH, so the 80 pH of the case is about 17% high. The deck then runs the stage 1 half circuit at tt over 5 to 6 GHz with no leads, with 80 pH in either lead or both, and with 68.5 pH in both.

.. list-table:: Stage 1 at tt, 5 to 6 GHz (lead_inductance.sp)
   :header-rows: 1

   * - Leads
     - k
     - Y_G at 5.5 GHz
     - \|dY_G\| at 5.5 GHz
     - Greatest \|dGamma\|
     - S11, greatest
   * - none
     - 1
     - 22.27 + j2.45 mS
     -
     -
     - -14.9 dB
   * - 80 pH source lead
     - 1
     - 23.69 + j0.90 mS
     - 2.1 mS
     - 0.050
     - -16.1 dB
   * - 80 pH tap lead
     - 1
     - 21.57 - j1.47 mS
     - 4.0 mS
     - 0.096
     - -21.1 dB
   * - 80 pH in both
     - 1
     - 22.33 - j3.21 mS
     - 5.7 mS
     - 0.138
     - -20.2 dB
   * - 68.5 pH in both
     - 1
     - 22.51 - j2.41 mS
     - 4.9 mS
     - 0.118
     - -21.1 dB
   * - none
     - 0.7
     - 17.34 - j4.66 mS
     -
     -
     - -16.7 dB
   * - 80 pH in both
     - 0.7
     - 15.29 - j7.75 mS
     - 3.7 mS
     - 0.121
     - -12.1 dB
   * - 68.5 pH in both
     - 0.7
     - 15.65 - j7.39 mS
     - 3.2 mS
     - 0.104
     - -12.6 dB

The case holds in size. The leads move the reflection coefficient by 0.10 to 0.14, at least the 0.09 of the case, and the tap lead does about twice as much as the source lead. The shift of Y_G is 18 to 25% of its magnitude, against the 10% of the yin_prediction row, and that row cannot see it because the extraction leaves the leads out as well. Whether S11 gets better or worse depends on where the match without leads sits. Our study circuit is slightly capacitive at k = 1 and gains from the leads, and at k = 0.7 it loses 4.6 dB. We did not run a design matched to -11 dB, so the -8.6 dB of the case stays unconfirmed. In the worst direction a shift of 0.10 to 0.14 from \|Gamma\| = 0.28 (-11 dB) reaches -8.3 to -7.5 dB, which fails the -9 dB row.

The deck does not include the mutual inductance between the source and tap leads. They carry opposite currents, so where they run side by side the loop inductance is smaller than the sum of the two.

Rule for the build:

- The geometry module includes the source and tap leads as segments of each spiral, up to the transistor's source and the common VSS point, so that the partial-inductance sum covers their self and mutual inductances. The model and the extraction then give n, k and the winding inductances with the leads included.
- The floorplan keeps the tap lead short, because it subtracts from the anti-phase coupling of both windings.

Case 3: the replica cascode in triode
-------------------------------------

In the planned replica the DAC's pmos mirror feeds the top of a stack of replica cascode, replica M1 and a source resistor, and the replica M1 gate is tied to that top node. The replica cascode then has its drain at about Vgs and its gate at VDD, while the real cascode has its drain at VDD.

replica_cascode.sp holds three 1/20 replicas side by side, each feeding the 5 kohm gate line of its own real half circuit (M1 and M2 at 180 um, 0.75 ohm source resistance, cascode drain at VDD):

- a bare diode with a 15 ohm source resistor,
- the planned stack (cascode 9 um, M1 9 um, 15 ohm),
- the same stack with an amplifier of 40 dB that drives the gate line so that the top of the stack sits 0.3 V below VDD.

Each replica is fed by its own output of a pmos mirror (24 um, L = 0.3 um) from a 110 uA sink. The error is the real current over 20 times the replica current, less one. The deck was run at ff_cold, tt and ss_hot.

.. list-table:: Stage current against 20 times the replica current (replica_cascode.sp)
   :header-rows: 1

   * - Corner
     - Bare diode
     - Planned stack
     - Replica cascode Vds / Vdsat, planned stack
     - With amplifier
     - Replica cascode Vds / Vdsat, with amplifier
   * - ff_cold
     - +11.4%
     - +12.8%
     - 21 / 289 mV
     - +1.0%
     - 312 / 156 mV
   * - tt
     - +3.3%
     - +6.7%
     - 51 / 214 mV
     - +1.4%
     - 322 / 168 mV
   * - ss_hot
     - -7.0%
     - +3.1%
     - 153 / 187 mV
     - +1.6%
     - 334 / 176 mV

The case holds. The replica cascode is in triode at every corner, so the replica M1 sits at Vds = 0.51 V, 21 mV below its Vgs, while the real M1 sits at 0.71 V at ff_cold. At ff_cold the planned stack is worse than the bare diode (+12.8% against +11.4%), and at tt as well (+6.7% against +3.3%). Only at ss_hot does it do better. The diode error of this deck at ff_cold is larger than the +7% in the plan, and we did not trace the difference.

With the amplifier the replica M1 sits within 20 mV of the real M1 (0.711 against 0.728 V at ff_cold, 0.582 against 0.601 V at tt, 0.450 against 0.469 V at ss_hot) and the error is at most +1.6%. The mirror output then has 0.29 V across it, above its Vdsat of 0.17 to 0.22 V. Note that this lowers the mirror's own output from 116 to 102 uA at ff_cold against the diode arrangement, which is a matter for the DAC's code table.

The amplifier is an ideal voltage source of gain 100, bounded by the rails, with 1 Mohm of output resistance into 20 pF on the gate line. That pole is needed, because the top of the stack is a high-impedance node with a pole of its own. With the output resistance at 1 ohm and the line at 1 fF, the loop gain at ss_hot is still 37 dB at 10 GHz with -135 degrees of phase, and the 10 ns power-up run stops with a time step too small at 97 ns (ss_hot) and 150 ns (ff_cold). With the pole the deck gives:

.. list-table:: Bias loop with amplifier (replica_cascode.sp)
   :header-rows: 1

   * - Corner
     - DC loop gain
     - Crossover
     - Phase margin
     - Within 1% after power-up (1 us ramp)
     - Within 1% after power-up (10 ns ramp)
   * - ff_cold
     - 68.0 dB
     - 19.7 MHz
     - 85 degrees
     - 10.4 us
     - 9.9 us
   * - tt
     - 67.5 dB
     - 18.8 MHz
     - 86 degrees
     - 12.5 us
     -
   * - ss_hot
     - 66.9 dB
     - 17.5 MHz
     - 86 degrees
     - 15.7 us
     - 15.2 us

The loop starts up. The .op from the zero initial state converged at every corner through ngspice's gmin stepping, to the same currents as the end of the power-up run. In both power-up runs the stage current rises without overshoot to its final value, which is set by the slew of the amplifier output into the gate line capacitance.

Rule for the build:

- The replica M1 gate is driven by an amplifier that holds the top of the replica stack about 0.3 V below VDD. It is never tied to the top of the stack.
- The loop has a dominant pole at the amplifier output. Its stability (phase margin above 60 degrees at every corner) and its power-up from zero are shown by the replica bench of stage current against replica current, next to the current error of at most 2%.
- The DAC mirror must stay in saturation with 0.3 V across it at ss_hot.
