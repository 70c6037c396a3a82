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
   * - 500 um
     - 12 um
     - 5 um
     - 2, crossing at the top
     - 20 um to the pins

The kit's LVS deck reads it as w = 12 um, s = 5 um, d = 442 um and nr_r = 2. tests/test_drain_bench.py holds the four values predicted from the drawn cell to the table. A ptap ring on vss is placed 10 um outside the inductor marker, as for xfmr1.

The model gives each half 1.339 nH at DC with k = -0.604 between the halves, so a side driven in antiphase sees L (1 - k), about 2.15 nH at DC.

Figures at 5.5 GHz
------------------

The bench drives LA and LB in antiphase with the tap grounded and reads the inductance and Q of each side, then drives each half with the other end open. The model column is lucidband/spiral.py with its capacitances, where a side in antiphase is 1 / (Y11 - Y12) of its port admittance. The bench column is benches/drain.sp on the extracted drain1, from `make views` and then `signoff sim signoff/ifamp.toml drain --corner CORNER` on the build of this note's commit. Each cell gives the LA side, then the LB side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Side in antiphase, model / bench (nH)
     - Q of a side, model / bench
     - Half with the other end open, model / bench (nH)
     - Self-resonance in antiphase, model / bench (GHz)
   * - tt
     - 2.321, 2.332 / 2.335, 2.337
     - 15.6, 14.9 / 15.3, 15.1
     - 1.398, 1.400 / 1.403, 1.406
     - 17.3, 17.3 / 17.0, 17.0
   * - ss_hot
     - 2.351, 2.360 / 2.365, 2.366
     - 13.5, 12.5 / 13.0, 12.8
     - 1.426, 1.428 / 1.432, 1.433
     - 17.3, 17.2 / 16.9, 16.9
   * - ff_cold
     - 2.283, 2.297 / 2.298, 2.300
     - 20.0, 19.5 / 19.7, 19.6
     - 1.363, 1.366 / 1.368, 1.371
     - 17.4, 17.4 / 17.1, 17.1

Each half self-resonates within 0.01 GHz of the antiphase figure in the bench. Every half stays far below the 4 nH limit and every self-resonance above 12 GHz, at all three corners. The bench reads the self-resonance about 0.3 GHz lower than the model because the extracted cell adds Magic's wiring capacitance of the pin stubs (1.5 fF on each drain end). With those three capacitors taken out, the bench gives 17.3 GHz at tt, as the model does.

The LB side carries the TopMetal1 underpass, and the model gives it about 4% less Q than the LA side. In the bench the two sides differ by about 1%. These are predictions of a lumped model, not measured inductor data.

Checks
------

- drain1 passes drc, lvs (one inductor3, four ports) and pex in `signoff run signoff/ifamp.toml --only drc,lvs,pex`.
- `make xcheck` holds the extracted inductor3 values to the schematic's within 1%.
- tests/test_drain_bench.py runs the bench at tt on its own extraction and holds each side to the model within 5% in inductance, 10% in Q and 10% in self-resonance, and the two sides and the two halves to each other within 1%. A bench without the model library must fail.
