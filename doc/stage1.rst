Stage 1 layout
==============

The stage 1 cell (stage1) holds both half circuits of the first stage as the yin bench wires them: the two cascode columns, a transformer on each side, the drain spiral, the input, DC-block and tuning MIMs, the series and bias rppds, and a decoupling MIM on the cascode gates. Every device is drawn by our own primitives. The cell is written flat, so our extractor and the kit's deck both see every pin and label in the top cell.

Floorplan
---------

Each spiral's pins sit on one horizontal edge, and each lead runs straight from the turns to its pin. We therefore place each spiral so that its pins land on the terminals they meet. In this layout the lead is the entire route, and the spiral model, the schematic and the extraction all include it. Nothing is drawn between a pin and its terminal.

- The two transformers are placed below the cell's devices with their pins up. The p side is a mirror of xfmr1 in x and the n side is xfmr1 turned by 180 degrees, so the two sides mirror each other. LB lands on the source pad of M1, LA on a via stack on the lower head of the series rppd, and LC on a vss pad tied to the ring.
- The drain spiral is placed above with its pins down. LA and LB land on the top plates of the tuning MIMs, and LC carries the vdd port.
- Each cascode column (M1 below its cascode) has its own closed ptap ring on vss. The source pad sits just below the ring and the drain pad just above it. The gate network (Cb, input MIM, bias rppd) sits on the outer side of each ring, and a Metal1 to Metal5 vss bus joins the two rings.

We do not place stage1_core as one instance. Its source pads are 35.7 um apart, while the LB pins of two 350 um transformers must be at least 350 um apart, and every lead is vertical. The columns are drawn by the same cascode_column code as stage1_core, so the devices are the same. The drain spiral's LA and LB are 46 um apart, which cannot reach both drains at that spacing. Its pins therefore land on the tuning MIMs between the columns. Each drain pad is joined to its tuning MIM by a TopMetal2 strap, 6 um wide, that rises 41.6 um and then runs 220.5 um. This strap is the only long device-to-MIM wire in the cell.

Spacing and leads
-----------------

.. list-table::
   :header-rows: 1

   * - Spiral
     - Placement
     - Lead
     - Lead in its own cell
   * - xfmr_p (L1)
     - centre (-250, -198) um, mirrored in x, pins up
     - 23 um, the least the tap's TopMetal2 stub allows
     - 23 um (xfmr1)
   * - xfmr_n (L2)
     - centre (250, -198) um, turned 180 degrees, pins up
     - 23 um
     - 23 um (xfmr1)
   * - drain (L3)
     - centre (0, 375.5) um, pins down
     - 60 um
     - 20 um (drain1)

The turns of the two transformers are 150 um apart (0.43 of their outer size). The turns of the drain spiral are 148.5 um above those of the transformers. The drain lead is set by that spacing, and the transformer lead cannot be any shorter. The spiral model ignores coupling between spirals. tests/test_stage1_layout.py holds every pair to at least 0.4 of the smaller outer size.

With a 60 um lead the model gives each half of the drain spiral 1.371 nH with k = -0.583 (1.339 nH and -0.604 in drain1), so a side in antiphase is about 2.17 nH at DC. The transformers keep the values of xfmr1. These are the values that `lucidband schematic` writes into schematics/stage1.sch, from the same geometry, deck and model code as xfmr1 and drain1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - inp, inn
     - RF input, on the bottom plate of each input MIM
   * - biasp, biasn
     - gate bias, at the far head of each bias rppd
   * - dp, dn
     - cascode drains, the stage outputs
   * - vcas
     - cascode gates, decoupled to vss by a 2 pF MIM (36.46 um square)
   * - vdd
     - drain spiral tap
   * - vss
     - rings, transformer taps, MIM bottom plates

The input MIMs have their top plate on the gate, so both MIMs at the gate share their TopMetal1. The schematic orders their terminals to match. The amplifier model and the confirmation deck of doc/budget.rst put the input MIM's bottom plate on the gate instead. The general form of the stage 1 bench follows this cell (doc/stage1_input.rst), and the amplifier model must follow it too.

Extraction
----------

stage1 is one of the cells with its own extraction (Makefile SPIRAL_CELLS). Magic extracts the cell after the spiral metal inside the three markers has been removed. The extractor reads each spiral back from the GDS, in the frame that puts its pins below with LA leftmost, and adds one inductor3 line per spiral, named L1 to L3 from the lowest marker and then the leftmost. Each line carries its substrate network and overlap capacitors.

In the netlist that `make extracted` writes, the extraction carries:

- the three spirals with their leads, from the model as drawn
- Magic's capacitance of all metal outside the markers, about 451 fF in total. The largest parts are 41 fF from each drain to vss (pad, strap and landing), 31 fF from each drain to its cascode node, and 123 fF on vcas, of which 83 fF is to vss.

The extraction leaves out:

- the resistance and inductance of every wire outside the markers, most notably the two drain straps (262 um of TopMetal2 each)
- coupling between spirals, and between spiral metal and the wiring beside it, because Magic sees no spiral metal

Checks
------

- `signoff run signoff/ifamp.toml --only drc,lvs,pex` passes drc, lvs and pex for stage1, which includes LU.b. It reports 969,024 um2 of area (stage1.area_um2) and 1,593 fF of wiring (stage1.wiring_fF, spiral capacitors included).
- `make views xcheck` holds the three extracted inductor3 lines to the schematic's within 1%.
- tests/test_stage1_layout.py holds the deck values and model values of each spiral as drawn to the schematic's. It also checks that each pin meets its schematic net, that every pin other than the vdd port lands on a via stack or MIM, that every port is labelled once, that no kit cell is present, and the spiral spacing.

The project's own guard-ring rule (lucidband.guardring) cannot judge this cell. Its connectivity joins the three terminals of each spiral through their metal and the two plates of each MIM through its cuts, so it reports both rings as shorted to the other nets. `make rings` still checks stage1_core only, and the kit's LU.b and LVS cover this cell.
