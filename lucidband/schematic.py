import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import jinja2

from .errors import LucidbandError
from .kit import KIT, kit_path, pdk_root, require_tool
from .sizes import SIZES, read as read_sizes, replace_file

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"
SCHEMATICS = ROOT / "schematics"
SYMBOLS = ROOT / "symbols"

CELL = "stage1_core"
PORTS = ("gp", "gn", "sp", "sn", "dp", "dn", "vcas", "vss")

# xschem reports a missing symbol in the netlist and still exits 0
NETLIST_FAULTS = ("IS MISSING", "Symbol not found", "unable to open file")


# SCHEMATIC AND SYMBOL

def micron(value):
    return f"{value:.6g}u"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )


def render_schematic(sizes):
    return _environment().get_template(f"{CELL}.sch.j2").render(
        l=micron(sizes["l_um"]),
        finger_w=micron(sizes["finger_w_um"]),
        m1={"w": micron(sizes["m1_w_um"]), "ng": sizes["m1_ng"]},
        m2={"w": micron(sizes["m2_w_um"]), "ng": sizes["m2_ng"]},
    )


def render_symbol(cell=CELL):
    return _environment().get_template(f"{cell}.sym.j2").render()


def render_spiral(cell, values):
    """Schematic of a cell that holds one spiral, from its deck values and model library values."""
    model = " ".join(f"{key}={value:.6g}" for key, value in values["model"].items())
    return _environment().get_template(f"{cell}.sch.j2").render(
        w=micron(values["w_um"]), s=micron(values["s_um"]), d=micron(values["d_um"]), nr_r=values["nr_r"],
        model=model)


SPIRAL_CELLS = {"xfmr1": "xfmr1", "drain1": "stage1_drain"}    # cell: its sizes section


# STAGE 1
STAGE1 = "stage1"
STAGE1_PORTS = ("inp", "inn", "biasp", "biasn", "dp", "dn", "vcas", "vdd", "vss")
# Spiral instances are named as the extraction names them, by marker from the lowest, then leftmost.
STAGE1_SPIRALS = {"xfmr_p": ("L1", "lap", "vss", "sp"), "drain": ("L2", "dp", "vdd", "dn"),
                  "xfmr_n": ("L3", "lan", "vss", "sn")}
PIN_OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "two": {"first": (0, -30), "second": (0, 30)},
    "inductor3": {"LA": (-20, -80), "LC": (-80, 0), "LB": (-20, 80), "SUB": (40, 0)},
}


def stage1_spiral_values(sizes):
    """Deck values and model library values of each spiral as the stage 1 cell draws it, its routes
    included."""
    from . import geometry, layout, primitives, spiral

    found = {}
    for name, shape in layout.stage1_spirals(sizes).items():
        if name not in STAGE1_SPIRALS:
            continue
        canvas = primitives.Canvas(layout.new_layout(), "probe")
        layout.draw_spiral(canvas, geometry.base(shape))
        deck = layout.deck_values(canvas.cell)
        routed = {path: ohm for path, ohm, _ in shape.resistances}
        found[name] = {"w_um": deck["w"], "s_um": deck["s"], "d_um": deck["d"], "nr_r": deck["nr_r"],
                       "model": spiral.instance_values(shape), "lead_um": shape.lead / 1000,
                       "routes": {path: (sum(segment.length for segment in shape.routes
                                             if segment.part == f"route_{path}") / 1000, ohm)
                                  for path, ohm in routed.items()}}
    return found


def _mim(name, w_um, l_um, top, bottom):
    return {"name": name, "kind": "two", "symbol": "sg13g2_pr/cap_cmim.sym",
            "values": [("model", "cap_cmim"), ("w", micron(w_um)), ("l", micron(l_um)), ("m", 1),
                       ("spiceprefix", "X")],
            "nets": {"first": top, "second": bottom}}


def _rppd(name, w_um, l_um, first, second):
    return {"name": name, "kind": "two", "symbol": "sg13g2_pr/rppd.sym",
            "values": [("w", micron(w_um)), ("l", micron(l_um)), ("model", "rppd"), ("body", "vss"),
                       ("spiceprefix", "X"), ("b", 0), ("m", 1)],
            "nets": {"first": first, "second": second}}


def _nmos(name, sizes, device, drain, gate, source):
    return {"name": name, "kind": "nmos", "symbol": "sg13g2_pr/sg13_lv_nmos.sym",
            "values": [("l", micron(sizes["l_um"])), ("w", micron(sizes[f"{device}_w_um"])),
                       ("ng", sizes[f"{device}_ng"]), ("m", 1), ("model", "sg13_lv_nmos"), ("spiceprefix", "X")],
            "nets": {"D": drain, "G": gate, "S": source, "B": "vss"}}


def stage1_devices(sizes):
    """Every device of the stage 1 schematic with its values and nets, in drawing order."""
    from . import layout, passives

    core, parts = sizes["stage1_core"], sizes["stage1_input"]
    devices = []
    for side in ("p", "n"):
        devices += [
            _nmos(f"M1{side}", core, "m1", f"x{side}", f"g{side}", f"s{side}"),
            _nmos(f"M2{side}", core, "m2", f"d{side}", f"vc{side}", f"x{side}"),
            _mim(f"Cin{side}", parts["cin_w_um"], parts["cin_l_um"], f"g{side}", f"in{side}"),
            _mim(f"Cb{side}", parts["cb_w_um"], parts["cb_l_um"], f"g{side}", f"b{side}"),
            _rppd(f"Rs{side}", parts["rs_w_um"], parts["rs_l_um"], f"b{side}", f"la{side}"),
            _rppd(f"Rb{side}", parts["rbias_w_um"], parts["rbias_l_um"], f"g{side}", f"bias{side}"),
        ]
        if sizes["stage1_drain"]["tune_pf"]:
            tune = passives.square_mim("CTUNE", sizes["stage1_drain"]["tune_pf"])
            devices.append(_mim(f"Ctune{side}", tune.w_um, tune.l_um, f"d{side}", "vss"))
        local, damping, feed = passives.CASCODE_MIM, passives.CASCODE_DAMPING, passives.CASCODE_RPPD
        devices += [_rppd(f"Rvd{side}", damping.w_um, damping.l_um, f"vc{side}", f"vm{side}"),
                    _mim(f"Cvc{side}", local.w_um, local.l_um, f"vm{side}", "vss"),
                    _rppd(f"Rvc{side}", feed.w_um, feed.l_um, f"vc{side}", "vcas")]
    decap = layout.VCAS_DECAP
    devices.append(_mim("Cdec", decap.w_um, decap.l_um, "vcas", "vss"))
    for placement, values in stage1_spiral_values(sizes).items():
        name, la, lc, lb = STAGE1_SPIRALS[placement]
        model = " ".join(f"{key}={value:.6g}" for key, value in values["model"].items())
        devices.append({"name": name, "kind": "inductor3", "symbol": "inductor3.sym",
                        "values": [("w", micron(values["w_um"])), ("s", micron(values["s_um"])),
                                   ("d", micron(values["d_um"])), ("nr_r", values["nr_r"]),
                                   ("model", f'"{model}"')],
                        "nets": {"LA": la, "LC": lc, "LB": lb, "SUB": "vss"},
                        "note": f"{name} ({placement}): leads {values['lead_um']:g} um to the pins"
                                + "".join(f", {length:.1f} um route on path {path}"
                                          for path, (length, _) in sorted(values["routes"].items()))})
    return devices


def render_stage1(sizes):
    devices, index = [], 0
    listed = stage1_devices(sizes)
    for count, device in enumerate(listed):
        x, y = 200 + 240 * (count % 8), -700 + 260 * (count // 8)
        pins = []
        for pin, net in device["nets"].items():
            index += 1
            dx, dy = PIN_OFFSETS[device["kind"]][pin]
            pins.append({"x": x + dx, "y": y + dy, "net": net, "index": index})
        devices.append({"name": device["name"], "symbol": device["symbol"], "x": x, "y": y,
                        "attributes": device["values"], "pins": pins})
    ports = [{"name": name, "x": 200 + 160 * number, "y": 200} for number, name in enumerate(STAGE1_PORTS)]
    notes = [device["note"] for device in listed if "note" in device]
    return _environment().get_template(f"{STAGE1}.sch.j2").render(devices=devices, ports=ports, notes=notes)


def render_stage1_symbol():
    ports = []
    for number, name in enumerate(STAGE1_PORTS):
        left = number < (len(STAGE1_PORTS) + 1) // 2
        row = number if left else number - (len(STAGE1_PORTS) + 1) // 2
        y = -100 + 40 * row
        ports.append({"name": name, "y": y, "x1": -100 if left else 80, "x2": -80 if left else 100,
                      "pin": -100 if left else 100, "text": -75 if left else 75, "flip": 0 if left else 1})
    return _environment().get_template(f"{STAGE1}.sym.j2").render(ports=ports)


def write(sizes_path=SIZES, folder=SCHEMATICS):
    """Write every schematic and its symbol; return the schematic paths."""
    folder = Path(folder)
    sizes = read_sizes(sizes_path, (CELL, *SPIRAL_CELLS.values(), "stage1_input"))
    texts = {CELL: render_schematic(sizes[CELL])}
    texts.update({cell: render_spiral(cell, sizes[section]) for cell, section in SPIRAL_CELLS.items()})
    symbols = {cell: render_symbol(cell) for cell in texts}
    texts[STAGE1] = render_stage1(sizes)
    symbols[STAGE1] = render_stage1_symbol()
    written = []
    for cell, text in texts.items():
        replace_file(folder / f"{cell}.sch", text)
        replace_file(folder / f"{cell}.sym", symbols[cell])
        written.append(folder / f"{cell}.sch")
    return written


# NETLIST

def netlist(schematic, folder):
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    xschem = require_tool("xschem")
    rcfile = kit_path("libs.tech", "xschem", "xschemrc")
    if not rcfile.is_file():
        raise LucidbandError(f"kit {KIT} has no xschemrc at {rcfile}")
    if not schematic.is_file():
        raise LucidbandError(f"schematic {schematic} does not exist")

    # xschem keeps its own state in ~/.xschem and stops early without it
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    cell = schematic.stem
    target = folder / f"{cell}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()),
               XSCHEM_USER_LIBRARY_PATH=f"{schematic.parent}:{SYMBOLS}")

    # The kit symbols carry an lvs_format with an M prefix, so lvs_netlist stays off and
    # top_is_subckt alone wraps the cell. undo_type memory keeps parallel runs from
    # colliding on the undo files in ~/.xschem.
    with tempfile.TemporaryDirectory(dir=folder, prefix=f".{cell}.") as scratch:
        command = [
            xschem, "-n", "-s", "-q", "-x", "-r",
            "--rcfile", str(rcfile),
            "--tcl", "set top_is_subckt 1; set lvs_netlist 0; set undo_type memory",
            "-o", scratch, "-N", f"{cell}.spice",
            str(schematic),
        ]
        result = subprocess.run(command, cwd=scratch, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        if result.returncode != 0:
            raise LucidbandError(f"xschem exited with {result.returncode} on {schematic}:\n{_tail(output)}")

        written = Path(scratch) / f"{cell}.spice"
        if not written.is_file():
            raise LucidbandError(f"xschem wrote no netlist for {schematic}:\n{_tail(output)}")
        text = written.read_text()
        if not text.strip():
            raise LucidbandError(f"xschem wrote an empty netlist for {schematic}:\n{_tail(output)}")
        for fault in NETLIST_FAULTS:
            if fault in text or fault in output:
                raise LucidbandError(f"xschem netlist of {schematic} is incomplete ({fault}):\n{_tail(output + text)}")
        _check_netlist(text, cell, schematic)
        os.replace(written, target)
    return target


def _check_netlist(text, cell, schematic):
    lines = [line.strip() for line in text.splitlines()]
    if not any(line.lower().startswith(f".subckt {cell.lower()} ") for line in lines):
        raise LucidbandError(f"xschem netlist of {schematic} has no .subckt {cell} line")
    if ".ends" not in (line.lower() for line in lines):
        raise LucidbandError(f"xschem netlist of {schematic} has no .ends line")
    for line in lines:
        word = line.split()[0].lower() if line else ""
        if word in (".lib", ".include", ".control", ".end"):
            raise LucidbandError(f"xschem netlist of {schematic} holds a top-level '{line}' line, "
                                 f"which the sign-off deck adds itself")


def _tail(text, count=20):
    return "\n".join(text.strip().splitlines()[-count:])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucidband schematic",
                                     description="write the schematics and symbols from their templates")
    parser.add_argument("--sizes", type=Path, default=SIZES, help="sizes file (default design/ifamp.sizes.toml)")
    parser.add_argument("--out", type=Path, default=SCHEMATICS, help="schematic folder (default schematics)")
    parser.add_argument("--netlist", type=Path, metavar="FOLDER",
                        help="also netlist the schematic with xschem into FOLDER")
    options = parser.parse_args(sys.argv[1:] if argv is None else list(argv))

    for schematic in write(options.sizes, options.out):
        print(f"wrote {schematic} and {schematic.with_suffix('.sym')}")
        if options.netlist is not None:
            print(f"wrote {netlist(schematic, options.netlist)}")
    return 0


if __name__ == "__main__":
    from .cli import run

    run("schematic")
