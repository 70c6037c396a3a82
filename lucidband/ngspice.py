import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import LucidbandError
from .kit import KIT, kit_path, pdk_root, require_tool

MOS_LIBRARY = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@()]*)\s*=\s*([-+0-9.eE]+)\s*$")


def model_lines(process):
    if process not in MOS_LIBRARY:
        raise LucidbandError(f"process corner '{process}' has no MOS library")
    return f".lib cornerMOSlv.lib {MOS_LIBRARY[process]}\n"


def run(deck_text, folder, timeout=600):
    """Run one deck in its own folder on one thread and return the printed name = value pairs."""
    require_tool("ngspice")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_path("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)
    # ngspice spins in OpenMP waits even on one thread; two runs on two cores then took 100 s
    # in place of 0.4 s, so the waits are made passive.
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", PDK=KIT, PDK_ROOT=str(pdk_root()))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, timeout=timeout,
                              capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise LucidbandError(f"ngspice timed out after {timeout} s in {folder}") from None
    (folder / "run.out").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if done.returncode != 0 or errors:
        tail = "\n".join((errors or (done.stdout + done.stderr).splitlines())[-10:])
        raise LucidbandError(f"ngspice failed in {folder} (exit {done.returncode}):\n{tail}")
    return parse_values(done.stdout)


def parse_series(text):
    """Every printed name = value, in order, so a name printed twice keeps both values."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return found


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
