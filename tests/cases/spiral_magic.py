import re

import klayout.db as kdb

from lucidband import extract, geometry, layers, layout, primitives
from lucidband.errors import LucidbandError

LENGTH = 1000000
WIDTH = 12000
APART = 100000          # between cases, far beyond Magic's 8 um side halo
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)(?:\s+\$?\s*\*\*FLOATING)?\s*$")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


# PARALLEL LINES
def parallel_lines(space, count, width=WIDTH, length=LENGTH, layer=geometry.TOP2):
    """count straight lines of one metal, space (nm) apart edge to edge."""
    pitch = width + space
    return [geometry.Segment((0, index * pitch), (length, index * pitch), width, layer, "a")
            for index in range(count)]


def write_lines(path, cell_name, cases):
    """One cell that holds every case, each line labelled case_index on its own metal."""
    drawing = layout.new_layout()
    canvas = primitives.Canvas(drawing, cell_name)
    shift = 0
    for name, segments in cases.items():
        top = shift
        for index, segment in enumerate(segments):
            start = (segment.start[0], segment.start[1] + shift)
            end = (segment.end[0], segment.end[1] + shift)
            layer = layers.BY_NAME[segment.layer]
            canvas.polygon(layer, primitives.path_polygon([start, end], segment.width))
            centre = ((start[0] + end[0]) // 2, (start[1] + end[1]) // 2)
            canvas.cell.shapes(canvas.index(layers.text(layer))).insert(kdb.Text(f"{name}_{index}", kdb.Trans(*centre)))
            top = max(top, start[1] + segment.width, end[1] + segment.width)
        shift = top + APART
    drawing.write(str(path))
    return path


# SPIRAL METAL
def write_spiral_metal(path, cell_name, shape):
    """The spiral's metal inside its marker, without the inductor marking or the pin stubs."""
    drawing = layout.new_layout()
    canvas = primitives.Canvas(drawing, cell_name)
    marker, _ = layout.draw_spiral(canvas, shape)
    inside = kdb.Region(kdb.Box(marker.x1, marker.y1, marker.x2, marker.y2))
    for layer in (layers.IND, layers.IND_PIN, layers.IND_TEXT, layers.TEXT):
        canvas.cell.shapes(canvas.index(layer)).clear()
    for layer in (layers.TOPMETAL1, layers.TOPMETAL2):
        shapes = canvas.cell.shapes(canvas.index(layer))
        kept = kdb.Region(shapes) & inside
        shapes.clear()
        shapes.insert(kept)
    label = kdb.Text("coil", kdb.Trans(0, -shape.half(0)))      # middle of the outer bottom flat
    canvas.cell.shapes(canvas.index(layers.text(layers.TOPMETAL2))).insert(label)
    drawing.write(str(path))
    return path


# MAGIC
def read_capacitors(text):
    """Capacitance of each net to the substrate and between nets (F), from Magic's netlist."""
    to_substrate, between = {}, {}
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise LucidbandError(f"unreadable capacitor in Magic's netlist: {line}")
        first, second, value, unit = match.groups()
        value = float(value) * UNITS[unit]
        if second == "sub":
            to_substrate[first] = to_substrate.get(first, 0.0) + value
        else:
            nets = tuple(sorted((first, second)))
            between[nets] = between.get(nets, 0.0) + value
    if not to_substrate:
        raise LucidbandError("Magic's netlist holds no capacitance to the substrate")
    return to_substrate, between


def capacitances(gds, cell_name, folder):
    return read_capacitors(extract.run_magic(gds, cell_name, folder))
