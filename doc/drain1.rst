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

The budget search chose the geometry (see the note Two-stage budget, section Chosen design), and the sizer writes it to the [stage1_drain] table with the values the kit's LVS deck reads and the model library values. The tap sits at the middle of the inner bottom flat, so the spiral has no tap position to choose.

.. list-table::
   :header-rows: 1

   * - Outer size
     - Width
     - Space
     - Turns
     - Leads
   * - 520 um
     - 14 um
     - 5 um
     - 2, crossing at the top
     - 20 um, straight down to the pins, LA and LB 26 um either side of the centre

LA and LB drop on TopMetal1 from the outer turn and LC on TopMetal2 from the inner turn through the gap. The kit's LVS deck reads the cell as w = 14.0 um, s = 4.999 um, d = 454.002 um and nr_r = 2. tests/test_drain_bench.py holds the four values predicted from the drawn cell to the table. The marker is 560 um square, 20 um beyond the turns on every side, with the pins on its bottom edge. A ptap ring on vss is placed 10 um outside it, as for xfmr1.

drain1 holds the spiral alone. In stage 1 the routes from LA and LB to the drain pads add to it (see the note Stage 1 layout, section Routes).

The model gives each half 1.354 nH at DC with k = -0.599 between the halves ([stage1_drain.model] in design/ifamp.sizes.toml), so a side driven in antiphase sees L (1 - k) = 1.354 x 1.599 = 2.165 nH at DC.

Figures at 5.5 GHz
------------------

The bench drives LA and LB in antiphase with the tap grounded and reads the inductance and Q of each side, then drives each half with the other end open. The figures are benches/drain.sp on the extracted drain1, from `signoff run signoff/ifamp.toml` on the build of commit 01a41a8 (`make views` in the work tree). Each cell gives the LA side, then the LB side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Side in antiphase (nH)
     - Q of a side
     - Half with the other end open (nH)
     - Self-resonance in antiphase (GHz)
   * - tt
     - 2.388, 2.390
     - 16.3, 16.1
     - 1.441, 1.443
     - 16.26, 16.26
   * - ss_hot
     - 2.415, 2.416
     - 14.0, 13.8
     - 1.466, 1.467
     - 16.20, 16.20
   * - ff_cold
     - 2.355, 2.357
     - 20.7, 20.6
     - 1.409, 1.412
     - 16.32, 16.32

In the same run each half self-resonates within 0.02 GHz of the antiphase figure. Every half stays far below the 4 nH limit and every self-resonance above 12 GHz, at all three corners.

The LB side carries the TopMetal1 underpass, and its Q reads 0.7 to 1.6% below the LA side's in that run. These are figures of the extracted cell with the kit's model library, not measured inductor data.

Checks
------

- drain1 passes drc, lvs (one inductor3, four ports) and pex in `signoff run signoff/ifamp.toml --only drc,lvs,pex`.
- `make xcheck` holds the extracted inductor3 values to the schematic's within 1%.
- tests/test_drain_bench.py runs the bench at tt on its own extraction and holds each side to the model within 5% in inductance, 10% in Q and 10% in self-resonance, and the two sides and the two halves to each other within 1%. A bench without the model library must fail.
