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


def write(sizes_path=SIZES, folder=SCHEMATICS):
    """Write every schematic and its symbol; return the schematic paths."""
    folder = Path(folder)
    sizes = read_sizes(sizes_path, (CELL, *SPIRAL_CELLS.values()))
    texts = {CELL: render_schematic(sizes[CELL])}
    texts.update({cell: render_spiral(cell, sizes[section]) for cell, section in SPIRAL_CELLS.items()})
    written = []
    for cell, text in texts.items():
        replace_file(folder / f"{cell}.sch", text)
        replace_file(folder / f"{cell}.sym", render_symbol(cell))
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
