import argparse
import os
from pathlib import Path

import klayout.db as kdb

from . import geometry, layers, passives, primitives
from .errors import LucidbandError
from .primitives import Box, Canvas, mim, mos, rppd, tie_ring, um, via_stack
from .sizes import SIZES, read as read_sizes

PAD = 4000          # gate via stack footprint, nm
PAD_HEIGHT = 4000   # source and drain via stacks span their device
RING_MARGIN = 1000  # content to the ring's inner edge, nm
COLUMN_GAP = 1000   # Metal1 gate bars of the two columns
STACK_GAP = 600     # Metal1 gate straps of M1 and its cascode


def gate_pad(canvas, device, direction):
    """A Metal1 to TopMetal2 pad beside a device's gate strap, on the side direction points to."""
    middle = device["activ"].center[1]
    side = device["gate_sides"][0 if direction < 0 else 1]
    edge = side.x1 if direction < 0 else side.x2
    pad_x = edge + direction * 1200
    pad = Box(pad_x, middle - PAD // 2, pad_x + direction * PAD, middle + PAD // 2)
    via_stack(canvas, pad, layers.METAL1, layers.TOPMETAL2)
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
# Every spiral pin lands on the terminal it meets, so the lead in the spiral model is the whole
# route. The transformers sit below the two half cores with their pins up. The drain spiral sits
# above with its pins down, and its LA and LB leads run sideways below the turns to the drain pads.
# y = 0 is the pin edge of both transformers.
XFMR_PITCH = 500000     # transformer centre to centre, 150 um of space between their turns
DRAIN_TURNS_Y = 125500  # outer edge of the drain spiral's turns, 148.5 um above the transformers' turns
VCAS_DECAP_PF = 2.0
STAGE1_SECTIONS = ("stage1_core", "xfmr1", "stage1_drain", "stage1_input")


def stage1_transformer(shape):
    """The stage 1 transformer with the shortest lead, as the stage 1 cell draws it."""
    return geometry.Spiral(outer=shape.outer, width=shape.width, space=shape.space, quarters=shape.quarters,
                           tap_q=shape.tap_q, lead=geometry.Spiral.least_lead(shape.width, shape.space)).check()


def _transformer_places(xfmr):
    edge = xfmr.edge
    return {"xfmr_p": kdb.Trans(kdb.Trans.M0, -XFMR_PITCH // 2, -edge),
            "xfmr_n": kdb.Trans(kdb.Trans.R180, XFMR_PITCH // 2, -edge)}


def _n_side(core_sizes, xfmr_shape):
    """A probe canvas with the n side transformer and half core as the stage 1 cell places them."""
    canvas = Canvas(new_layout(), "probe")
    xfmr = stage1_transformer(xfmr_shape)
    stubs = _place_spiral(canvas, "xfmr_n", xfmr, _transformer_places(xfmr)["xfmr_n"])
    return canvas, stubs, half_core(canvas, core_sizes, stubs["LB"][0].center[0], 1)


def drain_pad_of(core, xfmr_shape):
    """The n side drain pad of the stage 1 cell, from the core's sizes and the transformer's shape."""
    return _n_side(core, xfmr_shape)[2]["drain"]


def drain_clearance(sizes):
    """How far the drain spiral's marker may reach either side of the centre: up to the nearest
    part of a gate network above the drain pads, less a micron. sizes holds the stage 1 core,
    transformer and input sections."""
    canvas, stubs, core = _n_side(sizes["stage1_core"], transformer(sizes))
    before = {index: canvas.cell.shapes(index).size() for index in canvas.layout.layer_indexes()}
    gate_network(canvas, sizes, core, stubs, 1, {"input": "inn", "bias": "biasn", "gate": "gn", "block": "bn",
                                                 "cascode": "xn"})
    lefts = []
    for index in canvas.layout.layer_indexes():
        shapes = list(canvas.cell.shapes(index).each())[before.get(index, 0):]
        lefts += [shape.bbox().left for shape in shapes if shape.bbox().top > core["drain"].y2]
    return min(lefts) - 1000


def drain_route(shape, pad, clearance=None):
    """The drain spiral as the stage 1 cell draws it, its LA and LB pins on the drain pads, or None
    where its marker would reach past the clearance.

    The pin goes over the middle of the pad where the turns allow, else a width inside the turns'
    outer edge. A pin that would overlap the pad by less than half its width gives a spread that
    fails the spiral's check.
    """
    lead = DRAIN_TURNS_Y - pad.y2
    reach = min(pad.center[0], shape.outer // 2 - shape.width)
    spread = max(reach, pad.x1)
    spread = -(-spread // (2 * geometry.GRID)) * 2 * geometry.GRID
    routed = geometry.Symmetric(outer=shape.outer, width=shape.width, space=shape.space, lead=lead, spread=spread)
    if clearance is not None and routed.side > clearance:
        return None
    return routed


def stage1_spirals(sizes):
    """The three spirals of the stage 1 cell, as drawn there, by name.

    The drain spiral's section must already hold the leads that reach the drain pads, which
    `lucidband size` writes.
    """
    xfmr = stage1_transformer(transformer(sizes))
    drain = drain_spiral(sizes)
    routed = drain_route(drain, drain_pad_of(sizes["stage1_core"], transformer(sizes)), drain_clearance(sizes))
    if routed is None:
        raise LucidbandError(f"a drain spiral of {drain.outer / 1000:g} um reaches into the gate networks of the "
                             "stage 1 floorplan")
    if drain != routed:
        raise LucidbandError(f"the stage1_drain section holds {drain}, but the stage 1 floorplan draws {routed}; "
                             "run lucidband size again")
    return {"xfmr": xfmr, "drain": routed.check()}


def stage1_placements(sizes):
    """Each spiral of the stage 1 cell with the transformation that places it."""
    shapes = stage1_spirals(sizes)
    places = _transformer_places(shapes["xfmr"])
    return {
        "xfmr_p": (shapes["xfmr"], places["xfmr_p"]),
        "xfmr_n": (shapes["xfmr"], places["xfmr_n"]),
        "drain": (shapes["drain"], kdb.Trans(0, DRAIN_TURNS_Y + shapes["drain"].outer // 2)),
    }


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


def half_core(canvas, sizes, column, outward):
    """M1 and its cascode in their own ring, the source pad below the ring and the drain pad above.

    column is the x of the source pad's centre; outward is -1 when the gate pad faces -x.
    """
    probe = Canvas(new_layout(), "probe")
    lower, _ = cascode_column(probe, sizes, 0, 0)
    width = lower["activ"].width
    x0 = column - width // 2
    source_pad = Box(x0, 0, x0 + width, PAD_HEIGHT)
    ring_bottom = source_pad.y2 + RING_MARGIN + 400
    y0 = ring_bottom + RING_MARGIN - lower["outline"].y1
    m1, m2 = cascode_column(canvas, sizes, x0, y0)

    pads = {}
    for name, device, direction in (("gate", m1, outward), ("vcas", m2, -outward)):
        pads[name] = gate_pad(canvas, device, direction)

    inner = m1["outline"].union(m2["outline"]).union(pads["gate"]).union(pads["vcas"]).grown(RING_MARGIN)
    ring = tie_ring(canvas, inner, kind="ptap")

    via_stack(canvas, source_pad, layers.METAL2, layers.TOPMETAL2)
    canvas.rect(layers.METAL2, Box(x0, source_pad.y2 - 100, x0 + width, m1["source_bus"].y1 + 100))
    drain_pad = Box(x0, ring.y2 + RING_MARGIN, x0 + width, ring.y2 + RING_MARGIN + PAD_HEIGHT)
    via_stack(canvas, drain_pad, layers.METAL2, layers.TOPMETAL2)
    canvas.rect(layers.METAL2, Box(x0, m2["drain_bus"].y2 - 100, x0 + width, drain_pad.y1 + 100))
    joint_y = (m1["outline"].y2 + m2["outline"].y1) // 2
    joint = Box(m1["drain_bus"].x1, joint_y, m1["drain_bus"].x2, joint_y)
    pads.update(source=source_pad, drain=drain_pad, ring=ring, middle=m1["activ"].center[1], joint=joint)
    return pads


def gate_network(canvas, sizes, core, stubs, outward, names):
    """Input MIM, Cb, the series and bias rppds and the tap's vss pad of one side.

    The transformer's LA pin lands on the series rppd and its LC pin on a vss pad tied to the ring.
    """
    table = sizes["stage1_input"]
    la, _ = stubs["LA"]
    lc, _ = stubs["LC"]
    gate = core["gate"]
    middle = core["middle"]

    # SERIES RPPD UNDER LA
    rs_w, _ = primitives.rppd_size(table["rs_w_um"], table["rs_l_um"])
    inner_end = la.x2 if outward < 0 else la.x1
    rs_x = inner_end - rs_w if outward < 0 else inner_end
    series = rppd(canvas, table["rs_w_um"], table["rs_l_um"], rs_x, 2300)
    via_stack(canvas, Box(la.x1, 300, la.x2, series["ends"][0].y2 - 50), layers.METAL1, layers.TOPMETAL1)
    block = via_stack(canvas, Box(rs_x, series["ends"][1].y1, rs_x + rs_w, 6000), layers.METAL1, layers.METAL5)

    # TAP TO VSS
    ring = core["ring"]
    tap_pad = via_stack(canvas, Box(lc.x1, lc.y1, lc.x2, lc.y2), layers.METAL1, layers.TOPMETAL2)
    ring_side = ring.x1 if outward < 0 else ring.x2 - 400
    tap_end = tap_pad.x2 if outward < 0 else tap_pad.x1
    canvas.rect(layers.METAL1, Box(tap_end, 500, ring_side + (400 if outward < 0 else 0), 3500))
    canvas.rect(layers.METAL1, Box(ring_side, 500, ring_side + 400, ring.y1 + 400))

    # CB, TOP PLATE ON THE GATE
    cb_w, _ = primitives.mim_size(table["cb_w_um"], table["cb_l_um"])
    cb_near = ring.x1 - 7800 if outward < 0 else ring.x2 + 7800
    cb_x = cb_near - cb_w if outward < 0 else cb_near
    cb = mim(canvas, table["cb_w_um"], table["cb_l_um"], cb_x, 6000)
    gate_edge = gate.x1 if outward < 0 else gate.x2
    canvas.rect(layers.TOPMETAL1, Box(cb_near, middle - PAD // 2, gate_edge, middle + PAD // 2))

    # INPUT MIM, TOP PLATE ON THE GATE AND THE PIN ON ITS BOTTOM PLATE
    cin_w, _ = primitives.mim_size(table["cin_w_um"], table["cin_l_um"])
    cin_near = cb["minus"].x1 - 2800 if outward < 0 else cb["minus"].x2 + 2800
    cin_x = cin_near - cin_w if outward < 0 else cin_near
    cin = mim(canvas, table["cin_w_um"], table["cin_l_um"], cin_x, 20000)
    canvas.rect(layers.TOPMETAL1, Box(cin_near, 30000, cb["plus"].x1 if outward < 0 else cb["plus"].x2, 40000))
    pin_near = cin["plus"].x1 - 2000 if outward < 0 else cin["plus"].x2 + 2000
    pin_pad = Box(pin_near, 33800, pin_near + outward * PAD, 37800)
    via_stack(canvas, pin_pad, layers.METAL5, layers.TOPMETAL2)
    canvas.rect(layers.METAL5, Box(pin_near, 34000, cin["minus"].x1 if outward < 0 else cin["minus"].x2, 37600))
    canvas.label(layers.TOPMETAL2, pin_pad.grown(-500), names["input"])

    # BIAS RPPD BESIDE THE RING
    rb_w, _ = primitives.rppd_size(table["rbias_w_um"], table["rbias_l_um"])
    rb_x = ring.x1 - 6000 if outward < 0 else ring.x2 + 6000 - rb_w
    bias = rppd(canvas, table["rbias_w_um"], table["rbias_l_um"], rb_x, middle + 300)
    low, high = bias["ends"]
    canvas.rect(layers.METAL1, Box(rb_x, low.y1 - 600, rb_x + rb_w, low.y2))
    via_stack(canvas, Box(rb_x, low.y1 - 600, rb_x + rb_w, low.y2), layers.METAL1, layers.METAL2)
    canvas.rect(layers.METAL2, Box(rb_x if outward < 0 else rb_x + rb_w, low.y1 - 600,
                                   gate_edge - outward * 500, low.y2))
    bias_pad = Box(rb_x, high.y1, rb_x - outward * PAD, high.y1 + PAD)
    via_stack(canvas, bias_pad, layers.METAL1, layers.TOPMETAL2)
    canvas.label(layers.TOPMETAL2, bias_pad.grown(-500), names["bias"])

    # INNER NET NAMES
    # The extraction keeps these names, so a bench can probe the gate and the general form can
    # read the wiring capacitors of each node.
    _text(canvas, layers.TOPMETAL2, gate, names["gate"])
    _text(canvas, layers.METAL5, block, names["block"])
    _text(canvas, layers.METAL2, core["joint"], names["cascode"])


def tune_reach(sizes):
    """How far the tuning MIM beside each ring reaches inward from it, 0 where there is none."""
    tune_pf = sizes["stage1_drain"]["tune_pf"]
    if not tune_pf:
        return 0
    tune = passives.square_mim("CTUNE", tune_pf)
    return primitives.mim_size(tune.w_um, tune.l_um)[0] + primitives.METAL5_OVER_MIM


def cascode_gate_spans(reach):
    """How far the damping rppd, the MIM and the feed rppd of each cascode gate lie from the ring's
    inner edge, as (near, far) in nm, beyond a tuning MIM that reaches reach inward."""
    local = primitives.mim_size(passives.CASCODE_MIM.w_um, passives.CASCODE_MIM.l_um)[0]
    damping = primitives.rppd_size(passives.CASCODE_DAMPING.w_um, passives.CASCODE_DAMPING.l_um)[0]
    feed = primitives.rppd_size(passives.CASCODE_RPPD.w_um, passives.CASCODE_RPPD.l_um)[0]
    near = RING_MARGIN + reach + 2000
    mim_near = near + damping + 2600
    feed_near = mim_near + local + 3400
    return {"damping": (near, near + damping), "mim": (mim_near, mim_near + local),
            "feed": (feed_near, feed_near + feed)}


def cascode_gates(canvas, cores, bus, reach):
    """Each cascode gate's own decoupling MIM, reached through a short damping rppd, and the rppd from
    the gate to the shared vcas line between them.

    reach is how far the tuning MIM beside each ring reaches inward. Returns the box of the
    shared Metal3 line, which runs between the two rppds across the centre.
    """
    local_mim, damping, feed = passives.CASCODE_MIM, passives.CASCODE_DAMPING, passives.CASCODE_RPPD
    spans = cascode_gate_spans(reach)
    line_y = cores["p"]["vcas"].center[1]
    body_y = line_y + 1600
    heads = {}
    for side, inward in (("p", 1), ("n", -1)):
        pad, ring = cores[side]["vcas"], cores[side]["ring"]
        edge = ring.x2 if inward > 0 else ring.x1

        def span(near, far):
            return (edge + near, edge + far) if inward > 0 else (edge - far, edge - near)

        # DAMPING RPPD ABOVE THE GATE LINE, ITS UPPER HEAD ON TOPMETAL1 TO THE MIM
        damping_x = span(*spans["damping"])
        resistor = rppd(canvas, damping.w_um, damping.l_um, damping_x[0], body_y)
        low, high = resistor["ends"]
        via_stack(canvas, Box(damping_x[0], line_y - 500, damping_x[1], low.y2), layers.METAL1, layers.METAL3)
        top = via_stack(canvas, Box(damping_x[0], high.y1, damping_x[1], high.y2 + 2300), layers.METAL1,
                        layers.TOPMETAL1)
        mim_x = span(*spans["mim"])
        plates = mim(canvas, local_mim.w_um, local_mim.l_um, mim_x[0], bus.y2 - 400)
        # The bar joins the plate from above, whatever the rppd's height.
        plus = plates["plus"]
        near_edge = plus.x1 if inward > 0 else plus.x2
        reach = near_edge + inward * 2000
        canvas.rect(layers.TOPMETAL1, Box(min(top.x1, reach), top.y1, max(top.x2, reach), top.y2))
        canvas.rect(layers.TOPMETAL1, Box(min(near_edge, reach), plus.y2 - 2000, max(near_edge, reach), top.y2))
        _text(canvas, layers.TOPMETAL1, top, f"vm{side}")

        # FEED RPPD BEYOND THE MIM
        feed_x = span(*spans["feed"])
        resistor = rppd(canvas, feed.w_um, feed.l_um, feed_x[0], body_y)
        low, high = resistor["ends"]
        low_stack = via_stack(canvas, Box(feed_x[0], line_y - 500, feed_x[1], low.y2), layers.METAL1, layers.METAL3)
        gate_end = pad.x1 if inward > 0 else pad.x2
        canvas.rect(layers.METAL3, Box(min(gate_end, low_stack.x1), line_y - 500,
                                       max(gate_end, low_stack.x2), line_y + 500))
        heads[side] = via_stack(canvas, Box(feed_x[0], high.y1, feed_x[1], high.y2 + 2300),
                                layers.METAL1, layers.METAL3)
        _text(canvas, layers.METAL3, Box(gate_end - 500, line_y - 500, gate_end + 500, line_y + 500), f"vc{side}")

    top = heads["p"].y2
    return canvas.rect(layers.METAL3, Box(heads["p"].x1, top - 2000, heads["n"].x2, top))


def stage1(sizes_path, layout=None):
    sizes = read_sizes(sizes_path, STAGE1_SECTIONS)
    layout = layout or new_layout()
    canvas = Canvas(layout, "stage1")
    core_sizes = sizes["stage1_core"]

    # SPIRALS
    stubs = {name: _place_spiral(canvas, name, shape, trans)
             for name, (shape, trans) in stage1_placements(sizes).items()}

    # HALF CORES ON THE TRANSFORMERS' LB PINS
    cores = {}
    for side, outward in (("p", -1), ("n", 1)):
        lb, _ = stubs[f"xfmr_{side}"]["LB"]
        cores[side] = half_core(canvas, core_sizes, lb.center[0], outward)
        gate_network(canvas, sizes, cores[side], stubs[f"xfmr_{side}"], outward,
                     {"input": f"in{side}", "bias": f"bias{side}", "gate": f"g{side}", "block": f"b{side}",
                      "cascode": f"x{side}"})

    # VSS BUS BETWEEN THE RINGS
    left, right = cores["p"]["ring"], cores["n"]["ring"]
    middle = cores["p"]["middle"]
    bus = via_stack(canvas, Box(left.x2 - 400, middle - 2000, right.x1 + 400, middle + 2000),
                    layers.METAL1, layers.METAL5)

    # SHARED VCAS NODE AND ITS DECOUPLING MIM BELOW THE BUS
    decap = passives.square_mim("CDEC", VCAS_DECAP_PF)
    side = primitives.mim_size(decap.w_um, decap.l_um)[0]
    plates = mim(canvas, decap.w_um, decap.l_um, -side // 2, bus.y1 - 1500 - side)
    canvas.rect(layers.METAL5, Box(-side // 2, plates["minus"].y2 - 100, side // 2, bus.y1 + 1000))
    tune_pf = sizes["stage1_drain"]["tune_pf"]
    tune = passives.square_mim("CTUNE", tune_pf) if tune_pf else None
    tune_side = primitives.mim_size(tune.w_um, tune.l_um)[0] if tune else 0
    shared = cascode_gates(canvas, cores, bus, tune_reach(sizes))
    # The tap stands beside the drain spiral's vdd stub, not under it.
    tap = via_stack(canvas, Box(9000, shared.y1, 13000, shared.y2), layers.METAL3, layers.TOPMETAL1)
    canvas.rect(layers.TOPMETAL1, Box(9000, plates["plus"].y2 - 100, 13000, tap.y1 + 100))
    canvas.label(layers.METAL3, Box(-1000, shared.y1 + 200, 1000, shared.y2 - 200), "vcas")

    # TUNING MIMS BESIDE THE DRAIN PADS, ON THE BUS
    for side_name, pin, inward in (("p", "LA", 1), ("n", "LB", -1)):
        drain_pad, ring = cores[side_name]["drain"], cores[side_name]["ring"]
        stub, _ = stubs["drain"][pin]
        if min(stub.x2, drain_pad.x2) - max(stub.x1, drain_pad.x1) < stub.width // 2:
            raise LucidbandError(f"the drain spiral's {pin} pin misses the {side_name} drain pad")
        canvas.label(layers.TOPMETAL2, drain_pad.grown(-500), f"d{side_name}")
        if not tune:
            continue
        near = ring.x2 + RING_MARGIN if inward > 0 else ring.x1 - RING_MARGIN - tune_side
        tune_plates = mim(canvas, tune.w_um, tune.l_um, near, bus.y2 - 400)
        minus = tune_plates["minus"]
        canvas.rect(layers.METAL5, Box(minus.x1, bus.y1 + 1000, minus.x2, minus.y1 + 100))
        plus = tune_plates["plus"]
        canvas.rect(layers.TOPMETAL1, Box(plus.x1, plus.y1 + 100, plus.x2, drain_pad.y2))
        reach = drain_pad.x2 - 500 if inward > 0 else drain_pad.x1 + 500
        canvas.rect(layers.TOPMETAL1, Box(min(reach, plus.x1), drain_pad.y1, max(reach, plus.x2), drain_pad.y2))

    # NET NAMES ON THE SPIRAL STUBS
    nets = {"xfmr_p": {"LA": "lap", "LB": "sp", "LC": "vss"}, "xfmr_n": {"LA": "lan", "LB": "sn", "LC": "vss"},
            "drain": {"LA": "dp", "LB": "dn", "LC": "vdd"}}
    for spiral, pins in nets.items():
        for pin, net in pins.items():
            box, layer = stubs[spiral][pin]
            if spiral == "drain" and pin == "LC":
                canvas.label(layer, box, net)
            else:
                _text(canvas, layer, box, net)
    canvas.label(layers.METAL1, Box(left.x1, left.y1, left.x1 + 400, left.y1 + 400), "vss")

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
