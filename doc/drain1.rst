Stage 1 drain spiral
====================

The stage 1 drain spiral (cell drain1) is the differential load of the stage 1 cascode. It is one centre-tapped symmetric octagon on TopMetal2, with a TopMetal1 underpass where the two halves cross at the top. LA and LB are the two drain ends and LC is the centre tap, which the amplifier ties to VDD. The cell is drawn, extracted and checked as xfmr1 is, by the same layout, schematic and extraction code.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - la
     - drain end, to one cascode drain
   * - lb
     - drain end, to the other cascode drain
   * - lc
     - centre tap, to VDD
   * - vss
     - ptap ring

Geometry
--------

The budget search chose the geometry (see the note Two-stage budget, section Chosen design), and the sizer writes it to the [stage1_drain] table with the values the kit's LVS deck reads and the model library values. The tap sits at the middle of the inner bottom flat, so the spiral has no tap position to choose. The leads are those of the stage1 cell (see the note Stage 1 layout, section Floorplan): LA and LB drop from the turns and then run sideways, 73.6 um below the turns, to pins over the two drain pads, so drain1 characterises the spiral exactly as stage 1 uses it.

.. list-table::
   :header-rows: 1

   * - Outer size
     - Width
     - Space
     - Turns
     - Leads
   * - 530 um
     - 10 um
     - 5 um
     - 2, crossing at the top
     - 101.58 um down to the pins, LA and LB 253 um either side of the centre

The kit's LVS deck reads it as w = 9.998 um, s = 5.0 um, d = 480.008 um and nr_r = 2. The leads run on TopMetal1 and stay within the extent of the turns, so they leave the four values as they are with straight leads. tests/test_drain_bench.py holds the four values predicted from the drawn cell to the table. The marker reaches 10 um beyond the turns on its sides and top and down to the pins below. A ptap ring on vss is placed 10 um outside it, as for xfmr1.

The model gives each half 1.691 nH at DC with k = -0.510 between the halves, so a side driven in antiphase sees L (1 - k), about 2.55 nH at DC. The 500 um, 12 um wide spiral of the first budget, with straight 20 um leads, had 1.339 nH halves with k = -0.604. The sideways runs add inductance to each half that couples little to the other half, so the coupling falls.

Figures at 5.5 GHz
------------------

The bench drives LA and LB in antiphase with the tap grounded and reads the inductance and Q of each side, then drives each half with the other end open. The model column is lucidband/spiral.py with its capacitances, where a side in antiphase is 1 / (Y11 - Y12) of its port admittance. The bench column is benches/drain.sp on the extracted drain1, from `signoff run signoff/ifamp.toml` on the build of commit 20d1315. Each cell gives the LA side, then the LB side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Side in antiphase, model / bench (nH)
     - Q of a side, model / bench
     - Half with the other end open, model / bench (nH)
     - Self-resonance in antiphase, model / bench (GHz)
   * - tt
     - 2.775, 2.784 / 2.790, 2.792
     - 11.9, 11.5 / 11.7, 11.6
     - 1.763, 1.765 / 1.770, 1.772
     - 16.7, 16.7 / 16.4, 16.4
   * - ss_hot
     - 2.815, 2.823 / 2.830, 2.832
     - 10.1, 9.6 / 9.9, 9.7
     - 1.802, 1.803 / 1.810, 1.811
     - 16.6, 16.6 / 16.3, 16.3
   * - ff_cold
     - 2.721, 2.731 / 2.736, 2.739
     - 15.2, 14.9 / 15.0, 14.9
     - 1.711, 1.713 / 1.718, 1.720
     - 16.8, 16.8 / 16.5, 16.5

Each half self-resonates within 0.02 GHz of the antiphase figure in the bench. Every half stays far below the 4 nH limit and every self-resonance above 12 GHz, at all three corners. The bench reads the self-resonance about 0.3 GHz lower than the model because the extracted cell adds Magic's wiring capacitance of the pin stubs. The 10 um trace of this spiral reads a Q of 11.7 at tt on its bench, against 14.3 for the 14 um trace of the earlier 510 um spiral with the same kind of leads.

The LB side carries the TopMetal1 underpass, and the model gives it about 2% less Q than the LA side. In the bench the two sides differ by about 1%. These are predictions of a lumped model, not measured inductor data.

Checks
------

- drain1 passes drc, lvs (one inductor3, four ports) and pex in `signoff run signoff/ifamp.toml --only drc,lvs,pex`.
- `make xcheck` holds the extracted inductor3 values to the schematic's within 1%.
- tests/test_drain_bench.py runs the bench at tt on its own extraction and holds each side to the model within 5% in inductance, 10% in Q and 10% in self-resonance, and the two sides and the two halves to each other within 1%. A bench without the model library must fail.
