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
- Each winding's oxide capacitance counts its area and the fringe of its edges, with the fringe of an edge that faces another turn closer than 8 um shielded the way Magic shields it, and a substrate branch (Csi with Rsi) follows it. Facing turns couple by Magic's sidewall capacitance, and underpasses by their overlap with the turns. For the whole xfmr1 metal the model gives 222 fF to the substrate against Magic's 279 fF, because the model also shields the 45 degree edges, which Magic leaves unshielded (a listed miss of tests/test_spiral.py).
- models/spirals.lib holds the inductances and the ladders for ngspice. The extracted netlist holds the capacitances.

Extraction
----------

lucidband/extract.py reads each spiral back from the GDS by finding the geometry whose drawing equals the metal inside the marker. It runs Magic on a copy without that metal and adds one inductor3 line and the spiral's capacitors. `make xcheck` holds the extracted inductor3 values to the schematic's within 1%. The fault tap_off draws the tap a quarter turn along in the layout code only, and that check catches it (rb0, rc0 and four more ladder values differ).

Figures at 5.5 GHz
------------------

The model column is lucidband/spiral.py with its capacitances; its k is the DC value. The bench column is benches/xfmr.sp on the extracted xfmr1, from `signoff sim signoff/ifamp.toml xfmr` on the build of this note's commit.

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
     - 2.877 / 2.894
     - 0.696 / 0.698
     - -0.510 / -0.560
     - 12.5 / 12.4
     - 9.57 / 9.56
     - 16.9 / 16.5
   * - ss_hot
     - 2.917 / 2.934
     - 0.711 / 0.713
     - -0.510 / -0.551
     - 10.7 / 10.7
     - 7.99 / 7.99
     - 16.8 / 16.4
   * - ff_cold
     - 2.826 / 2.843
     - 0.677 / 0.679
     - -0.510 / -0.572
     - 15.8 / 15.7
     - 12.7 / 12.7
     - 16.9 / 16.5

The bench reads its self-resonance 0.4 GHz lower than the model because the extracted cell adds Magic's wiring capacitance of the pin stubs. The k of the bench is read from the imaginary parts at 5.5 GHz, where the capacitances between the windings add to the magnetic coupling. These are predictions of a lumped model, not measured inductor data. The model is checked against its own second calculation (Mohan), the ngspice runs of its library and Magic's capacitance of the same metal, nothing else.

Coupling
--------

The coupling of a tapped planar spiral is about 0.5 in magnitude. The plan's input-admittance line assumes unity coupling, so the stage 1 sizing of build step 3 must carry k, as the plan's general form does.
