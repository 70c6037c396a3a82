import argparse
import os
from pathlib import Path

import klayout.db as kdb

from . import geometry, layers, primitives
from .errors import LucidbandError
from .primitives import Box, Canvas, mos, tie_ring, um, via_stack
from .sizes import SIZES, read as read_sizes

PAD = 4000          # gate via stack footprint, nm
PAD_HEIGHT = 4000   # source and drain via stacks span their device
RING_MARGIN = 1000  # content to the ring's inner edge, nm
COLUMN_GAP = 1000   # Metal1 gate bars of the two columns
STACK_GAP = 600     # Metal1 gate straps of M1 and its cascode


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
        middle = activ.center[1]
        side = m1["gate_sides"][0 if outward < 0 else 1]
        edge = side.x1 if outward < 0 else side.x2
        pad_x = edge + outward * 1200
        gate_pad = Box(pad_x, middle - PAD // 2, pad_x + outward * PAD, middle + PAD // 2)
        via_stack(canvas, gate_pad, layers.METAL1, layers.TOPMETAL2)
        canvas.rect(layers.METAL1, Box(edge, middle - 300, pad_x, middle + 300))
        ports[f"g{name}"] = gate_pad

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

    edge = spiral.outer // 2 + spiral.lead
    marker = canvas.rect(layers.IND, Box(-edge, -edge, edge, edge))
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
                              space=um(table["space_um"]), lead=um(table["lead_um"])).check()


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

CELLS = {"stage1_core": stage1_core, "xfmr1": xfmr1, "drain1": drain1}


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
