Stage 1 device core
===================

The stage 1 core (cell stage1_core) holds the input pair M1p and M1n and their cascodes M2p and M2n. It is the part of stage 1 that carries the input transconductance, so it is sized and signed off before the transformer and the bias are drawn.

Sizing
------

M1 runs at the current density where its own gm/Id is 12, read from our gm/Id table of sg13_lv_nmos at tt and Vds = 0.55 V. The current per side is then raised until the core reaches 26.7 mS as seen in its source current, which is the gm that sets Re{Yin} of the input half. Two losses are counted on the way.

- The cascode's source conductance gm2 + gmb2 + gds2 loads M1's drain, so M1 keeps g2 / (g2 + gds1) of its gm, about 94%.
- The drawn source wiring degenerates what is left. It was taken as 0.5 ohm from the first extraction of the core.

The result is in design/ifamp.sizes.toml, written by `lucidband size`.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Width
     - L
     - Current per side
   * - M1p, M1n
     - 64 of 3 um
     - 192 um
     - 0.13 um
     - 2.373 mA
   * - M2p, M2n
     - 64 of 3 um
     - 192 um
     - 0.13 um
     - 2.373 mA

The plan's budget of 2.2 mA per side at gm/Id of 12 leaves out the cascode loading, which would have left the extracted core 6% short of 26.7 mS. We keep M1 at gm/Id of 12 and spend 0.35 mA more on the stage, which stays within the 9.2 mA typical supply budget.

Layout
------

Each device is one row of 3 um fingers with shared diffusion. Gates are contacted at both ends by poly bars, and the Metal1 gate straps are 1 um wide and joined by side bars at both ends, so each finger is fed from four corners. Sources and drains run on Metal2 buses over the lower and upper halves of the fingers. M1's drain bus and M2's source bus are one Metal2 plate. The RF ports gp, gn, sp, sn, dp and dn end on via stacks from Metal1 or Metal2 to TopMetal2, where the transformers and the drain spirals will land. The source and drain stacks span the device width to keep the source wiring near 0.4 ohm. One ptap ring on vss closes around all four devices and is their only substrate tie.

Characterisation
----------------

benches/core.sp biases each gate by a DC sweep that finds the planned current, then runs .ac from 0.1 to 200 GHz with the sources and the cascode drains at AC ground.

- gm and Cgs are read from the source current at 0.1 GHz, as the source winding will see them. In the extracted core the gate wiring resistance Rg takes gm Cgg Rg off the imaginary part, about 15 fF, and the input admittance sees the same.
- Cgg is read from the gate current.
- fT is the frequency where the current gain from gate to cascode drain falls to 1. It includes the Miller charge of M1's Cgd at the cascode node and the wiring, so it lies well below the 20 GHz of the bare device.

The figures below come from `signoff run signoff/ifamp.toml` in the CI run of commit 72eb616 on a clean clone (values.csv of that run), with Magic's rc extraction. Both sides agree within 0.05%, so one value is given.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (mS)
     - Cgs (fF)
     - fT (GHz)
     - Current (mA)
     - Budget
   * - tt
     - 26.79
     - 96.8
     - 11.22
     - 2.373
     - gm at least 26.7 mS
   * - ss_hot
     - 25.36
     - 99.4
     - 10.81
     - 2.373
     - gm falls about 5% with the current held
   * - ff_cold
     - 28.83
     - 95.3
     - 11.73
     - 2.373
     -

The gm at every corner comes from the row core_gm_corners, which carries no bound; the budget row core_gm holds 26.7 mS at tt. The sizer predicted 26.80, 25.34 and 28.89 mS for the three corners.

The same bench on the schematic netlist at tt gave gm = 27.08 mS, Cgs = 128.7 fF, Cgg = 290 fF and fT = 14.0 GHz (tests/test_core_bench.py, which holds gm to the sizer within 3%, Cgs to the table within 25% and fT to gm / (2 pi Cgg) within 10%). Extraction adds about 60 fF of gate capacitance, most of it from the 64 fingers simulated one by one, whose fixed overlap part the multi-finger model counts once.
