Stage 1 input
=============

Each stage 1 half circuit takes its input through the input capacitor to the gate of M1. Cb and a small rppd in series lead from the gate to LA of xfmr1, the tap LC is at VSS, and LB is the source of M1. The gate is biased through an rppd from the bias node. We measure the input of both halves together, on the project's extraction of the stage1 cell (Stage 1 layout), and hold the sizer's general form of the half circuit to it.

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
     - 4 pF
     - cap_cmim
     - 51.585 x 51.585 um
     - cancels most of the input's capacitive reactance on the drawn cell (see Figures)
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

benches/yin.sp instantiates the stage1 cell, which holds both half circuits with their transformers and input networks, and the drain spiral. It drives the input pins in antiphase from 50 ohm each, the half of the 100 ohm differential source. A DC sweep of one source on both bias pins finds the gate voltage that gives the planned 2.373 mA in each side, as in the core bench. The cascode gates and the drain spiral's tap are held at the supply. Stage 2 is replaced by a stand-in on each drain, the resistor next_r to VSS through the interstage capacitor next_c, both of which `lucidband size` writes to design/ifamp.params.sp. The resistor stands in for the real part of stage 2's gate admittance, which the amplifier model of the chosen stage 2 gives at 5.5 GHz and tt. Its imaginary part is left out.

We label the gate, the block node between Cb and the series rppd, and the cascode node of each side in the layout (gp, bp, xp and their n twins). The extraction keeps these names, LVS still passes, and the bench probes the gate directly. The current through the input MIM cannot be probed inside the cell, so the bench drives a second cap_cmim of the same size on its own and multiplies its admittance by the voltage across the cell's input MIM. The gate-to-pin wiring capacitance (5.0 fF) is therefore left out of that current, as the general form leaves it out when it drops the input capacitor. The pin's capacitance to ground then lands on the gate in the general form, which moves only the imaginary part.

The extraction holds a few unlabelled nets that meet only capacitors. The bench sets rshunt to 1 Tohm, so the operating point converges without a fallback.

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Measure
   * - re_min_ms
     - stage_yin_low
     - at least 0 mS
     - least real part of the admittance into the gate of each side from 0.1 to 6 GHz, the current through the input MIM over the gate voltage
   * - s11_max_db
     - stage1_s11
     - at most -9 dB
     - greatest reflection of each side at its pin against 50 ohm from 5 to 6 GHz
   * - yin_error_pct
     - stage1_yin_error_pct
     - at most 10%
     - greatest distance of each side between the general form and the simulated pin admittance from 5 to 6 GHz, as a share of the simulated magnitude
   * - gain_min_db
     - stage1_gain
     - none (stretch)
     - least differential voltage gain from the input pins to the drains over 5 to 6 GHz, into the stand-in
   * - mu_min
     - stage1_mu
     - none (stretch)
     - least Edwards-Sinsky mu of the stage as a differential two-port from the input pins to the drains, 0.1 to 20 GHz

The reflection, the gain and the pin admittance come from a linear sweep of 51 points that holds both band edges. For mu the bench opens the stand-in (its capacitor is altered to 1e-30 F) and connects 50 ohm from each drain to a source at zero through a 1 F block. One run drives the input and one the drains, both on a linear sweep of 399 points from 0.1 to 20 GHz. The reference impedance is 100 ohm differential at both ports. The post script takes the power waves of both runs, forms S = B A^-1 and reads mu from it with the same functions as the confirmation deck (Two-stage budget).

The last two figures come from `python3 -m lucidband.predict yin`, which signoff runs after each corner of the bench. It reads the pin admittance that the bench wrote, builds the general form at the same corner from the sizes, the device tables, the spiral model and fresh runs of the kit's MIM and rppd models, adds the cell's wiring capacitors that the sizer wrote into the sizes ([stage1_wiring]), and prints the distance for each side. For each side it also prints how far the wiring of the netlist that the bench simulated lies from the sizes' wiring (0.07 fF at tt). It then prints mu_min.

What the general form carries
-----------------------------

The general form (lucidband/sgtxfb.py) is a nodal solution of the half circuit as the stage1 cell draws it. It carries xfmr1 as the spiral model's admittance over LA and LB at the corner's temperature and rmetal, with its ladders and capacitances, M1 and its cascode from the device tables at the planned current (gm, gmb, gds, Cgs, Cgd, Csb and Cdb), the cascode's gate through its own MIM and damping rppd to AC ground, the 0.5 ohm of source wiring the sizer states, the kit parts by their simulated impedance, the drain load and the cell's wiring capacitors. The spirals take their geometry from the sizes as the cell draws them, the drain spiral with its leads out to the drain pads, and the general form carries their capacitances, as the extraction does.

The sizer reads the wiring capacitors from its own extraction of the cell by net name, the same way as the post script reads the simulated netlist. Each labelled net maps onto a node of the half circuit:

.. list-table::
   :header-rows: 1

   * - Nets
     - Node
   * - inp, inn
     - pin
   * - gp, gn
     - gate
   * - bp, bn
     - block
   * - lap, lan
     - LA
   * - sp, sn
     - LB and the source of M1
   * - xp, xn
     - cascode
   * - dp, dn
     - drain
   * - vcp, vcn
     - cascode gate
   * - vmp, vmn
     - top plate of the cascode gate's MIM, counted to vss

vss, vcas, vdd and the bias pins are AC ground. A capacitor between the same node of the two sides counts twice to ground, and one to another node of the other side is left out and reported. The spirals' own capacitors belong to their model and are skipped. An unlabelled net that meets only capacitors is folded into its neighbours by series combination, which is exact for a capacitor network, and an unlabelled net on a device is refused. The kit's MIM model leaves out the bottom plate, and the extraction gives it as wiring, so the input MIM's plate sits on the pin and Cb's on the block node.

The general form leaves out the gate wiring resistance, the body effect of the cascode and the capacitors to the other side's other nodes (none in the present cell). M1 is taken at the sizer's cascode node of 0.55 V, while the bench finds 0.598 V at tt, 0.465 V at ss_hot and 0.725 V at ff_cold.

Figures
-------

From the whole `signoff run signoff/ifamp.toml` on the build of commit 20d1315 (spec/values.csv). The two sides agree within 0.02 dB and 0.04 percentage points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least gate conductance (mS)
     - Worst S11 (dB)
     - General form against the bench (%)
     - Least gain (dB)
     - Least mu
   * - tt
     - 0.236
     - -12.04
     - 3.25
     - 11.66
     - 1.049
   * - ss_hot
     - 0.250
     - -11.73
     - 3.66
     - 10.96
     - 1.051
   * - ff_cold
     - 0.237
     - -12.37
     - 2.42
     - 12.52
     - 1.040

stage_yin_low, stage1_s11 and stage1_yin_error_pct are met at every corner. The gate conductance is least near 0.1 GHz, where the bias resistor sets it.

The sizer's amplifier model of stage 1 alone (lucidband/amplifier.py, stage1_admittance and stage1_gain_db), with the cell's drain spiral, the cell's wiring from the sizes and the same stand-in, stays within 3.25, 3.66 and 2.42% of the bench's pin admittance and within 0.10, 0.08 and 0.10 dB of its gain at tt, ss_hot and ff_cold (a script over yin bench runs of the extracted cell of commit 20d1315 at the three corners). tests/test_yin_bench.py holds both at tt to 10% and 1 dB.

The first run of this bench on the cell read S11 of -8.95 dB and a distance of 24.6% at tt. Our extractor then wrote the kit MOS lines of the cell (64 fingers a side) without pre_layout=0, so the kit model added its own layout allowances to each finger on top of the extracted wiring. signoff's own extraction sets pre_layout=0, and lucidband/extract.py now does the same (tests/test_extract.py).

With the 1.5 pF input capacitor of the budget's study point the cell read -10.22, -10.17 and -10.24 dB, 2.6 to 2.8 dB worse than the earlier bench of stage1_core with two separate xfmr1. The cell adds its wiring, about 270 fF on each half circuit, most of it on the gate, the block node and the pin. The input then reads about 64 - j26 ohm in the band, and the series input capacitor adds to the negative reactance. The general form with the cell's wiring gave -10.7, -11.8, -12.5, -13.0, -13.7 and -14.1 dB at tt for 1.5, 2, 2.5, 3, 4 and 5 pF, with the wiring of the 1.5 pF cell. We chose 4 pF, which leaves the budget's S11 margin met with the wiring in the model. A larger MIM gains under 0.5 dB more.

stage1_mu is printed, not binding. With each cascode gate decoupled beside it through a 10 ohm rppd (doc/stage1.rst) the stage alone reads 1.049, 1.051 and 1.040 at tt, ss_hot and ff_cold. Without the 10 ohm it read 1.002, 1.004 and 0.997, falling below 1 near 20 GHz at ff_cold, and 0.93 at every corner with 0.1 nH in the MIM's return path (probe runs on commit 578ec8f). With the cascode gates on the shared line alone it read 0.989, 0.991 and 0.983 without the line's inductance. The block's stability row, which binds, sees stage 1 loaded by stage 2 and the output shunt, and the budget's model and confirmation deck give 1.032 or more there.

The device tables were first made from the kit's 60-finger instance with pre_layout = 1. The extracted cell holds 64 separate fingers with their drawn junction areas and pre_layout = 0, whose Cgd reads about 15% higher (92.5 against 78.8 fF for M1 at tt). With those tables the general form stood 6.65, 8.35 and 3.95% from the bench. The tables are now made from one drawn finger, and the distance fell to the figures above.

Wrong turns ratio
-----------------

The fault wrong_turns_ratio names tap 5 of the 12 quarter turns of xfmr1 in the sizing output, with a complete and consistent [xfmr1] table for that tap (tests/faults/make_wrong_turns_ratio.py writes the patch). That tap gives sqrt(L_a / L_b) = 0.73 at k = -0.36, so the ratio L_a / |M| that sets the input conductance falls from 3.84 to 2.04. Its tap comes round the outside to the pin column beside LA, which the stage 1 floorplan runs straight across the channel as it does the sized tap's. Tap 6 would come nearer to a ratio of 1 (1.32), but its windings couple by only -0.074, and it fails the match by losing the feedback instead. signoff rebuilds the netlists, the GDS and the extraction from the planted file without the search. The stage1 cell takes xfmr1's geometry from the sizes, so the planted tap reaches it. In the fault run of the whole sign-off on the design of doc/stage1.rst, the yin bench reads S11 of -7.23 dB at tt, -7.97 dB at ss_hot and -6.28 dB at ff_cold, which fails stage1_s11, and signoff counts the fault as caught. tests/test_yin_bench.py holds the premise on the general form at every corner: the planted tap fails S11 by at least 2 dB, the sized tap passes by at least 3 dB, the planted windings still couple by more than 0.3, and the gate conductance at 5.5 GHz rises by more than 20%.
