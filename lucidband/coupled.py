import argparse
import math
import os
from pathlib import Path

import numpy as np

from . import extract, routes, spiral
from .errors import LucidbandError
from .gds import load

# Each path as its first and last node: path a runs LA to the tap, b LB to the tap, c the tap to LC.
ENDS = {"a": ("LA", "T"), "b": ("LB", "T"), "c": ("T", "LC")}


def placed_spirals(gds, cell_name, named):
    """The spirals of a cell read back with their routes, and each one's segments in the cell's frame."""
    _, cell = load(gds, cell_name)
    found = extract.attach_routes(cell, extract.read_spirals(cell), named)
    placed = {each.name: routes.in_frame(spiral.layout_of(each.shape)[0], each.frame.inverted(), None)
              for each in found}
    return found, placed


def core_inductances(models, paths):
    """Each path's inductance less its ladder's, which carries the mutual inductances in the netlist."""
    cores = np.diag(paths).copy()
    for index, model in enumerate(models):
        for offset, path in enumerate(spiral.PATHS):
            ladder = model.ladders[path]
            cores[3 * index + offset] -= ladder.l1 + ladder.l2
    if np.any(cores <= 0):
        raise LucidbandError("a spiral path holds less inductance than its skin-effect ladder")
    return cores


def spiral_lines(found, model, cores, nets):
    """Explicit elements of one spiral: each path's ladder in series with its core inductor."""
    name = found.name
    node = {"LA": nets[0], "LC": nets[1], "LB": nets[2], "T": f"{name}_tap"}
    lines = [f"* {name}: inductor3 written out as its three paths"]
    for offset, path in enumerate(spiral.PATHS):
        ladder = model.ladders[path]
        first, last = node[ENDS[path][0]], node[ENDS[path][1]]
        inner = [f"{name}_{path}{step}" for step in (1, 2, 3)]
        tc = f"tc1={ladder.tc:.6g}"
        lines += [f"R{name}_{path}0 {first} {inner[0]} {{{ladder.r0:.8g}*rmetal}} {tc}",
                  f"R{name}_{path}1 {inner[0]} {inner[1]} {{{ladder.r1:.8g}*rmetal}} {tc}",
                  f"L{name}_{path}1 {inner[0]} {inner[1]} {ladder.l1:.8g}",
                  f"R{name}_{path}2 {inner[1]} {inner[2]} {{{ladder.r2:.8g}*rmetal}} {tc}",
                  f"L{name}_{path}2 {inner[1]} {inner[2]} {ladder.l2:.8g}",
                  f"L{name}_{path} {inner[2]} {last} {cores[offset]:.8g}"]
    return lines


def coupled_netlist(text, found, placed, across=True):
    """The extracted netlist with every inductor3 line written out as explicit elements, coupled by
    the partial inductances of all their paths; across=False keeps only each spiral's own couplings."""
    names = [each.name for each in found]
    paths = spiral.path_matrix({name: placed[name] for name in names})
    models = [spiral.build(each.shape) for each in found]
    cores = core_inductances(models, paths)

    lines, written = [], set()
    by_name = {each.name: (each, model, index) for index, (each, model) in enumerate(zip(found, models))}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "inductor3" and words[0] in by_name:
            each, model, index = by_name[words[0]]
            lines += spiral_lines(each, model, cores[3 * index:3 * index + 3], words[1:4])
            written.add(words[0])
            continue
        if line.lower().startswith(".ends") and written:
            for first in range(len(cores)):
                for second in range(first + 1, len(cores)):
                    if not across and first // 3 != second // 3:
                        continue
                    k = paths[first, second] / math.sqrt(cores[first] * cores[second])
                    if not -1 < k < 1:
                        raise LucidbandError(f"paths {first} and {second} couple by {k:.4f}, outside (-1, 1)")
                    lines.append(f"K{first}_{second} {inductor(names, first)} {inductor(names, second)} {k:.8g}")
        lines.append(line)
    missing = sorted(set(by_name) - written)
    if missing:
        raise LucidbandError(f"the extracted netlist holds no inductor3 line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def inductor(names, index):
    return f"L{names[index // 3]}_{spiral.PATHS[index % 3]}"


def main(argv=None):
    from . import layout

    parser = argparse.ArgumentParser(prog="lucidband coupled", description=(
        "write an extracted cell's spirals out as coupled paths, for benches that hold the mutual "
        "inductance between spirals, which no extraction for the sign-off can carry"))
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--extracted", required=True, help="the project's extraction of the cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--sizes", default=str(layout.SIZES))
    parser.add_argument("--own", action="store_true", help="keep only each spiral's own couplings")
    options = parser.parse_args(argv)

    extracted = Path(options.extracted)
    if not extracted.is_file():
        raise LucidbandError(f"extracted netlist {extracted} is missing")
    found, placed = placed_spirals(options.gds, options.cell, layout.routes_of(options.cell, options.sizes))
    text = coupled_netlist(extracted.read_text(), found, placed, across=not options.own)
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.part")
    partial.write_text(text)
    os.replace(partial, out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    from .cli import run

    run("coupled")
