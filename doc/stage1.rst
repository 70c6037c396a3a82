Stage 1 layout
==============

The stage 1 cell (stage1) holds both half circuits of the first stage as the yin bench wires them: the two cascode columns, a transformer for each half, the drain spiral, the input and DC-block MIMs, the series and bias rppds, and the decoupling of the cascode gates. Every device is drawn by our own primitives. The cell is written flat, so our extractor and the kit's deck both see every pin and label in the top cell.

Floorplan
---------

The floorplan is built around the return path of each half. Each transformer's tap current leaves its LC pin and meets the other half's at one point on the centre line, so the differential current of the two taps closes there and nowhere else.

- The two transformers stand one above the other on the same x, with their pin edges facing each other across a channel of 120 um (CHANNEL in lucidband/layout.py). The p side is below with its pins up and the n side is its mirror above. The centre line of the cell is y = 0, halfway across the channel.
- Each half core (M1 below its cascode inside its own ptap ring) stands on its transformer's LB pin, the source pad on the pin. Both gate pads of a column face the taps.
- Each LC pin runs straight across the half channel on TopMetal2, 12 um wide and 60 um long, to the tap junction on the centre line. An 8 um square via stack from TopMetal2 to Metal1 stands at the junction and carries the vss port.
- The gate network of each half lies left of its tap strap: the series rppd on the LA pin, Cb above it and the input MIM beyond Cb, both 44 um tall so that they fit the half channel, and the bias rppd at the outer end. A 4 um TopMetal1 line runs under the tap strap from the MIM top plates to the M1 gate pad.
- Each cascode gate reaches its own 1.6 pF MIM (40 by 26.5 um) above its core through the 10 ohm damping rppd, and the MIM's bottom plate returns to the junction on a short Metal5 strap. A 400 ohm rppd from each cascode gate meets the shared vcas line on the centre line, which passes above the junction's via stack to the 2 pF vcas MIM (85 by 16 um) left of the junction, between the two gate networks.
- Each ring joins vss only through a Metal1 strap to the foot of the junction's via stack. No RF current flows through a ring, and the via stack carries only the taps' common-mode current and the returns of the cascode gate MIMs and the vcas MIM.
- The centre-tapped drain spiral stands to the right of the transformers, its marker 60 um from theirs, turned so that its pins face the channel (kdb.Trans.M45). LA sits below the centre line, LC (the vdd port) on it and LB above. Its LA and LB routes run 20 um straight from the pins, turn toward each other and run as a close pair, 10 um wide and 6 um apart, along the centre line to the cores, where each drops onto its drain pad.

The drain pads reach past the rings to x = 20 um, where the drain routes land. The floorplan has no place for a tuning MIM on the drains, whose return would not close at the taps, so the sizer's search offers none for stage 1 and the layout refuses one.

The kit's LVS deck reads a spiral turned on its side with the same w, s, d and nr_r as upright, and with LC in the middle of its terminals. signoff's lvs passed a trial cell of the drain spiral at each of the four orientations that face its pins sideways, and failed one whose schematic swaps LA and LC.

Routes
------

A route that carries RF current either leaves a spiral pin, and then travels in that spiral's inductor3 line, or is short and bounded. The routes that leave a pin are named in one place, layout.stage1_routes, which the layout code draws and the extractor reads. The table holds them as extracted from the cell that `lucidband size` draws for the chosen design ([stage1_routes] in design/ifamp.sizes.toml).

.. list-table::
   :header-rows: 1

   * - Route
     - From, to
     - Metal, width
     - Length
     - R at 27 C
     - L (partial, own)
     - In the extraction
   * - tap_p, tap_n
     - LC pin of xfmr_p or xfmr_n, tap junction
     - TopMetal2, 12 um
     - 60.0 um
     - 0.055 ohm
     - 32.0 pH
     - path c of the transformer's line, and a resistor
   * - drain_p, drain_n
     - LA or LB pin of the drain spiral, drain pad
     - TopMetal1, 10 um
     - 277.5 um
     - 0.500 ohm
     - 218.1 pH
     - path a or b of the drain spiral's line, and a resistor
   * - gate_p, gate_n
     - MIM top plates, M1 gate pad
     - TopMetal1, 4 um
     - 27.6 um
     - 0.124 ohm
     - 15.4 pH, bound 25 pH
     - left out
   * - cgate_p, cgate_n
     - cascode gate pad, damping rppd
     - Metal3, 2 um
     - 11.0 um
     - 0.482 ohm
     - 6.0 pH, bound 15 pH
     - left out
   * - LA and LB stubs of the transformers
     - pin, via stack of the series rppd or the source pad
     - TopMetal1, 12 um
     - 4 um
     -
     - about 1 pH
     - left out
   * - junction via stack
     - tap junction, vss port
     - TopMetal2 to Metal1, 8 um square
     - 13.2 um high
     -
     - 3.7 pH, common mode only
     - left out
   * - cascode MIM return
     - MIM bottom plate, junction
     - Metal5, 4.6 um
     - 7.2 um
     -
     - 2.6 pH
     - left out

- The extractor measures each named route's width along it from the GDS and adds its segments to the spiral's own, so the spiral's la, lb and k carry the route's partial inductance and its mutual inductance with the spiral. The model's ladder and the spiral's capacitances stay the spiral's own, because Magic sees the route's metal.
- The route's resistance comes from the kit's ITF sheet and via resistances. It goes in as a resistor from a node of the spiral's own to the net (RL1_lc, RL2_la, RL2_lb, RL3_lc). signoff reads a resistor's value only as a number, so the resistor holds the typical sheet resistance and follows the temperature through tc1 but not rmetal. At ss_hot the drain routes would read 0.16 ohm more.
- With the tap route the transformer's model reads L_a 2.681 nH, L_b 0.734 nH and k -0.470 at DC, against 2.657 nH, 0.694 nH and -0.510 without it. The chosen drain spiral (520 um, 14 um wide) reads 1.577 nH a half and k -0.453 with its routes, 1.354 nH and -0.599 without them. The routes add 0.25 nH to its differential inductance, the pair's mutual inductance included.
- Magic's resistance extraction (extresist) ran on the cell with the spiral metal removed (60 s, 20,588 resistors). It names every labelled point of a net after the net, so the tap stubs and the ring's vss label fold into one node, and the yin bench took 90 s a corner on it. The route resistors are therefore our own.

Coupling between spirals
------------------------

No extraction can carry the mutual inductance between two spiral lines. layout.stage1_couplings computes it from the same segments, routes included. The two transformers couple by at most 1.44% (between the source windings, whose taps are collinear where they meet), below the 2% that layout.check_couplings and the sizer hold. The drain spiral driven across LA and LB couples to each gate winding by 1.44% and to each source winding by 0.69%. In the differential mode the two gate windings add, so the drain loop couples to the two gate windings in series by about 2.0%.

lucidband.coupled writes an extracted cell's spiral lines out as their three paths each, coupled by the whole partial inductance matrix of all three spirals. With only each spiral's own couplings it repeats the extraction on the yin bench (S11, gain and mu within 0.001 dB and 0.0001). With every coupling it moves S11 by -0.07, -0.16 and +0.08 dB and the stage gain by -0.04, -0.02 and -0.07 dB at tt, ss_hot and ff_cold, and mu by less than 0.001 (runs of the yin bench on the extraction of this note's design). tests/test_coupled.py holds these shifts within 0.5 dB and the stage rows with every coupling in place.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - inp, inn
     - RF input, on the bottom plate of each input MIM, at the left end of the channel
   * - biasp, biasn
     - gate bias, at the far head of each bias rppd
   * - dp, dn
     - cascode drains, the stage outputs, on the drain pads
   * - vcas
     - shared cascode gate bias, decoupled to the junction by a 2 pF MIM; each cascode gate reaches it through its own 400 ohm rppd
   * - vdd
     - drain spiral tap, on its LC stub between the drain routes
   * - vss
     - on the foot of the junction's via stack, which joins the taps, the rings and the MIM bottom plates

Extraction
----------

stage1 is one of the cells with its own extraction (Makefile SPIRAL_CELLS). The extractor reads each spiral back from the GDS in the frame that puts its pins below with LA leftmost, whichever marker edge holds them, and names the lines L1 to L3 from the lowest marker: L1 is xfmr_p, L2 the drain spiral and L3 xfmr_n. Magic extracts the cell after the spiral metal inside the three markers has been removed, and the extraction adds each spiral line with its routes, its substrate network and overlap capacitors, and the four route resistors.

The extraction leaves out:

- the short routes of the table above, each held below its bound. tests/test_yin_bench.py inserts the gate and cascode gate lines, and the mutual inductance of the two collinear taps (about 7 pH, which adds to each tap in the differential mode), into the extracted cell, and the stage holds its rows at ss_hot and ff_cold with them.
- the resistance of wiring that is no named route
- the mutual inductance between spirals, which the coupled netlist holds instead
- the inductance of the vss and vdd connections beyond the cell's ports, which the block's supply network sets

Figures
-------

The yin and cm benches on the extracted cell, from `signoff run signoff/ifamp.toml` on the design of this note:

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - general form against the bench (%)
     - least gate conductance (mS)
     - gain (dB)
     - mu
     - common-mode mu
   * - tt
     - -11.96
     - 3.40
     - 0.239
     - 11.19
     - 1.037
     - 1.080
   * - ss_hot
     - -11.56
     - 3.73
     - 0.252
     - 10.58
     - 1.038
     - 1.112
   * - ff_cold
     - -12.44
     - 2.62
     - 0.239
     - 12.00
     - 1.032
     - 1.045

The common-mode bench drives both inputs in phase from 25 ohm and takes both drains in phase into 25 ohm, with the cell's vss and vdd ports on ideal supplies. Its least mu lies at an end of the sweep, 0.1 GHz at tt and ff_cold and 20 GHz at ss_hot. It falls below 1 once inductance stands between the vss port and the ground to which the source and load return: at tt, 30 pH gave 0.79 at 15.7 GHz and 100 pH gave 0.04 at 10.3 GHz (probe runs of the cm bench with a series inductor on vss). A 10 ohm resistor in series with that inductance brought 100 pH back to 1.00, but 300 pH still read 0.82. The block's ground network sets this inductance, so the case stands open in the design review and in the pending reason of spec:stability.

Checks
------

- `signoff run signoff/ifamp.toml` passes drc, lvs and pex for stage1, xfmr1 and drain1.
- `make xcheck` holds the three extracted inductor3 lines, routes included, to the schematic's within 1%.
- tests/test_stage1_layout.py holds the deck values and model values of each spiral as drawn to the schematic's, the taps to one point on the centre line, the drain routes to the drain pads, every route to a spiral pin, the tap path's inductance to a bar calculation within 10%, the transformers' coupling below 2%, and the sizes' route values to the floorplan within 1%. A named route that the layout does not hold fails.
- The fault long_tap_return sends each tap through its ring and a long bus to the junction, with the named routes along that path. The extraction then carries 31.8 ohm a side, and the stage reads S11 of -5.03 to -3.92 dB over the corners in the sign-off's fault run, which fails stage1_s11.
- `make rings` runs the project's own guard-ring rule on stage1 as well as on stage1_core. Both rings of stage1 are closed and on vss.
