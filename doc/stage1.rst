Stage 1 layout
==============

The stage 1 cell (stage1) holds both half circuits of the first stage as the yin bench wires them: the two cascode columns, a transformer on each side, the drain spiral, the input and DC-block MIMs, the series and bias rppds, the tuning MIMs where the sizes ask for them, and the decoupling of the cascode gates. Every device is drawn by our own primitives. The cell is written flat, so our extractor and the kit's deck both see every pin and label in the top cell.

Floorplan
---------

Each spiral's pins sit on one horizontal edge, and each lead runs from the turns to its pin. We therefore place each spiral so that its pins land on the terminals they meet. In this layout the lead is the entire route, and the spiral model, the schematic and the extraction all include it. Nothing is drawn between a pin and its terminal.

- The two transformers are placed below the cell's devices with their pins up. The p side is a mirror of xfmr1 in x and the n side is xfmr1 turned by 180 degrees, so the two sides mirror each other. LB lands on the source pad of M1, LA on a via stack on the lower head of the series rppd, and LC on a vss pad tied to the ring.
- The drain spiral is placed above with its pins down. Its LA and LB leads drop from the turns and then run sideways on TopMetal1, two widths above the pin edge and 73.6 um below the turns, to pins over the two drain pads. LC carries the vdd port between them.
- Each cascode column (M1 below its cascode) has its own closed ptap ring on vss. The source pad sits just below the ring and the drain pad just above it. The gate network (Cb, input MIM, bias rppd) sits on the outer side of each ring, and a Metal1 to Metal5 vss bus joins the two rings.
- A tuning MIM, where the sizes ask for one, sits just outside its ring beside the drain pad, with its bottom plate on the vss bus and its top plate joined to the drain pad on TopMetal1. The chosen design has none.
- Each cascode gate has its own MIM (150 by 7 um, 1.6 pF) on the vss bus beside its ring. The gate pad reaches it through 12 um of Metal3 and a 10 ohm rppd (20 by 0.5 um) whose upper head carries a TopMetal1 bar onto the MIM's plate, and a 400 ohm rppd leads from the gate to the shared vcas line. The shared line crosses the centre to the vcas port and to a 2 pF MIM below the bus, between the transformers. A line from each gate to the centre alone would leave about 0.29 nH between the gate and its AC ground, which takes the stage's mu to about 0.5 (the note Design review, section Review of the stage 1 layout changes, case 2). The 400 ohm rppd keeps that line from resonating with the local MIMs, and the 10 ohm rppd damps each MIM against the inductance of its own return to the tap (section Review of the damped cascode gate MIMs).

We do not place stage1_core as one instance. Its source pads are 35.7 um apart, while the LB pins of two 350 um transformers must be at least 350 um apart, and every lead is vertical. The columns are drawn by the same cascode_column code as stage1_core, so the devices are the same. The ends of the drain spiral are 46 um apart, so straight leads could not reach both drains. Its leads are carried out to the drain pads instead, 253 um either side of the centre. A pin stays a width inside the turns' outer edge, because the kit's deck reads d from the extent of the metal in the marker, and it must overlap its drain pad by at least half its width (all of its 10 um here). The drain spiral's marker must also stay clear of the gate networks above the drain pads, which holds the spiral to 530 um or less. The budget search holds every drain spiral it tries to these rules.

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
     - centre (0, 390.5) um, pins down
     - 101.58 um, LA and LB out to 253 um either side
     - the same (drain1)

The turns of the two transformers are 150 um apart (0.43 of their outer size). The turns of the drain spiral are 148.5 um above those of the transformers, and its pins are at the top of the drain pads, which sets the lead. The spiral model ignores coupling between spirals. tests/test_stage1_layout.py holds every pair to at least 0.4 of the smaller outer size.

With these leads the model gives each half of the 530 um, 10 um wide drain spiral 1.69 nH with k = -0.51, so a side in antiphase is about 2.55 nH at DC. The transformers keep the values of xfmr1. These are the values that `lucidband schematic` writes into schematics/stage1.sch, from the same geometry, deck and model code as xfmr1 and drain1.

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
     - shared cascode gate bias, decoupled to vss by a 2 pF MIM (36.46 um square); each cascode gate reaches it through its own 400 ohm rppd
   * - vdd
     - drain spiral tap
   * - vss
     - rings, transformer taps, MIM bottom plates

The input MIMs have their top plate on the gate, so both MIMs at the gate share their TopMetal1. The schematic orders their terminals to match. The general form of the stage 1 bench (doc/stage1_input.rst), the amplifier model and the confirmation deck of doc/budget.rst all put the input MIM's bottom plate on the pin, as this cell does.

Extraction
----------

stage1 is one of the cells with its own extraction (Makefile SPIRAL_CELLS). Magic extracts the cell after the spiral metal inside the three markers has been removed. The extractor reads each spiral back from the GDS, in the frame that puts its pins below with LA leftmost, and adds one inductor3 line per spiral, named L1 to L3 from the lowest marker and then the leftmost. Each line carries its substrate network and overlap capacitors.

In the netlist that `make extracted` writes, the extraction carries:

- the three spirals with their leads, from the model as drawn
- Magic's capacitance of all metal outside the markers, about 743 fF in total. On each side the largest parts are 48 fF from the cascode gate node to vss (its line, the damping rppd's head and the feed rppd), 47 fF from the block node to vss (mostly Cb's bottom plate), 31 fF from the source to the cascode node and 31 fF from the cascode node to the drain along the device buses, 32 fF from the gate to vss and 26 fF from the input pin to vss (the input MIM's bottom plate). The drain holds 16 fF to vss and 9 fF to its cascode gate node. The top plate of each cascode gate's MIM (vmp, vmn) holds its bar's capacitance to vss and 3 fF to its gate, which the sizer counts to vss.

The sizer reads these capacitors from its own extraction of the cell, averaged over both sides, and its amplifier model carries them (the note Two-stage budget, section The amplifier model).

The extraction leaves out:

- the resistance and inductance of every wire outside the markers. Three of them carry RF current that no model holds. The vss bus that joins the two transformer taps, 590 um apart, closes the differential loop, and as straight bars along the drawn path it is about 0.26 nH a side. The 12 um of Metal3 from each cascode gate pad to its damping rppd is about 12 pH. Each cascode gate MIM returns to its transformer's tap along the bus, across its ring and over the strap to the tap pad, about 0.07 nH, leaving out the stretch under the MIM, whose plate carries the same current the other way. With all three inserted into the extracted cell the stage reads S11 of -10.10, -9.69 and -10.71 dB, 1.7 to 1.9 dB less gain and a least mu of 1.019, 1.021 and 1.011 at tt, ss_hot and ff_cold (probe runs on commit 20d1315; tests/test_yin_bench.py holds S11 and mu at ss_hot and ff_cold). The floorplan still does not join the taps at one point (the note Design review, section Review of the damped cascode gate MIMs, case 1).
- coupling between spirals, and between spiral metal and the wiring beside it, because Magic sees no spiral metal

Checks
------

- `signoff run signoff/ifamp.toml` passes drc, lvs and pex for stage1, which includes LU.b, on commit 20d1315. It reports 951,104 um2 of area (stage1.area_um2) and 1,750 fF of wiring (stage1.wiring_fF, spiral capacitors included).
- `make views xcheck` holds the three extracted inductor3 lines to the schematic's within 1%.
- tests/test_stage1_layout.py holds the deck values and model values of each spiral as drawn to the schematic's. It also checks that each pin meets its schematic net, that every pin other than the vdd port lands on a via stack or MIM, that the drain spiral's pins stand on the drain pads, that every port is labelled once, that no kit cell is present, and the spiral spacing.
- `make rings` runs the project's own guard-ring rule (lucidband.guardring) on stage1 as well as on stage1_core. The rule cuts the top metals inside each inductor marker and does not join a MIM's plates through the TopVia1 cuts on its dielectric, as the kit's LVS treats both as devices. Both rings of stage1 are closed and on vss.
