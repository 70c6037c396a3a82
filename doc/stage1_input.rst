Stage 1 input
=============

Each stage 1 half circuit takes its input through the input capacitor to the gate of M1. Cb and a small rppd in series lead from the gate to LA of xfmr1, the tap LC is at VSS, and LB is the source of M1. The gate is biased through an rppd from the bias node. We measure the input of both halves together, on the extracted stage1_core and two extracted xfmr1, and hold the sizer's general form of the half circuit to it.

Parts
-----

The sizer (lucidband/size.py) chooses the kit devices below and writes their drawn sizes into design/ifamp.sizes.toml and design/ifamp.params.sp. It starts from the kit's typical densities and then scales each part by its miss in runs of the kit's own cap_cmim and rppd models at tt, until every part is within 1% of its value at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Kit device
     - Drawn size
     - Reason
   * - input capacitor
     - 1.5 pF
     - cap_cmim
     - 31.57 x 31.57 um
     - the study point of the budget
   * - Cb
     - 5 pF
     - cap_cmim
     - 57.68 x 57.68 um
     - DC block between the gate and LA
   * - Rs, in series with Cb
     - 5 ohm
     - rppd
     - 39.99 x 0.5 um
     - keeps the gate conductance positive below the band (second review, case 1); without it the general form gives -0.91 mS at 0.81 GHz at ff_cold
   * - bias resistor
     - 5 kohm at DC
     - rppd
     - 1 x 19.185 um
     - gate bias from the replica stack

Testbench
---------

benches/yin.sp drives the two halves in antiphase from 50 ohm each, the half of the 100 ohm differential source. A DC sweep of the bias node finds the gate voltage that gives the planned 2.373 mA in each side, as in the core bench. The drains see the parts that the budget search chose (doc/budget.rst), with stage 2 replaced by a stand-in:

- The drain spiral is the chosen centre-tapped octagon (500 um, 12 um wide, 5 um space, two turns, tap at VDD), entered as its model instance with no capacitances, with a 0.075 pF tuning cap_cmim on each drain.
- Each drain drives 126 ohm to VSS through the 1.25 pF interstage capacitor. The resistor stands in for the real part of stage 2's gate admittance, which the amplifier model of the chosen stage 2 gives at 5.5 GHz and tt. Its imaginary part is left out, and so is the bottom-plate capacitance of the MIMs, which the amplifier model carries.

The bench prints three figures for each side:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Measure
   * - re_min_ms
     - stage_yin_low
     - at least 0 mS
     - least real part of the admittance into the gate from 0.1 to 6 GHz, the current through the input capacitor over the gate voltage
   * - s11_max_db
     - stage1_s11
     - at most -9 dB
     - greatest reflection at the pin against 50 ohm from 5 to 6 GHz
   * - yin_error_pct
     - stage1_yin_error_pct
     - at most 10%
     - greatest distance between the general form and the simulated pin admittance from 5 to 6 GHz, as a share of the simulated magnitude

The last figure comes from `python3 -m lucidband.predict yin`, which signoff runs after each corner of the bench. It reads the pin admittance that the bench wrote, builds the general form at the same corner from the sizes, the device tables, the spiral model and fresh runs of the kit's MIM and rppd models, adds the core's wiring capacitors from the netlist that the bench simulated, and prints the distance for each side.

What the general form carries
-----------------------------

The general form (lucidband/sgtxfb.py) is a nodal solution of the half circuit as drawn. It carries xfmr1 as the spiral model's admittance over LA and LB at the corner's temperature and rmetal, with its ladders and capacitances, M1 and its cascode from the device tables at the planned current (gm, gmb, gds, Cgs, Cgd, Csb and Cdb), the 0.5 ohm of source wiring the sizer states, the kit parts by their simulated impedance, the drain load with its tuning MIM, and the core's wiring capacitors. It leaves out the gate wiring resistance of the extracted core, the body effect of the cascode, and a wiring capacitor from one side to another node of the other side (0.03 fF in the present core). M1 is taken at the sizer's cascode node of 0.55 V, while the bench finds 0.597 V at tt, 0.464 V at ss_hot and 0.724 V at ff_cold.

Figures
-------

From the whole `signoff run signoff/ifamp.toml` on the extracted cells of the build that this note's commit makes (spec/values.csv). Both sides read the same to three digits. The cascode node is from `signoff sim signoff/ifamp.toml yin`, which prints it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least gate conductance (mS)
     - Worst S11 (dB)
     - General form against the bench (%)
     - Cascode node (V)
   * - tt
     - 0.238
     - -12.86
     - 5.39
     - 0.597
   * - ss_hot
     - 0.252
     - -12.69
     - 7.28
     - 0.464
   * - ff_cold
     - 0.239
     - -13.00
     - 2.52
     - 0.724

The gate conductance is least near 0.1 GHz, where the bias resistor sets it. With the core's wiring capacitors left out, the general form missed the extracted bench by 14.2% at tt with the stand-ins of the study point, so those capacitors (about 19 fF from the gate to ground, 32 fF from the source to the cascode node and 10 fF from the gate to the source on each side) are the largest part the prediction needs beyond the schematic.

Wrong turns ratio
-----------------

The fault wrong_turns_ratio names tap 5 of the 12 quarter turns of xfmr1 in the sizing output, with a complete and consistent [xfmr1] table for that tap (tests/faults/make_wrong_turns_ratio.py writes the patch). That tap gives sqrt(L_a / L_b) = 0.73 at k = -0.35, so the ratio L_a / |M| that sets the input conductance falls from 3.84 to 2.07. Tap 6 would come nearer to a ratio of 1 (1.32), but its windings couple by only -0.074, and it fails the match by losing the feedback instead. signoff rebuilds the netlists, the GDS and the extraction from the planted file without the search, and the yin bench then reads S11 of -6.33 dB at tt, -7.13 dB at ss_hot and -5.32 dB at ff_cold in the fault run of the whole sign-off on this note's commit, which fails stage1_s11. tests/test_yin_bench.py holds the premise on the general form at every corner: the planted tap fails S11 by at least 2 dB, the sized tap passes by at least 3 dB, the planted windings still couple by more than 0.3, and the gate conductance at 5.5 GHz rises by more than 20% (21.3 against 15.0 mS at tt).
