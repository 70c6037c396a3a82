import argparse
import os
import re
from pathlib import Path

import numpy as np

from . import confirm, sgtxfb, sizes
from .errors import LucidbandError
from .sizes import WIRING_NODES
from .spec import corners as read_corners

BAND = (5e9, 6e9)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3, "": 1.0}
HALF_NODES = WIRING_NODES
STEMS = ("in", "g", "b", "la", "s", "x", "d", "vc")     # net name less its side letter, node by node
SIDES = {side: tuple(stem + side for stem in STEMS) for side in "pn"}
GROUNDS = ("vss", "vcas", "vdd", "biasp", "biasn")
# The top plate of each cascode gate's MIM is counted to vss. Magic finds little there beyond the
# bar's own capacitance to vss, beside the 1.6 pF, and a few fF to the gate across the damping rppd.
DECOUPLED = ("vmp", "vmn")
GENERATED = re.compile(r"a_n?\d+_n?\d+#")        # Magic's name for a net without a label
MODEL = "inductor3"
PORT_OHM = 50.0                                 # each side of both ports
MU_SPAN = (0.1e9, 20e9)
CM_STEP = 10e6                                  # greatest step of the common-mode sweep, Hz


# NETLIST WIRING
def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-z]?)", text.lower())
    if not match or match.group(2) not in UNITS:
        raise LucidbandError(f"unreadable value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def subcircuit(text, cell):
    """Body lines of one subcircuit, continuations joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if inside and words[:1] == [".subckt"]:
            raise LucidbandError(f"subcircuit {cell} has no .ends before {words[1] if len(words) > 1 else 'the next'}")
        if words[:2] == [".subckt", cell.lower()]:
            inside, found = True, True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if not found:
        raise LucidbandError(f"the netlist holds no subcircuit {cell}")
    if inside:
        raise LucidbandError(f"subcircuit {cell} has no .ends")
    return lines


def capacitors(lines):
    """Wiring capacitors as (name, net, net, F), nets with their pieces joined.

    A spiral's own capacitors (C<instance>_..., the instance named with or without the X that
    ngspice needs) belong to its model and are left out.
    """
    spirals = set()
    for line in lines:
        name = line.split()[0].lower()
        if MODEL in line.lower().split():
            spirals.update({name, name[1:]} if name.startswith("x") else {name})
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].upper() != "C":
            continue
        if any(words[0].lower().startswith(f"c{name}_") for name in spirals):
            continue
        if len(words) < 4:
            raise LucidbandError(f"capacitor line {line!r} is garbled")
        nets = [word.split("__")[0].lower() for word in words[1:3]]
        found.append((words[0], nets[0], nets[1], number(words[3])))
    return found


def device_nets(lines):
    """Nets that meet a device other than a capacitor, parameters left out."""
    nets = set()
    for line in lines:
        words = line.lower().split()
        if words[0][0] == "c":
            continue
        nets.update(word.split("__")[0] for word in words[1:] if "=" not in word)
    return nets


def without_floating(found, devices):
    """Eliminate unlabelled nets that meet only capacitors, exactly as a capacitor network does.

    Magic names such a net a_X_Y#. Each is folded into its neighbours, C_ij gaining
    C_ik C_jk / sum C_k.
    """
    pairs, names = {}, {}
    for name, first, second, value in found:
        if first != second:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value
            names.setdefault(key, []).append(name)
    floating = sorted({net for key in pairs for net in key if GENERATED.fullmatch(net) and net not in devices})
    for net in floating:
        around = {}
        for key in [key for key in pairs if net in key]:
            other = key[0] if key[1] == net else key[1]
            around[other] = around.get(other, 0.0) + pairs.pop(key)
        total = sum(around.values())
        if total <= 0:
            continue
        neighbours = sorted(around)
        for i, first in enumerate(neighbours):
            for second in neighbours[i + 1:]:
                key = tuple(sorted((first, second)))
                pairs[key] = pairs.get(key, 0.0) + around[first] * around[second] / total
                names.setdefault(key, []).append(f"through {net}")
    return [("+".join(names[key]), first, second, value) for key, value in pairs.items() for first, second in [key]]


def wiring(text, side, cell="stage1"):
    """Wiring capacitors of one side of the cell as (node, node, F) on the half circuit's nodes.

    Net pieces of an rc extraction are named NET__piece and are summed onto their net. A capacitor
    from one side to the same node of the other side sees twice its voltage under differential drive,
    so it counts twice to ground; one to another node of the other side is left out and reported.
    """
    own = dict(zip(SIDES[side], HALF_NODES))
    other = dict(zip(SIDES["n" if side == "p" else "p"], HALF_NODES))
    lines = subcircuit(text, cell)
    devices = device_nets(lines)
    unnamed = sorted(net for net in devices if GENERATED.fullmatch(net))
    if unnamed:
        raise LucidbandError(f"subcircuit {cell} has device nets without a label: {', '.join(unnamed)}")
    found, skipped = {}, 0.0
    for name, *nets, value in without_floating(capacitors(lines), devices):
        places = []
        for net in nets:
            if net in own:
                places.append(("own", own[net]))
            elif net in other:
                places.append(("other", other[net]))
            elif net in GROUNDS or net in DECOUPLED:
                places.append(("ground", None))
            else:
                raise LucidbandError(f"capacitor {name} meets net {net}, which is no node of the half circuit")
        kinds = sorted(kind for kind, _ in places)
        if "own" not in kinds:
            continue
        first = next(node for kind, node in places if kind == "own")
        if kinds == ["own", "own"]:
            second = next(node for kind, node in reversed(places) if kind == "own")
            key, weight = tuple(sorted((first, second), key=HALF_NODES.index)), 1.0
            if first == second:
                continue
        elif kinds == ["ground", "own"]:
            key, weight = (first, None), 1.0
        else:
            mirror = next(node for kind, node in places if kind == "other")
            if mirror != first:
                skipped += value
                continue
            key, weight = (first, None), 2.0
        found[key] = found.get(key, 0.0) + weight * value
    return tuple((first, second, value) for (first, second), value in found.items()), skipped


# YIN BENCH
def read_admittance(path):
    """Frequencies and pin admittance of both sides from the bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LucidbandError(f"the yin bench wrote no {path.name}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    wanted = ("frequency", "yp_re", "yp_im", "yn_re", "yn_im")
    if tuple(header) != wanted:
        raise LucidbandError(f"{path.name} has columns {header}, not {list(wanted)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LucidbandError(f"{path.name} holds a garbled row: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(wanted) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise LucidbandError(f"{path.name} holds no usable sweep")
    frequencies = data[:, 0]
    return frequencies, {"p": data[:, 1] + 1j * data[:, 2], "n": data[:, 3] + 1j * data[:, 4]}


def error_pct(predicted, simulated, frequencies, band=BAND):
    """Greatest distance of the prediction from the simulation in the band, in % of |simulated|."""
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise LucidbandError("no simulated point lies in the band")
    simulated, predicted = simulated[inside], predicted[inside]
    if np.any(simulated == 0):
        raise LucidbandError("a simulated admittance of zero")
    return float(np.max(np.abs(predicted - simulated) / np.abs(simulated)) * 100)


def corner_from_environment(limits):
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise LucidbandError("SIGNOFF_CORNER is not set")
    found = {corner.name: corner for corner in read_corners(limits)}
    if name not in found:
        raise LucidbandError(f"corner {name} is not in {limits}")
    return found[name]


def wiring_distance(first, second):
    """Greatest difference of one capacitor between two wiring lists, in F."""
    one = {(a, b): value for a, b, value in first}
    other = {(a, b): value for a, b, value in second}
    return max((abs(one.get(key, 0.0) - other.get(key, 0.0)) for key in set(one) | set(other)), default=0.0)


def yin(folder, limits, sizes_path):
    """The general form's distance from the bench on each side, with the wiring that the sizer
    wrote; each side also reports how far the simulated cell's own wiring lies from it."""
    folder = Path(folder)
    corner = corner_from_environment(limits)
    frequencies, simulated = read_admittance(folder / "yin.dat")
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise LucidbandError(f"no cells.spice in {folder}, so the cell's wiring is unknown")
    text = cells.read_text()
    sized = sizes.wiring_entries(sizes.read(sizes_path, ("stage1_wiring",))["stage1_wiring"])
    circuit = sgtxfb.stage1_circuit(corner, sizes_path, folder / "passives", sized)
    predicted = sgtxfb.admittance(circuit, frequencies)
    results = []
    for side in ("p", "n"):
        capacitors, skipped = wiring(text, side)
        results.append((side, error_pct(predicted, simulated[side], frequencies), skipped,
                        wiring_distance(capacitors, sized)))
    return results


# TWO-PORT
def read_run(path):
    """One run's port file; a binary file, or one that ends in the middle of a row, is refused."""
    path = Path(path)
    if path.is_file():
        raw = path.read_bytes()
        if b"\0" in raw or not raw.isascii():
            raise LucidbandError(f"{path.name} is binary, not the text that wrdata writes")
        if raw and not raw.endswith(b"\n"):
            raise LucidbandError(f"{path.name} ends in the middle of a row")
    return confirm.read_ports(path)


def common(ports):
    """Port voltages and currents of the common mode: the mean of both pins' voltages and the sum of
    their currents."""
    return (((ports["vinp"] + ports["vinn"]) / 2, ports["iinp"] + ports["iinn"]),
            ((ports["voutp"] + ports["voutn"]) / 2, ports["ioutp"] + ports["ioutn"]))


# How the pins form both ports in each mode, and the reference impedance of both
MODES = {"differential": (confirm.differential, 2 * PORT_OHM), "common": (common, PORT_OHM / 2)}


def two_port(folder, mode="differential"):
    """S-parameters of the stage as a two-port in one mode, 100 ohm at both ports for the
    differential mode and 25 ohm for the common mode.

    The bench's forward run drives the input pins and its reverse run the drains, each port
    terminated in 50 ohm a side.
    """
    folder = Path(folder)
    frequencies, forward = read_run(folder / "forward.dat")
    again, reverse = read_run(folder / "reverse.dat")
    if frequencies.shape != again.shape or not np.allclose(frequencies, again):
        raise LucidbandError("forward.dat and reverse.dat hold different frequencies")
    split, impedance = MODES[mode]
    return frequencies, confirm.s_matrix(split(forward), split(reverse), (impedance, impedance))


def least_mu(folder, span=MU_SPAN):
    frequencies, s = two_port(folder)
    return confirm.least_in(frequencies, confirm.edwards_sinsky(s), span)


def least_common_mu(folder, span=MU_SPAN, step=CM_STEP):
    """Least mu of the common-mode two-port in span, and its frequency.

    A sweep that steps more than step anywhere in span is refused, because it can miss a narrow dip.
    """
    frequencies, s = two_port(folder, "common")
    inside = confirm.within(frequencies, span)
    steps = np.diff(frequencies[inside])
    if np.any(steps <= 0):
        raise LucidbandError("the sweep's frequencies do not rise from row to row")
    if steps.size == 0 or steps.max() > step * (1 + confirm.EDGE_TOLERANCE):
        widest = steps.max() if steps.size else span[1] - span[0]
        raise LucidbandError(f"the sweep holds too few points: {inside.sum()} from {span[0]:g} to {span[1]:g} Hz, "
                             f"up to {widest / 1e6:.4g} MHz apart, where a narrow dip needs at most "
                             f"{step / 1e6:g} MHz")
    mu = confirm.edwards_sinsky(s[inside])
    index = int(np.argmin(mu))
    return float(mu[index]), float(frequencies[inside][index])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucidband predict")
    parser.add_argument("bench", choices=["yin", "cm"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="the bench's run folder")
    parser.add_argument("--limits", default="signoff/ifamp.limits.toml")
    parser.add_argument("--sizes", default="design/ifamp.sizes.toml")
    options = parser.parse_args(argv)
    if options.bench == "cm":
        value, frequency = least_common_mu(options.folder)
        print(f"cm_mu_min = {value:.4f}")
        print(f"cm_mu_freq_ghz = {frequency / 1e9:.4f}")
        return 0
    for side, value, skipped, distance in yin(options.folder, options.limits, options.sizes):
        print(f"* side {side}: the simulated cell's wiring lies within {distance * 1e15:.2f} fF of the sizes', "
              f"and {skipped * 1e15:.2f} fF to the other side's other nodes is left out")
        print(f"yin_error_pct = {value:.4f}")
    print(f"mu_min = {least_mu(options.folder):.4f}")
    return 0


if __name__ == "__main__":
    from .cli import run

    run("predict")
