import argparse
import os
from pathlib import Path

import klayout.db as kdb

from . import layers
from .errors import LucidbandError
from .primitives import Box, Canvas, mos, tie_ring, um, via_stack
from .schematic import SIZES, read_sizes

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


def stage1_core(sizes, layout=None):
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


def new_layout():
    layout = kdb.Layout()
    layout.dbu = layers.DBU_UM
    return layout


CELLS = {"stage1_core": stage1_core}


def write(cell_name, sizes, path):
    layout = new_layout()
    CELLS[cell_name](sizes, layout)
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
    sizes = read_sizes(options.sizes)
    for name in options.cells:
        if name not in CELLS:
            raise LucidbandError(f"no layout code for cell {name}")
        print(write(name, sizes, Path(options.out) / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
