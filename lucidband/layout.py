import argparse
import functools
import os
from pathlib import Path

import klayout.db as kdb

from . import geometry, layers, passives, primitives, routes, spiral
from .errors import LucidbandError
from .primitives import Box, Canvas, mim, mos, rppd, tie_ring, um, via_stack
from .sizes import SIZES, read as read_sizes

PAD = 4000          # gate via stack footprint, nm
PAD_HEIGHT = 4000   # source and drain via stacks span their device
RING_MARGIN = 1000  # content to the ring's inner edge, nm
COLUMN_GAP = 1000   # Metal1 gate bars of the two columns
STACK_GAP = 600     # Metal1 gate straps of M1 and its cascode


def gate_pad(canvas, device, direction, top=layers.TOPMETAL2):
    """A via stack pad from Metal1 up to top beside a device's gate strap, on the side direction points to."""
    middle = device["activ"].center[1]
    side = device["gate_sides"][0 if direction < 0 else 1]
    edge = side.x1 if direction < 0 else side.x2
    pad_x = edge + direction * 1200
    pad = Box(pad_x, middle - PAD // 2, pad_x + direction * PAD, middle + PAD // 2)
    via_stack(canvas, pad, layers.METAL1, top)
    canvas.rect(layers.METAL1, Box(edge, middle - 300, pad_x, middle + 300))
    return pad


def cascode_column(canvas, sizes, x0, y0):
    """M1 with its cascode M2 above it, the M1 drain bus joined to the M2 source bus."""
    length, finger = um(sizes["l_um"]), um(sizes["finger_w_um"])
    lower = mos(canvas, "nmos", int(sizes["m1_ng"]), finger, length, x0, y0)
    upper_y = lower["outline"].y2 + STACK_GAP + (lower["activ"].y1 - lower["outline"].y1)
    upper = mos(canvas, "nmos", int(sizes["m2_ng"]), finger, length, x0, upper_y)
    joint = Box(lower["drain_bus"].x1, lower["drain_bus"].y1, lower["drain_bus"].x2, upper["source_bus"].y2)
    canvas.rect(layers.METAL2, joint)
    return lower, upper


def stage1_core(sizes_path, layout=None):
    sizes = read_sizes(sizes_path, ("stage1_core",))["stage1_core"]
    layout = layout or new_layout()
    canvas = Canvas(layout, "stage1_core")

    # DEVICES
    left_m1, left_m2 = cascode_column(canvas, sizes, 0, 0)
    right_x = left_m1["outline"].x2 + COLUMN_GAP + (left_m1["activ"].x1 - left_m1["outline"].x1)
    right_m1, right_m2 = cascode_column(canvas, sizes, right_x, 0)

    # CASCODE GATES
    top_left, top_right = left_m2["gate_straps"][1], right_m2["gate_straps"][1]
    bridge = canvas.rect(layers.METAL1, Box(top_left.x2, top_left.y1, top_right.x1, top_left.y2))

    # RF PORTS ON VIA STACKS
    ports = {}
    for name, m1, m2, outward in (("p", left_m1, left_m2, -1), ("n", right_m1, right_m2, 1)):
        activ = m1["activ"]
        ports[f"g{name}"] = gate_pad(canvas, m1, outward)

        source_pad_top = m1["outline"].y1 - 1200
        source_pad = Box(activ.x1, source_pad_top - PAD_HEIGHT, activ.x2, source_pad_top)
        via_stack(canvas, source_pad, layers.METAL2, layers.TOPMETAL2)
        canvas.rect(layers.METAL2, Box(activ.x1, source_pad.y2 - 100, activ.x2, m1["source_bus"].y1 + 100))
        ports[f"s{name}"] = source_pad

        drain_pad_bottom = m2["outline"].y2 + 1200
        drain_pad = Box(activ.x1, drain_pad_bottom, activ.x2, drain_pad_bottom + PAD_HEIGHT)
        via_stack(canvas, drain_pad, layers.METAL2, layers.TOPMETAL2)
        canvas.rect(layers.METAL2, Box(activ.x1, m2["drain_bus"].y2 - 100, activ.x2, drain_pad.y1 + 100))
        ports[f"d{name}"] = drain_pad

    # GUARD RING
    ring = tie_ring(canvas, canvas.extent.grown(RING_MARGIN), kind="ptap")

    # LABELS
    for name, pad in ports.items():
        canvas.label(layers.TOPMETAL2, Box(pad.center[0] - 1000, pad.y1 + 500, pad.center[0] + 1000, pad.y2 - 500), name)
    canvas.label(layers.METAL1, Box(bridge.x1 + 200, bridge.y1, bridge.x2 - 200, bridge.y2), "vcas")
    canvas.label(layers.METAL1, Box(ring.x1, ring.y1, ring.x1 + 400, ring.y1 + 400), "vss")
    return canvas.cell


# SPIRALS
PORT_STUB = 4000    # lead beyond the inductor marker, where the port is labelled
RING_GAP = 10000    # spiral marker to the substrate ring around it


def draw_spiral(canvas, spiral):
    """A tapped or centre-tapped spiral with the kit's inductor marking, so the LVS deck reads an inductor3.

    Returns the marker box and, for each pin, the box of its stub outside the marker.
    """
    build = geometry.symmetric if isinstance(spiral, geometry.Symmetric) else geometry.tapped
    segments, paths, vias, pins = build(spiral)
    via_points = {via.centre for via in vias}
    for path in paths:
        polygon = primitives.path_polygon(list(path.points), path.width,
                                          extend_start=path.points[0] in via_points,
                                          extend_end=path.points[-1] in via_points)
        canvas.polygon(layers.BY_NAME[path.layer], polygon)
    for via in vias:
        square = Box(via.centre[0] - via.size // 2, via.centre[1] - via.size // 2,
                     via.centre[0] + via.size // 2, via.centre[1] + via.size // 2)
        primitives.cut_array(canvas, layers.TOPVIA2, square.grown(-primitives.TOPVIA2_ENCLOSURE),
                             primitives.TOPVIA2, primitives.TOPVIA2_SPACE)

    marker = canvas.rect(layers.IND, Box(*spiral.marker()))
    layer_of = {"LA": layers.TOPMETAL1, "LB": layers.TOPMETAL1, "LC": layers.TOPMETAL2}
    w = spiral.width
    stubs = {}
    for name, (x, y) in pins.items():
        inside, outside = Box(x - w // 2, y, x + w // 2, y + w), Box(x - w // 2, y - PORT_STUB, x + w // 2, y)
        canvas.rect(layers.IND_PIN, inside)
        canvas.cell.shapes(canvas.index(layers.IND_TEXT)).insert(kdb.Text(name, kdb.Trans(*inside.center)))
        canvas.rect(layer_of[name], outside)
        stubs[name] = (outside, layer_of[name])
    label = kdb.Text("inductor3", kdb.Trans(0, 0))
    canvas.cell.shapes(canvas.index(layers.TEXT)).insert(label)
    return marker, stubs


def deck_values(cell):
    """w, s, d (um) and nr_r as the kit's LVS deck will read the spiral drawn in cell.

    This follows the deck's own measures: w is the least projected width of the TopMetal2 inside
    the marker, s the least Euclidean space between its pieces, nr_r the number of those pieces,
    and d the length of the marker-extent edges that neither touch a pin nor meet such an edge,
    less the width and space of nr_r turns.
    """
    layout = cell.layout()

    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    marker = region(layers.IND).merged()
    if marker.count() != 1:
        raise LucidbandError(f"cell {cell.name} holds {marker.count()} inductor markers, not one")
    core = ((region(layers.TOPMETAL1) + region(layers.TOPMETAL2)) & marker).merged()
    ports = (region(layers.IND_PIN) & core).interacting(marker.edges())
    if ports.count() != 3:
        raise LucidbandError(f"cell {cell.name} has {ports.count()} inductor pins on the marker edge, not 3")
    turns_metal = (region(layers.TOPMETAL2) & core).merged()
    longest = max(edge.length() for edge in marker.edges().each())

    widths = [pair.distance() for pair in turns_metal.width_check(
        longest, False, kdb.Metrics.Projection, None, 10).each() if pair.distance() > 0]
    spaces = [pair.distance() for pair in turns_metal.space_check(longest, True).each()]
    if not widths or not spaces:
        raise LucidbandError(f"cell {cell.name}: the deck would read no width or no space of the turns")
    width, space, count = min(widths), min(spaces), turns_metal.count()

    extents = core.extents().edges()
    free = extents.not_interacting(extents.interacting(ports))
    diameter = max(free.length() - 2 * (count - 1) * space - 2 * count * width, 0)
    values = {"w": width / 1000, "s": space / 1000, "d": diameter / 1000, "nr_r": count}
    for name in ("w", "s", "d"):
        if values[name] <= 0:
            raise LucidbandError(f"cell {cell.name}: the deck would read {name} = 0, which the sign-off refuses")
    return values


def spiral_cell(name, section, shape_of):
    """Layout function of a cell that holds one spiral, drawn from its sizes section and ringed on vss."""
    def draw(sizes_path, layout=None):
        shape = shape_of(read_sizes(sizes_path, (section,)))
        canvas = Canvas(layout or new_layout(), name)
        marker, stubs = draw_spiral(canvas, shape)
        for pin, (box, layer) in stubs.items():
            canvas.label(layer, box, pin.lower())
        ring = tie_ring(canvas, marker.grown(RING_GAP), kind="ptap")
        canvas.label(layers.METAL1, Box(ring.x1, ring.y1, ring.x1 + 400, ring.y1 + 400), "vss")
        return canvas.cell

    return draw


def drain_spiral(sizes, section="stage1_drain"):
    """A centre-tapped drain spiral drawn from its section as sizes.read returns it."""
    table = sizes[section]
    return geometry.Symmetric(outer=um(table["outer_um"]), width=um(table["width_um"]),
                              space=um(table["space_um"]), lead=um(table["lead_um"]),
                              spread=um(table.get("spread_um", 0))).check()


def transformer(sizes):
    """The stage 1 transformer drawn from the [xfmr1] section as sizes.read returns it."""
    table = sizes["xfmr1"]
    return geometry.Spiral(outer=um(table["outer_um"]), width=um(table["width_um"]), space=um(table["space_um"]),
                           quarters=table["quarters"], tap_q=table["tap_q"], lead=um(table["lead_um"])).check()


def new_layout():
    layout = kdb.Layout()
    layout.dbu = layers.DBU_UM
    return layout


xfmr1 = spiral_cell("xfmr1", "xfmr1", transformer)
drain1 = spiral_cell("drain1", "stage1_drain", drain_spiral)


# STAGE 1
# The two transformers stand one above the other with their pin edges facing across a channel, the
# p side below with its pins up and the n side its mirror above. Each half core stands on its
# transformer's LB pin inside the channel, and the two LC pins face each other, so the taps meet on
# the centre line (y = 0) after CHANNEL / 2 of strap each. The drain spiral stands to the right,
# turned so that its pins face the channel, and its LA and LB routes run along the channel to the
# drain pads. The gate networks lie left of the taps and the cascode gate networks right of them,
# above each core, so that every RF return closes at the tap junction.
CHANNEL = 120000        # pin edge to pin edge of the two transformers
DRAIN_GAP = 60000       # transformer markers to the drain spiral's marker
DRAIN_LEAD = 20000      # drain spiral's own leads, inside its marker
DRAIN_LAND = 20000      # x where each drain route drops onto its drain pad
DRAIN_PAIR_SPACE = 6000     # between the two drain routes where they run together
# The drain routes keep one width whatever the drain spiral's, so that the search's moves of the
# spiral leave the wiring they add to each drain unchanged.
DRAIN_ROUTE_WIDTH = 10000
DRAIN_ROUTE_RUN = 20000     # straight run from each pin before the route turns toward the other
GATE_MIM_Y = 6000       # lower edge of Cb and the input MIM, local frame
GATE_MIM_HEIGHT_UM = 44.0
CASCODE_Y = 26000       # body of each damping rppd, local frame
JUNCTION = 8000         # side of the via stack from the tap junction to the vss port
VCAS_DECAP = passives.Mim("CDEC", 85.0, 16.0)     # 2 pF between the gate networks
STAGE1_SECTIONS = ("stage1_core", "xfmr1", "stage1_drain", "stage1_input")
SIDES = {"p": kdb.Trans(0, -CHANNEL // 2), "n": kdb.Trans(kdb.Trans.M0, 0, CHANNEL // 2)}


def stage1_transformer(shape):
    """The stage 1 transformer with the shortest lead, as the stage 1 cell draws it."""
    return geometry.Spiral(outer=shape.outer, width=shape.width, space=shape.space, quarters=shape.quarters,
                           tap_q=shape.tap_q, lead=geometry.Spiral.least_lead(shape.width, shape.space)).check()


def drain_spiral_of(shape):
    """A drain spiral with the stage 1 cell's own leads, which the routes to the drain pads extend."""
    return geometry.Symmetric(outer=shape.outer, width=shape.width, space=shape.space, lead=DRAIN_LEAD).check()


def _local(point, side):
    """A point of a half's own frame in the cell's frame."""
    moved = SIDES[side] * kdb.Point(*point)
    return moved.x, moved.y


def stage1_placements(sizes, drain=None):
    """Each spiral of the stage 1 cell, without its routes, with the transformation that places it.

    drain, where given, stands for the drain spiral of the stage1_drain section.
    """
    xfmr = stage1_transformer(transformer(sizes))
    drain = drain_spiral_of(drain or drain_spiral(sizes))
    own = in_half(xfmr)
    x = xfmr.side + DRAIN_GAP + drain.edge
    return {"xfmr_p": (xfmr, SIDES["p"] * own), "xfmr_n": (xfmr, SIDES["n"] * own),
            "drain": (drain, kdb.Trans(kdb.Trans.M45, x, 0))}


def in_half(xfmr):
    """The transformer's place in a half's own frame: below y = 0, pins up."""
    return kdb.Trans(kdb.Trans.M0, 0, -xfmr.edge)


def pin_point(shape, trans, pin):
    """A spiral's pin point on its marker edge, in the frame that trans places the spiral in."""
    shape = geometry.base(shape)
    build = geometry.symmetric if isinstance(shape, geometry.Symmetric) else geometry.tapped
    point = trans * kdb.Point(*build(shape)[3][pin])
    return point.x, point.y


def _text(canvas, layer, box, name):
    """A net name on metal without a pin shape, for a net inside the cell."""
    x, y = box.center
    text = kdb.Text(name, kdb.Trans(primitives.snap(x), primitives.snap(y)))
    text.size = 100
    canvas.cell.shapes(canvas.index(layers.text(layer))).insert(text)


def _place_spiral(canvas, name, shape, trans):
    """Draw a spiral in a cell of its own, place it, and return its pin stubs in the cell's frame."""
    sub = Canvas(canvas.layout, f"{canvas.cell.name}_{name}")
    _, stubs = draw_spiral(sub, shape)
    canvas.cell.insert(kdb.CellInstArray(sub.cell.cell_index(), trans))
    placed = {}
    for pin, (box, layer) in stubs.items():
        moved = kdb.Box(box.x1, box.y1, box.x2, box.y2).transformed(trans)
        placed[pin] = (Box(moved.left, moved.bottom, moved.right, moved.top), layer)
    return placed


# HALF CORE
def half_core(canvas, sizes, column):
    """M1 and its cascode in their own ring, the source pad below the ring and the drain pad above.

    Both gate pads face -x, toward the taps. column is the x of the source pad's centre. The drain
    pad reaches right past the ring to DRAIN_LAND, where the drain route lands.
    """
    probe = Canvas(new_layout(), "probe")
    lower, _ = cascode_column(probe, sizes, 0, 0)
    width = lower["activ"].width
    x0 = column - width // 2
    source_pad = Box(x0, 0, x0 + width, PAD_HEIGHT)
    ring_bottom = source_pad.y2 + RING_MARGIN + 400
    y0 = ring_bottom + RING_MARGIN - lower["outline"].y1
    m1, m2 = cascode_column(canvas, sizes, x0, y0)

    pads = {"gate": gate_pad(canvas, m1, -1), "vcas": gate_pad(canvas, m2, -1, layers.METAL3)}
    inner = m1["outline"].union(m2["outline"]).union(pads["gate"]).union(pads["vcas"]).grown(RING_MARGIN)
    ring = tie_ring(canvas, inner, kind="ptap")

    via_stack(canvas, source_pad, layers.METAL2, layers.TOPMETAL2)
    canvas.rect(layers.METAL2, Box(x0, source_pad.y2 - 100, x0 + width, m1["source_bus"].y1 + 100))
    drain_pad = Box(x0, ring.y2 + RING_MARGIN, DRAIN_LAND + 5000, ring.y2 + RING_MARGIN + PAD_HEIGHT)
    via_stack(canvas, drain_pad, layers.METAL2, layers.TOPMETAL2)
    canvas.rect(layers.METAL2, Box(x0, m2["drain_bus"].y2 - 100, x0 + width, drain_pad.y1 + 100))
    joint_y = (m1["outline"].y2 + m2["outline"].y1) // 2
    joint = Box(m1["drain_bus"].x1, joint_y, m1["drain_bus"].x2, joint_y)
    pads.update(source=source_pad, drain=drain_pad, ring=ring, middle=m1["activ"].center[1], joint=joint)
    return pads


# GATE NETWORK
def gate_network(canvas, sizes, core, stubs, names):
    """Series rppd, Cb, the input MIM and the bias rppd of one half, left of the tap.

    The transformer's LA pin lands on the series rppd, whose far head carries Cb's bottom plate.
    Cb and the input MIM share their TopMetal1 top plates, which are the gate node, and a
    TopMetal1 line under the tap strap joins them to the gate pad.
    """
    table = sizes["stage1_input"]
    la, _ = stubs["LA"]
    gate = core["gate"]
    middle = core["middle"]

    # SERIES RPPD UNDER LA
    rs_w, _ = primitives.rppd_size(table["rs_w_um"], table["rs_l_um"])
    rs_x = la.x2 - rs_w
    series = rppd(canvas, table["rs_w_um"], table["rs_l_um"], rs_x, 2300)
    via_stack(canvas, Box(la.x1, 300, la.x2, series["ends"][0].y2 - 50), layers.METAL1, layers.TOPMETAL1)
    block = via_stack(canvas, Box(rs_x, series["ends"][1].y1, rs_x + rs_w, GATE_MIM_Y), layers.METAL1,
                      layers.METAL5)

    # CB ABOVE THE SERIES RPPD, AND THE GATE LINE
    cb_w, _ = primitives.mim_size(table["cb_w_um"], table["cb_l_um"])
    cb = mim(canvas, table["cb_w_um"], table["cb_l_um"], la.x2 - cb_w, GATE_MIM_Y)
    canvas.rect(layers.TOPMETAL1, Box(cb["plus"].x2, middle - PAD // 2, gate.x1, middle + PAD // 2))

    # INPUT MIM, TOP PLATE ON THE GATE AND THE PIN ON ITS BOTTOM PLATE
    cin_w, _ = primitives.mim_size(table["cin_w_um"], table["cin_l_um"])
    cin_right = cb["minus"].x1 - 2800
    cin = mim(canvas, table["cin_w_um"], table["cin_l_um"], cin_right - cin_w, GATE_MIM_Y)
    plate_y = cb["plus"].y2 - 12000
    canvas.rect(layers.TOPMETAL1, Box(cin["plus"].x2, plate_y, cb["plus"].x1, plate_y + 10000))
    pin_right = cin["minus"].x1 - 1400
    pin_pad = Box(pin_right - PAD, plate_y + 3000, pin_right, plate_y + 3000 + PAD)
    via_stack(canvas, pin_pad, layers.METAL5, layers.TOPMETAL2)
    canvas.rect(layers.METAL5, Box(pin_pad.x2 - 200, pin_pad.y1 + 200, cin["minus"].x1 + 100, pin_pad.y2 - 200))
    canvas.label(layers.TOPMETAL2, pin_pad.grown(-500), names["input"])

    # BIAS RPPD LEFT OF THE INPUT MIM
    rb_w, rb_l = primitives.rppd_size(table["rbias_w_um"], table["rbias_l_um"])
    rb_x = cin["minus"].x1 - 2400 - rb_w
    bias = rppd(canvas, table["rbias_w_um"], table["rbias_l_um"], rb_x, GATE_MIM_Y + 4000)
    low, high = bias["ends"]
    head = via_stack(canvas, Box(rb_x + rb_w - 2000, high.y1, rb_x + rb_w, high.y1 + 2000), layers.METAL1,
                     layers.TOPMETAL1)
    canvas.rect(layers.TOPMETAL1, Box(head.x1, head.y1, cin["plus"].x1 + 100, head.y2))
    bias_pad = Box(rb_x + rb_w - PAD, low.y2 - PAD, rb_x + rb_w, low.y2)
    via_stack(canvas, bias_pad, layers.METAL1, layers.TOPMETAL2)
    canvas.label(layers.TOPMETAL2, bias_pad.grown(-500), names["bias"])

    # INNER NET NAMES
    # The extraction keeps these names, so a bench can probe the gate and the general form can
    # read the wiring capacitors of each node.
    _text(canvas, layers.TOPMETAL2, gate, names["gate"])
    _text(canvas, layers.METAL5, block, names["block"])
    _text(canvas, layers.METAL2, core["joint"], names["cascode"])
    return {"cb": cb, "cin": cin, "pin": pin_pad}


# CASCODE GATE NETWORK
def cascode_network(canvas, core, tap_right, names):
    """The cascode gate's damping rppd and its own MIM above the core, and the feed rppd to the
    shared vcas line on the centre line.

    The MIM's bottom plate reaches the tap junction on Metal5 along the centre line. tap_right is
    the right edge of the tap strap. Returns the feed rppd's line up to the centre line.
    """
    local_mim, damping, feed = passives.CASCODE_MIM, passives.CASCODE_DAMPING, passives.CASCODE_RPPD
    pad = core["vcas"]
    half = CHANNEL // 2

    # VCAS LINE UP FROM THE PAD
    damping_w, _ = primitives.rppd_size(damping.w_um, damping.l_um)
    resistor = rppd(canvas, damping.w_um, damping.l_um, pad.x1, CASCODE_Y)
    low, high = resistor["ends"]
    line = Box(pad.x1, pad.y1, pad.x1 + 2000, low.y2)
    canvas.rect(layers.METAL3, line)
    via_stack(canvas, Box(pad.x1, low.y1, pad.x1 + 2000, low.y2 + 300), layers.METAL1, layers.METAL3)

    # CASCODE MIM ABOVE THE DAMPING RPPD
    _, mim_l = primitives.mim_size(local_mim.w_um, local_mim.l_um)
    plates = mim(canvas, local_mim.w_um, local_mim.l_um, tap_right + 2600, half - 2600 - mim_l)
    top = via_stack(canvas, Box(pad.x1 + damping_w - 2000, high.y1, pad.x1 + damping_w, high.y2 + 1800),
                    layers.METAL1, layers.TOPMETAL1)
    canvas.rect(layers.TOPMETAL1, Box(top.x1, top.y1, top.x2, plates["plus"].y1 + 1000))
    _text(canvas, layers.TOPMETAL1, top, names["plate"])
    _text(canvas, layers.METAL3, line, names["cgate"])

    # FEED RPPD TO THE SHARED LINE
    feed_w, feed_l = primitives.rppd_size(feed.w_um, feed.l_um)
    feed_x = plates["minus"].x2 + 1000
    feeder = rppd(canvas, feed.w_um, feed.l_um, feed_x, CASCODE_Y)
    feed_low, feed_high = feeder["ends"]
    via_stack(canvas, Box(feed_x, feed_low.y1 - 300, feed_x + feed_w, feed_low.y2), layers.METAL1, layers.METAL3)
    canvas.rect(layers.METAL3, Box(pad.x1, low.y1 - 300, feed_x + feed_w, low.y1 + 700))
    head = via_stack(canvas, Box(feed_x, feed_high.y1, feed_x + feed_w, feed_high.y2 + 300), layers.METAL1,
                     layers.METAL3)
    feed_line = canvas.rect(layers.METAL3, Box(head.x1, head.y1, head.x2, half))

    # MIM RETURN TO THE JUNCTION
    minus = plates["minus"]
    canvas.rect(layers.METAL5, Box(tap_right - JUNCTION // 2, minus.y2 - 2000, minus.x1 + 500, half))
    return feed_line


# HALF
def stage1_half(layout, sizes, side):
    """One half circuit in its own frame: the transformer below y = 0 with its pins up, the core,
    the gate network and the cascode gate network above it, up to the centre line at CHANNEL / 2."""
    canvas = Canvas(layout, f"stage1_{side}")
    xfmr = stage1_transformer(transformer(sizes))
    stubs = _place_spiral(canvas, f"xfmr_{side}", xfmr, in_half(xfmr))
    core = half_core(canvas, sizes["stage1_core"], stubs["LB"][0].center[0])
    names = {"input": f"in{side}", "bias": f"bias{side}", "gate": f"g{side}", "block": f"b{side}",
             "cascode": f"x{side}", "plate": f"vm{side}", "cgate": f"vc{side}"}
    gate_network(canvas, sizes, core, stubs, names)
    core["feed"] = cascode_network(canvas, core, stubs["LC"][0].x2, names)

    # RING TIE TO THE JUNCTION
    # The ring joins vss only at the junction's via stack, so no RF current flows through it.
    ring = core["ring"]
    tap = stubs["LC"][0]
    canvas.rect(layers.METAL1, Box(ring.x1 - 1000, ring.y2 - 400, ring.x1, CHANNEL // 2))
    canvas.rect(layers.METAL1, Box(tap.center[0], CHANNEL // 2 - JUNCTION // 2, ring.x1, CHANNEL // 2))

    for pin, net in (("LA", f"la{side}"), ("LB", f"s{side}"), ("LC", "vss")):
        box, layer = stubs[pin]
        _text(canvas, layer, box, net)
    return canvas.cell, core


# ROUTES
ROUTE_PATHS = {"LA": "a", "LB": "b", "LC": "c"}
ROUTE_TOLERANCE = 0.01      # sizes' route values against the floorplan's


def stage1_routes(sizes, drain=None):
    """Every RF route of the stage 1 cell that leaves a spiral pin, in the cell's frame.

    The taps run from each LC pin to the junction on the centre line, the drain routes from the
    drain spiral's LA and LB pins along the channel and down onto the drain pads. The other pins
    meet their terminals at their stubs. drain is as in stage1_placements.
    """
    placements = stage1_placements(sizes, drain)
    xfmr, _ = placements["xfmr_p"]
    drain, drain_trans = placements["drain"]
    core = tuple(sorted((key, value) for key, value in sizes["stage1_core"].items() if not isinstance(value, dict)))
    land_y = _drain_pad_bottom(core, xfmr)
    found = []
    for side in ("p", "n"):
        name = f"xfmr_{side}"
        tap = pin_point(xfmr, placements[name][1], "LC")
        found.append(routes.Route(f"tap_{side}", name, "LC", (
            routes.Piece(geometry.TOP2, (tap, (tap[0], 0)), xfmr.width),)))
    # The two drain routes run as a close pair along the centre line, so that their fields cancel
    # at the transformers.
    pair = DRAIN_ROUTE_WIDTH // 2 + DRAIN_PAIR_SPACE // 2
    for side, pin in (("p", "LA"), ("n", "LB")):
        start = pin_point(drain, drain_trans, pin)
        step = abs(start[1]) - pair
        turn = (start[0] - DRAIN_ROUTE_RUN, start[1])
        joined = _local((turn[0] - step, CHANNEL // 2 - pair), side)
        land = _local((DRAIN_LAND, land_y), side)
        found.append(routes.Route(f"drain_{side}", "drain", pin, (
            routes.Piece(geometry.TOP1, (start, turn, joined, (land[0], joined[1]), land), DRAIN_ROUTE_WIDTH),)))
    return tuple(found)


@functools.lru_cache(maxsize=16)
def _drain_pad_bottom(core_items, xfmr):
    """The lower edge of the drain pad in a half's own frame, from a probe of the core."""
    canvas = Canvas(new_layout(), "probe")
    lb = geometry.tapped(xfmr)[3]["LB"]
    return half_core(canvas, dict(core_items), lb[0])["drain"].y1


def _routed(shape, trans, named):
    """A spiral with the routes that leave its pins, moved into its own frame."""
    segments, resistances = [], []
    for route in named:
        part = f"route_{ROUTE_PATHS[route.pin]}"
        measured = routes.drawn(route, part)
        segments += routes.in_frame(measured.segments, trans.inverted(), part)
        resistances.append((ROUTE_PATHS[route.pin], measured.resistance, measured.tc1))
    return geometry.Routed(shape, tuple(segments), tuple(resistances)).check()


def stage1_spirals(sizes, drain=None, check=True):
    """The spirals of the stage 1 cell with their routes, each in its own frame, by placement name,
    and the p side's transformer again as xfmr. drain is as in stage1_placements.

    Where the sizes hold a stage1_routes table and check is set, the values that the sizer extracted
    for each route must be those of the routes drawn from the other sections.
    """
    placements = stage1_placements(sizes, drain)
    named = stage1_routes(sizes, drain)
    if check and "stage1_routes" in sizes:
        check_routes(sizes["stage1_routes"], named)
    drawn = {name: _routed(shape, trans, [route for route in named if route.spiral == name])
             for name, (shape, trans) in placements.items()}
    drawn["xfmr"] = drawn["xfmr_p"]
    return drawn


def route_values(measured):
    """A route's length, least width, resistance and partial self inductance, as the sizes hold them."""
    return {"length_um": round(measured.length_um, 3),
            "width_um": min(segment.width for segment in measured.segments) / 1000,
            "ohm": float(f"{measured.resistance:.6g}"),
            "ph": float(f"{routes.inductance(measured.segments) * 1e12:.6g}")}


def check_routes(table, named, tolerance=ROUTE_TOLERANCE):
    for route in named:
        drawn = route_values(routes.drawn(route))
        for key, value in drawn.items():
            held = table.get(f"{route.name}_{key}")
            if held is None:
                raise LucidbandError(f"the stage1_routes section has no {route.name}_{key}; run lucidband size again")
            if abs(held - value) > tolerance * abs(value):
                raise LucidbandError(f"the stage1_routes section holds {route.name}_{key} = {held:g}, but the "
                                     f"stage 1 floorplan draws {value:g}; run lucidband size again")


def stage1_short_routes(sizes):
    """The RF routes of the stage 1 cell that leave no spiral pin, each with the bound in pH that
    keeps it out of the extraction: the TopMetal1 gate line from Cb's plate to the gate pad, and the
    Metal3 line from the cascode gate pad to its damping rppd."""
    xfmr = stage1_transformer(transformer(sizes))
    pins = geometry.tapped(xfmr)[3]
    probe = Canvas(new_layout(), "probe")
    core = half_core(probe, sizes["stage1_core"], pins["LB"][0])
    damping = passives.CASCODE_DAMPING
    low = rppd(probe, damping.w_um, damping.l_um, core["vcas"].x1, CASCODE_Y)["ends"][0]
    cb_right = pins["LA"][0] + xfmr.width // 2
    found = []
    for side in ("p", "n"):
        gate = (_local((cb_right, core["middle"]), side), _local((core["gate"].x1, core["middle"]), side))
        found.append(routes.Route(f"gate_{side}", "", "", (routes.Piece(geometry.TOP1, gate, PAD),),
                                  SHORT_BOUND_PH["gate"]))
        x = core["vcas"].x1 + 1000
        line = (_local((x, core["vcas"].center[1]), side), _local((x, low.y2), side))
        found.append(routes.Route(f"cgate_{side}", "", "", (routes.Piece("Metal3", line, 2000),),
                                  SHORT_BOUND_PH["cgate"]))
    return tuple(found)


SHORT_BOUND_PH = {"gate": 25.0, "cgate": 15.0}


# COUPLING
# No extraction can carry the mutual inductance between two spiral lines, so the floorplan holds
# the coupling between the windings of the two transformers below COUPLING_LIMIT. The drain spiral,
# driven across LA and LB, couples to each transformer winding too; its effect on the stage is held
# by the bench of the coupled netlist (lucidband.coupled) instead.
COUPLING_LIMIT = 0.02


def stage1_couplings(sizes):
    """The couplings between the transformer windings and between the drain spiral driven across LA
    and LB and each transformer winding, by (spiral, port, spiral, port)."""
    drawn = stage1_spirals(sizes)
    placed = {name: routes.in_frame(spiral.layout_of(drawn[name])[0], trans, None)
              for name, (_, trans) in stage1_placements(sizes).items()}
    found = spiral.couplings(placed)
    held = {}
    for key, value in found.items():
        first, port_a, second, port_b = key
        transformers = first.startswith("xfmr") and second.startswith("xfmr") and "d" not in (port_a, port_b)
        load = second == "drain" and port_b == "d" and port_a != "d"
        if transformers or load:
            held[key] = value
    return held


def check_couplings(sizes, limit=COUPLING_LIMIT):
    for (first, port_a, second, port_b), value in stage1_couplings(sizes).items():
        if second.startswith("xfmr") and abs(value) >= limit:
            raise LucidbandError(f"port {port_a} of {first} and port {port_b} of {second} couple by "
                                 f"{100 * value:.2f}%, not below the {100 * limit:g}% that no extraction can carry")


def drain_router(sizes):
    """The drain spiral with the routes that the stage 1 floorplan draws for it, as a function of its
    shape; sizes holds the stage 1 core and transformer sections."""
    def route(shape):
        placements = stage1_placements(sizes, shape)
        named = [each for each in stage1_routes(sizes, shape) if each.spiral == "drain"]
        return _routed(*placements["drain"], named)
    return route


def routes_of(cell_name, sizes_path):
    """The named RF routes of a cell, which its extraction reads back from the layout."""
    if cell_name == "stage1":
        return stage1_routes(read_sizes(sizes_path, STAGE1_SECTIONS))
    return ()


# CELL
def stage1(sizes_path, layout=None):
    sizes = read_sizes(sizes_path, STAGE1_SECTIONS)
    if sizes["stage1_drain"]["tune_pf"]:
        raise LucidbandError("the stage 1 floorplan has no place for a tuning MIM; the sizes ask for "
                             f"{sizes['stage1_drain']['tune_pf']:g} pF")
    layout = layout or new_layout()
    canvas = Canvas(layout, "stage1")
    placements = stage1_placements(sizes)

    # HALVES
    cores = {}
    for side in ("p", "n"):
        half, cores[side] = stage1_half(layout, sizes, side)
        canvas.cell.insert(kdb.CellInstArray(half.cell_index(), SIDES[side]))

    # DRAIN SPIRAL
    drain, trans = placements["drain"]
    stubs = _place_spiral(canvas, "drain", drain, trans)
    for pin, net in (("LA", "dp"), ("LB", "dn")):
        box, layer = stubs[pin]
        _text(canvas, layer, box, net)
    box, layer = stubs["LC"]
    canvas.label(layer, box, "vdd")

    # ROUTES
    for route in stage1_routes(sizes):
        routes.draw(canvas, route)

    # TAP JUNCTION
    # Its via stack to the vss port carries only the two taps' common-mode current and the
    # cascode gate MIMs' returns, which meet it on Metal5.
    xfmr, xfmr_trans = placements["xfmr_p"]
    tap_x = pin_point(xfmr, xfmr_trans, "LC")[0]
    junction = via_stack(canvas, Box(tap_x - JUNCTION // 2, -JUNCTION // 2, tap_x + JUNCTION // 2, JUNCTION // 2),
                         layers.METAL1, layers.TOPMETAL2)
    canvas.label(layers.METAL1, junction.grown(-1000), "vss")

    # SHARED VCAS LINE AND ITS DECOUPLING MIM
    # The MIM lies left of the junction between the two gate networks. The line from the feed
    # rppds passes above the junction's via stack to reach it.
    decap_w, decap_h = primitives.mim_size(VCAS_DECAP.w_um, VCAS_DECAP.l_um)
    plates = mim(canvas, VCAS_DECAP.w_um, VCAS_DECAP.l_um, junction.x1 - 6000 - decap_w, -decap_h // 2)
    plus, minus = plates["plus"], plates["minus"]
    tap_right = tap_x + xfmr.width // 2
    feed_right = max(core["feed"].x2 for core in cores.values())
    above = JUNCTION // 2 + 500
    canvas.rect(layers.METAL3, Box(tap_right + 2000, -1000, feed_right, 1000))
    canvas.rect(layers.METAL3, Box(tap_right + 2000, -1000, tap_right + 3000, above + 1000))
    head = via_stack(canvas, Box(minus.x2 + 500, above - 500, junction.x1 - 2500, above + 2000), layers.METAL3,
                     layers.TOPMETAL1)
    line = canvas.rect(layers.METAL3, Box(head.x1, above, tap_right + 3000, above + 1000))
    canvas.rect(layers.TOPMETAL1, Box(plus.x2 - 100, head.y1, head.x2, head.y2))
    canvas.rect(layers.METAL5, Box(minus.x2 - 100, -JUNCTION // 2, junction.x1 + 100, -JUNCTION // 2 + 2000))
    canvas.label(layers.METAL3, Box(line.x2 - 2500, line.y1 + 200, line.x2 - 500, line.y2 - 200), "vcas")

    # DRAIN PADS
    for side, core in cores.items():
        pad = kdb.Box(core["drain"].x1, core["drain"].y1, core["drain"].x2, core["drain"].y2).transformed(SIDES[side])
        canvas.label(layers.TOPMETAL2, Box(pad.left + 500, pad.bottom + 500, pad.left + 10000, pad.top - 500),
                     f"d{side}")

    canvas.cell.flatten(True)
    return canvas.cell


CELLS = {"stage1_core": stage1_core, "xfmr1": xfmr1, "drain1": drain1, "stage1": stage1}


def write(cell_name, sizes_path, path):
    layout = new_layout()
    CELLS[cell_name](sizes_path, layout)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.gds")
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(partial), options)
    os.replace(partial, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucidband layout")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    options = parser.parse_args(argv)
    for name in options.cells:
        if name not in CELLS:
            raise LucidbandError(f"no layout code for cell {name}")
    for name in options.cells:
        print(write(name, options.sizes, Path(options.out) / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    from .cli import run

    run("layout")
