import re
from pathlib import Path

from lucidband import ngspice, spec

ROOT = Path(__file__).parents[1]
PARAMS = ROOT / "design/ifamp.params.sp"


def spiral_bench(bench, cells_text, corner_name, title):
    """A spiral bench at one corner, with the model library and the cells as signoff supplies them."""
    corner = {corner.name: corner for corner in spec.corners(ROOT / spec.LIMITS)}[corner_name]
    # signoff turns each inductor3 line into a subcircuit call of the model library
    cells = re.sub(r"^(L\S+ )", r"X\1", cells_text, flags=re.M)
    return "\n".join([
        f"* {title}",
        f".temp {corner.temp:g}",
        f".param rmetal={corner.params['rmetal']:g}",
        f".include {ROOT / 'models/spirals.lib'}",
        cells,
        *Path(bench).read_text().splitlines()[1:],
    ]) + "\n"


def stage1_bench(bench, cells_text, corner_name, title):
    """A bench of the stage1 cell at one corner with the kit's libraries, as signoff supplies them.

    Only the inductor3 lines become subcircuit calls, so a netlist that holds plain inductors keeps them.
    """
    corner = {corner.name: corner for corner in spec.corners(ROOT / spec.LIMITS)}[corner_name]
    cells = re.sub(r"^(L\S+ .* inductor3 )", r"X\1", cells_text, flags=re.M)
    body = [PARAMS.read_text() if line.startswith(".include $ROOT/design/ifamp.params.sp") else line
            for line in Path(bench).read_text().splitlines()[1:]]
    return "\n".join([
        f"* {title}",
        ngspice.model_lines(corner.process).rstrip(),
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param rmetal={corner.params['rmetal']:g}",
        f".include {ROOT / 'models/spirals.lib'}",
        cells,
        *body,
    ]) + "\n"


def kit_lvs(gds, cell, netlist_text, folder):
    """The kit's KLayout LVS deck on one cell: its log and the netlist it extracted."""
    import os
    import subprocess
    import sys

    from lucidband.kit import kit_path

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.cir"
    netlist.write_text(netlist_text)
    deck = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    done = subprocess.run([sys.executable, str(deck), f"--layout={gds}", f"--netlist={netlist}",
                           f"--topcell={cell}", f"--run_dir={folder / 'lvs'}"],
                          capture_output=True, text=True, timeout=300, env=dict(os.environ))
    log = done.stdout + done.stderr
    extracted = list((folder / "lvs").glob("*_extracted.cir"))
    assert len(extracted) == 1, log[-3000:]
    return log, extracted[0].read_text()
