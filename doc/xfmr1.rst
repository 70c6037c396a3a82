Stage 1 transformer
===================

The stage 1 transformer (cell xfmr1) is one tapped octagonal spiral on TopMetal2 with TopMetal1 underpasses. LA is the gate winding end, LB the source winding end and LC the tap, which the amplifier grounds. The gate winding is the outer two turns and the source winding the inner turn, so n = sqrt(L_a / L_b) is about 2.

Geometry
--------

lucidband/geometry.py gives the segments of the spiral, and both the layout and the model read them. The search in lucidband/spiral.py (choose_transformer, bounded by a count of models) chose the geometry below for n within 5% of 2 and a source winding within 5% of 0.7 nH, each winding at most 4 nH and self-resonant at 12 GHz or above, with the outer size held to 350 um.

.. list-table::
   :header-rows: 1

   * - Outer size
     - Width
     - Space
     - Turns
     - Tap
     - Leads
   * - 350 um
     - 12 um
     - 5 um
     - 3 (12 quarters)
     - at quarter 8, one turn from LB
     - 23 um to the pins

The kit's LVS deck reads it as w = 12 um, s = 4.999 um, d = 292.002 um and nr_r = 2. The layout code predicts these four values from the drawn shapes with the deck's own measures, and tests/test_spiral_layout.py holds the prediction to runs of the deck on three geometries (two tapped, one centre-tapped) within 1%.

Model
-----

- Inductance is the Greenhouse sum of the partial inductances of the segments, leads included. For the whole winding Mohan's current-sheet expression gives 3.3% more at this geometry.
- Resistance comes from the kit's sheet resistances and TopVia2 resistance, with temperature coefficients and the corner's rmetal. A two-section ladder per path carries the skin effect up to 20 GHz.
- Each winding's oxide capacitance counts its area and the fringe of both edges, and a substrate branch (Csi with Rsi) follows it. Overlaps of underpasses with turns give the capacitance between terminals.
- models/spirals.lib holds the inductances and the ladders for ngspice. The extracted netlist holds the capacitances.

Extraction
----------

lucidband/extract.py reads each spiral back from the GDS by finding the geometry whose drawing equals the metal inside the marker. It runs Magic on a copy without that metal and adds one inductor3 line and the spiral's capacitors. `make xcheck` holds the extracted inductor3 values to the schematic's within 1%. The fault tap_off draws the tap a quarter turn along in the layout code only, and that check catches it (rb0, rc0 and four more ladder values differ).

Figures at 5.5 GHz
------------------

The model column is lucidband/spiral.py with its capacitances; its k is the DC value. The bench column is benches/xfmr.sp on the extracted xfmr1, from `signoff sim signoff/ifamp.toml xfmr` on commit f263a3f with the sizes of this note.

.. list-table::
   :header-rows: 1

   * - Corner
     - L_a model / bench (nH)
     - L_b model / bench (nH)
     - k model / bench
     - Q_a model / bench
     - Q_b model / bench
     - Self-resonance model / bench (GHz)
   * - tt
     - 2.695 / 2.710
     - 0.673 / 0.675
     - -0.510 / -0.544
     - 12.8 / 12.7
     - 9.50 / 9.50
     - 25.7 / 24.3
   * - ss_hot
     - 2.731 / 2.746
     - 0.688 / 0.689
     - -0.510 / -0.535
     - 11.1 / 11.0
     - 7.94 / 7.94
     - 25.6 / 24.2
   * - ff_cold
     - 2.650 / 2.664
     - 0.655 / 0.657
     - -0.510 / -0.557
     - 16.1 / 16.1
     - 12.6 / 12.6
     - 25.8 / 24.4

The bench self-resonance lies 1.4 GHz lower than the model's because the extracted cell adds Magic's wiring capacitance of the pin stubs and the overlap capacitors. These are predictions of a lumped model, not measured inductor data. The model is checked against nothing but its own second calculation (Mohan) and the ngspice runs of its library.

Coupling
--------

The coupling of a tapped planar spiral is about 0.5 in magnitude. The plan's input-admittance line assumes unity coupling, so the stage 1 sizing of build step 3 must carry k, as the plan's general form does.
