"""The project's own extraction of cells that hold spirals.

Magic cannot extract the kit's inductors, so Magic extracts a copy of the layout without the
spiral metal inside each inductor marker, and each spiral is added back as one inductor3 line
with the values the kit's deck reads and the electrical values of our model, plus its
capacitances as explicit capacitors.
"""
import argparse
import dataclasses
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import geometry, layers, layout, primitives, routes, spiral as model
from .errors import LucidbandError
from .gds import load
from .kit import KIT, kit_path, pdk_root, require_tool

SPIRAL_METAL = (layers.TOPMETAL1, layers.TOPMETAL2, layers.TOPVIA2)
MATCHED = SPIRAL_METAL + (layers.IND_PIN,)


@dataclass
class Found:
    """One spiral read back from a layout."""
    name: str
    centre: tuple
    shape: object               # geometry.Spiral or geometry.Symmetric
    deck: dict                  # w, s, d, nr_r as the kit's deck reads them
    nets: dict                  # LA, LB, LC -> net name on the stub outside the marker
    frame: object = None        # klayout.db.Trans from the cell's frame to the spiral's own


# READING THE LAYOUT
def region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def texts(cell, layer):
    found = []
    for shape in cell.each_shape(cell.layout().layer(*layer)):
        if shape.is_text():
            found.append((shape.text.string, shape.text.trans.disp.x, shape.text.trans.disp.y))
    return found


def _bands(metal, y, low, high):
    probe = kdb.Region(kdb.Box(low, y - 1, high, y + 1))
    return sorted((polygon.bbox().left, polygon.bbox().right) for polygon in (metal & probe).merged().each())


def candidates(pins, metal_top2, edge):
    """Spiral shapes that could have drawn the metal, the cheap ones first."""
    width = pins["LA"].width()
    pieces = sorted(metal_top2.merged().each(), key=lambda polygon: -polygon.area())
    if not pieces:
        raise LucidbandError("an inductor marker holds no TopMetal2")
    outer = 2 * pieces[0].bbox().top
    lead = edge - outer // 2
    # the left flats of the turns, crossed by a line just above the centre
    bands = _bands(metal_top2, outer // 10, -outer // 2, 0)
    if len(bands) < 2 or bands[1][0] <= bands[0][1]:
        raise LucidbandError("the turns inside an inductor marker show no space between them")
    space = bands[1][0] - bands[0][1]
    symmetric = geometry.Symmetric(outer=outer, width=width, space=space, lead=lead)
    reach = -pins["LA"].center().x
    found = [symmetric if reach == symmetric.gap else dataclasses.replace(symmetric, spread=reach)]
    quarters = 4 * len(bands)
    found += [geometry.Spiral(outer=outer, width=width, space=space, quarters=quarters, tap_q=tap, lead=lead)
              for tap in range(1, quarters)]
    return found


def drawn(shape):
    canvas = primitives.Canvas(layout.new_layout(), "probe")
    layout.draw_spiral(canvas, shape)
    return canvas


# Orientations that bring a spiral's pins to the bottom edge, in the two handednesses, by the
# marker edge that holds the pins.
FRAMES = {"bottom": (kdb.Trans.R0, kdb.Trans.M90), "top": (kdb.Trans.M0, kdb.Trans.R180),
          "left": (kdb.Trans.R90, kdb.Trans.M45), "right": (kdb.Trans.R270, kdb.Trans.M135)}


def pin_edge(box, pins):
    """The marker edge that every inductor pin touches."""
    touching = {"bottom": all(pin.bottom == box.bottom for pin in pins),
                "top": all(pin.top == box.top for pin in pins),
                "left": all(pin.left == box.left for pin in pins),
                "right": all(pin.right == box.right for pin in pins)}
    edges = [name for name, held in touching.items() if held]
    if len(edges) != 1:
        raise LucidbandError(f"the inductor pins of the marker at {box.center()} do not stand on one edge of it")
    return edges[0]


def read_spirals(cell):
    """Every spiral in a flat cell, with the geometry that draws exactly its metal."""
    markers = list(region(cell, layers.IND).merged().each())
    pins_by_name = texts(cell, layers.IND_TEXT)
    pin_shapes = region(cell, layers.IND_PIN)
    net_labels = [(name, x, y, layer) for layer in (layers.TOPMETAL1, layers.TOPMETAL2)
                  for name, x, y in texts(cell, layers.text(layer))]
    markers.sort(key=lambda marker: (marker.bbox().center().y, marker.bbox().center().x))
    found = []
    for index, marker in enumerate(markers):
        box = marker.bbox()
        if marker.num_points() != 4:
            raise LucidbandError(f"inductor marker at {box.center()} is not a rectangle")
        inside = kdb.Region(marker)
        own_pins = [polygon.bbox() for polygon in (pin_shapes & inside).each()]
        if not own_pins:
            raise LucidbandError(f"inductor marker at {box.center()} holds no inductor pin")

        # The spiral's centre lies as far from the edge opposite the pins as from the sides, and
        # the spiral is read in the frame that puts its pins below, LA leftmost.
        edge_name = pin_edge(box, own_pins)
        across = box.width() if edge_name in ("bottom", "top") else box.height()
        side = across // 2
        along = box.height() if edge_name in ("bottom", "top") else box.width()
        edge = along - side
        middle = box.center()
        centre = {"bottom": (middle.x, box.top - side), "top": (middle.x, box.bottom + side),
                  "left": (box.right - side, middle.y), "right": (box.left + side, middle.y)}[edge_name]
        centred = kdb.Trans(-centre[0], -centre[1])
        for rotation in FRAMES[edge_name]:
            shift = kdb.Trans(rotation, 0, 0) * centred
            pins = {}
            for pin_box in own_pins:
                moved = pin_box.transformed(shift)
                names = [name for name, x, y in pins_by_name if pin_box.contains(kdb.Point(x, y))]
                if len(names) != 1 or names[0] not in ("LA", "LB", "LC"):
                    raise LucidbandError(f"inductor pin at {moved} of the marker at {centre} is labelled {names}")
                pins[names[0]] = moved
            if set(pins) != {"LA", "LB", "LC"}:
                raise LucidbandError(f"inductor marker at {centre} has pins {sorted(pins)}, not LA, LB and LC")
            if pins["LA"].center().x < pins["LB"].center().x:
                break

        actual = {layer: (region(cell, layer) & inside).transformed(shift) for layer in MATCHED}
        shape = None
        for candidate in candidates(pins, actual[layers.TOPMETAL2], edge):
            try:
                candidate.check()
            except LucidbandError:
                continue
            if kdb.Box(*candidate.marker()) != box.transformed(shift):
                continue
            probe = drawn(candidate)
            probe_marker = region(probe.cell, layers.IND)
            if all(((region(probe.cell, layer) & probe_marker) ^ actual[layer]).is_empty() for layer in MATCHED):
                shape = candidate
                break
        if shape is None:
            raise LucidbandError(f"the metal inside the inductor marker at {centre} is drawn by no spiral "
                                 "geometry of the project")

        nets = {}
        for name, pin_box in pins.items():
            stub = pin_box.moved(0, -layout.PORT_STUB).transformed(shift.inverted())
            labels = [label for label, x, y, _ in net_labels if stub.contains(kdb.Point(x, y))]
            if len(set(labels)) != 1:
                raise LucidbandError(f"the {name} stub of the spiral at {centre} carries labels {labels}, "
                                     "not one net name")
            nets[name] = labels[0]
        found.append(Found(f"L{index + 1}", centre, shape, layout.deck_values(probe.cell), nets, shift))
    if not found:
        raise LucidbandError(f"cell {cell.name} holds no inductor marker")
    return found


def pin_points(found):
    """Each pin point of a spiral read back, on its marker edge, in the cell's frame."""
    return {pin: layout.pin_point(found.shape, found.frame.inverted(), pin) for pin in ("LA", "LB", "LC")}


# ROUTES
PIN_PATHS = {"LA": "a", "LB": "b", "LC": "c"}
PATH_PINS = {path: pin for pin, path in PIN_PATHS.items()}


def attach_routes(cell, spirals, named):
    """Each named route measured from the layout and taken into the spiral whose pin it leaves:
    its segments into the spiral's model and its resistance for a resistor at that pin."""
    by_pin = {}
    for found in spirals:
        for pin, point in pin_points(found).items():
            by_pin[point] = (found, pin)
    for route in named:
        start = route.pieces[0].points[0]
        if start not in by_pin:
            raise LucidbandError(f"route {route.name} starts at {start}, which is no spiral pin of cell {cell.name}")
        found, pin = by_pin[start]
        if pin != route.pin:
            raise LucidbandError(f"route {route.name} leaves pin {pin} of {found.name}, not {route.pin}")
        shape = found.shape if isinstance(found.shape, geometry.Routed) else geometry.Routed(found.shape)
        path = PIN_PATHS[pin]
        if any(existing == path for existing, _, _ in shape.resistances):
            raise LucidbandError(f"route {route.name} leaves pin {pin} of {found.name}, which another route leaves")
        measured = routes.measure(cell, route, part=f"route_{path}")
        found.shape = geometry.Routed(
            shape.shape, shape.routes + tuple(routes.in_frame(measured.segments, found.frame, f"route_{path}")),
            shape.resistances + ((path, measured.resistance, measured.tc1),)).check()
    return spirals


# MAGIC
MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}.spice
puts "EXTRACTION DONE"
quit -noprompt
"""


def strip_spirals(cell):
    """Remove the spiral metal inside every inductor marker, leaving the stubs outside."""
    markers = region(cell, layers.IND).merged()
    for layer in SPIRAL_METAL:
        index = cell.layout().layer(*layer)
        kept = kdb.Region(cell.shapes(index)) - markers
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def run_magic(gds, cell_name, folder):
    require_tool("magic")
    rcfile = kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds.name, cell=cell_name))
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                          cwd=folder, env=env, capture_output=True, text=True, timeout=600)
    (folder / "magic.out").write_text(done.stdout + done.stderr)
    netlist = folder / f"{cell_name}.spice"
    if done.returncode != 0 or "EXTRACTION DONE" not in done.stdout or not netlist.is_file():
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise LucidbandError(f"Magic failed to extract {cell_name} in {folder}:\n{tail}")
    return netlist.read_text()


# NETLIST
def number(value):
    return f"{value:.6g}"


def instance_lines(found, substrate):
    """The inductor3 line, in the form the kit's deck reads, the spiral's capacitors and its route
    resistors.

    rmetal is passed from the deck's global, which the sign-off sets at each corner. A routed pin
    meets its route's resistor at a node of its own, and its capacitors stay on the net. signoff
    reads a resistor's value only as a number, so a route resistor holds the typical sheet
    resistance and follows the temperature through tc1, but not rmetal.
    """
    values = model.instance_values(found.shape)
    nets = found.nets
    routed = {PATH_PINS[path]: (ohm, tc1) for path, ohm, tc1 in getattr(found.shape, "resistances", ())}
    ends = {pin: f"{net}_{found.name.lower()}{pin.lower()}" if pin in routed else net for pin, net in nets.items()}
    size = " ".join(f"{name}={number(found.deck[name])}u" for name in ("w", "s", "d"))
    extra = " ".join(f"{name}={number(value)}" for name, value in values.items())
    lines = [f"{found.name} {ends['LA']} {ends['LC']} {ends['LB']} {substrate} inductor3 {size} "
             f"nr_r={found.deck['nr_r']} {extra} rmetal={{rmetal}}"]
    for index, (terminal, cox, csi, rsi) in enumerate(model.substrate_networks(found.shape)):
        node = f"{found.name}_sub{index}"
        lines.append(f"C{found.name}_ox{index} {nets[terminal]} {node} {number(cox)}")
        lines.append(f"C{found.name}_si{index} {node} {substrate} {number(csi)}")
        lines.append(f"R{found.name}_si{index} {node} {substrate} {number(rsi)}")
    for (first, second), value in model.overlap_capacitances(found.shape).items():
        lines.append(f"C{found.name}_{first.lower()}_{second.lower()} {nets[first]} {nets[second]} {number(value)}")
    for pin, (ohm, tc1) in sorted(routed.items()):
        lines.append(f"R{found.name}_{pin.lower()} {ends[pin]} {nets[pin]} {number(ohm)} tc1={number(tc1)}")
    return lines


KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def as_extracted(lines):
    """Magic's lines with continuations joined, each kit MOS marked pre_layout=0.

    Without the mark the kit's model adds its own estimate of the layout to every finger, on top
    of the wiring that the extraction already holds. signoff's own extraction marks them the same way.
    """
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    for index, line in enumerate(joined):
        words = line.split()
        if len(words) > 5 and words[0][:1].upper() == "X" and words[5].lower() in KIT_MOS \
                and not any(word.lower().startswith("pre_layout=") for word in words):
            joined[index] = f"{line} pre_layout=0"
    return joined


def assemble(magic_netlist, cell_name, spirals, substrate):
    lines = as_extracted(magic_netlist.splitlines())
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not any(line.lower().startswith(f".subckt {cell_name.lower()} ") for line in lines) or not ends:
        raise LucidbandError(f"Magic's netlist holds no subcircuit {cell_name}")
    added = [f"* {found.name}: spiral read back as {found.shape}" for found in spirals]
    for found in spirals:
        added += instance_lines(found, substrate)
    header = f"* {cell_name}, extracted by lucidband.extract: Magic for the wiring, our model for each spiral"
    return "\n".join([header] + lines[:ends[-1]] + added + lines[ends[-1]:]) + "\n"


def extract(gds, cell_name, out, substrate="vss", named=()):
    """Extract a cell that holds spirals; named are the routes that layout.routes_of gives it."""
    drawn, cell = load(gds, cell_name)
    spirals = read_spirals(cell)
    attach_routes(cell, spirals, named)
    strip_spirals(cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"extract_{cell_name}_", dir=out.parent) as scratch:
        folder = Path(scratch)
        copy = folder / f"{cell_name}.gds"
        drawn.write(str(copy))
        text = assemble(run_magic(copy, cell_name, folder), cell_name, spirals, substrate)
        partial = out.with_name(f".{out.name}.part")
        partial.write_text(text)
        os.replace(partial, out)
    return spirals


# EXTRACTION AGAINST SCHEMATIC
TOLERANCE = 0.01
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}


def spiral_lines(path):
    """Every inductor3 line of a netlist, joined over '+' continuations, by instance name."""
    path = Path(path)
    if not path.is_file():
        raise LucidbandError(f"netlist {path} is missing")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    for line in joined:
        words = line.split()
        if len(words) > 6 and words[5].lower() == "inductor3":
            values = {}
            for word in words[6:]:
                name, _, text = word.partition("=")
                match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([unpfmk]?)", text)
                if not match:
                    if text.startswith("{"):
                        continue
                    raise LucidbandError(f"netlist {path}: {words[0]} has an unreadable value {word}")
                values[name.lower()] = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
            found[words[0].upper()] = values
    if not found:
        raise LucidbandError(f"netlist {path} holds no inductor3 line")
    return found


def compare(extracted, schematic, tolerance=TOLERANCE):
    """Differences beyond tolerance between the spirals of two netlists, as lines of text."""
    built, drawn = spiral_lines(extracted), spiral_lines(schematic)
    problems = []
    for name in sorted(set(built) | set(drawn)):
        if name not in built or name not in drawn:
            problems.append(f"{name} is in only one of the netlists")
            continue
        for key in sorted(set(built[name]) | set(drawn[name])):
            if key == "rmetal":
                continue
            if key not in built[name] or key not in drawn[name]:
                problems.append(f"{name} {key} is in only one of the netlists")
                continue
            got, want = built[name][key], drawn[name][key]
            if abs(got - want) > tolerance * abs(want):
                problems.append(f"{name} {key} differ: extracted {got:.6g}, schematic {want:.6g}")
    return problems


def main(argv=None):
    argv = list(argv) if argv is not None else None
    parser = argparse.ArgumentParser(prog="lucidband extract")
    commands = parser.add_subparsers(dest="command")
    run = commands.add_parser("run", help="extract a cell that holds spirals")
    run.add_argument("gds")
    run.add_argument("--cell", required=True)
    run.add_argument("--out", required=True)
    run.add_argument("--substrate", default="vss")
    run.add_argument("--sizes", default=str(layout.SIZES), help="sizes file whose floorplan names the routes")
    check = commands.add_parser("check", help="hold an extraction's spirals to the schematic's within 1%")
    check.add_argument("extracted")
    check.add_argument("schematic")
    options = parser.parse_args(argv)

    if options.command == "check":
        problems = compare(options.extracted, options.schematic)
        for problem in problems:
            print(problem)
        print(f"{options.extracted}: spirals {'differ from' if problems else 'agree with'} {options.schematic}")
        return 1 if problems else 0
    if options.command != "run":
        parser.error("say run or check")
    named = layout.routes_of(options.cell, options.sizes)
    for found in extract(options.gds, options.cell, options.out, options.substrate, named):
        print(f"{found.name}: {found.shape} read as {found.deck}, nets {found.nets}")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    from .cli import run

    run("extract")
