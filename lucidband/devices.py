import argparse
import hashlib
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ngspice, spec
from .errors import LucidbandError
from .kit import kit_path

TABLE_FORMAT = 1
TABLES = Path("build/tables")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
WORKERS = 2

# REFERENCE DEVICE
# One 3 um finger as the layout draws it and as the project's extraction instantiates it:
# diffusion shared on both sides (Magic reads ad = as = 0.57 pm2 and pd = ps = 3.38 um) and
# pre_layout = 0, because the extraction carries the wiring that pre_layout = 1 allows for.
# The kit's 60-finger instance with pre_layout = 1 read Cgd about 15% below the drawn fingers,
# which put the stage 1 input prediction 3 to 5 points further from the bench on the cell.
REFERENCE_W_UM = 3.0
REFERENCE_L_UM = 0.13
REFERENCE_LAYOUT = "ad=0.57p pd=3.38u as=0.57p ps=3.38u pre_layout=0"

# GRID
VGS_STEP = 0.01
VGS_STOP = 1.2
VDS_STEP = 0.05
VDS_START = 0.05
VDS_STOP = 1.2

# MEASURED QUANTITIES
# Each stored column with the PSP operating-point values summed into it. The intrinsic
# capacitances of PSP leave out the overlap and junction parts, so they are added here.
MEASURED = {
    "id": ("ids",),
    "gm": ("gm",),
    "gds": ("gds",),
    "gmb": ("gmb",),
    "cgg": ("cgg", "cgsol", "cgdol"),
    "cgs": ("cgs", "cgsol"),
    "cgd": ("cgd", "cgdol"),
    "csb": ("cbs", "cjs"),
    "cdb": ("cbd", "cjd"),
    "vth": ("vth",),
}
POSITIVE = ("id", "gm", "gds", "gmb")   # magnitudes for the pmos
DERIVED = ("density", "gm_id", "ft")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F",
         "csb": "F", "cdb": "F", "vth": "V", "density": "A/um", "gm_id": "1/V", "ft": "Hz"}
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "csb", "cdb")

KIT_FILES = (
    ("libs.tech", "ngspice", "models", "cornerMOSlv.lib"),
    ("libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib"),
    ("libs.tech", "ngspice", "models", "sg13g2_moslv_parm.lib"),
    ("libs.tech", "ngspice", "osdi", "psp103.osdi"),
)


def vgs_grid():
    return [round(step * VGS_STEP, 6) for step in range(round(VGS_STOP / VGS_STEP) + 1)]


def vds_grid():
    count = round((VDS_STOP - VDS_START) / VDS_STEP) + 1
    return [round(VDS_START + step * VDS_STEP, 6) for step in range(count)]


def significant(value, digits=7):
    return float(f"{value:.{digits - 1}e}")


# KIT IDENTITY
def kit_identity():
    versions = kit_path("versions.txt")
    lines = versions.read_text().splitlines() if versions.is_file() else []
    digest = hashlib.sha256()
    for parts in KIT_FILES:
        path = kit_path(*parts)
        if not path.is_file():
            raise LucidbandError(f"the kit has no {'/'.join(parts)}")
        digest.update("/".join(parts).encode())
        digest.update(path.read_bytes())
    return {"versions": [line.strip() for line in lines if line.strip()],
            "models_sha256": digest.hexdigest()}


# DECK
def check_corner(corner):
    if corner.process not in ngspice.MOS_LIBRARY:
        raise LucidbandError(f"corner '{corner.name}' names process '{corner.process}', "
                             f"which the kit does not have (known: {', '.join(ngspice.MOS_LIBRARY)})")
    if not -60.0 <= corner.temp <= 175.0:
        raise LucidbandError(f"corner '{corner.name}' has a temperature of {corner.temp} C, "
                             "outside the model range")


def instance(device):
    if device not in DEVICES:
        raise LucidbandError(f"no table for device '{device}' (known: {', '.join(DEVICES)})")
    return f"n.xm1.n{device}"


def deck(device, corner):
    check_corner(corner)
    name = instance(device)
    sign = -1 if device.endswith("pmos") else 1
    vgs, vds = vgs_grid(), vds_grid()
    parameters = sorted({part for parts in MEASURED.values() for part in parts})
    vectors = " ".join(f"@{name}[{part}]" for part in parameters)
    gate = f"{sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * VGS_STEP:g}"
    drain = f"{sign * vds[0]:g} {sign * vds[-1]:g} {sign * VDS_STEP:g}"
    # An abstol of 1e-15 stalled the pmos sweep in gmin stepping for nine minutes; 1e-13 A is
    # far below any current the tables are read at.
    return (f"* {device} gm/Id table, corner {corner.name}\n"
            f"{ngspice.model_lines(corner.process)}"
            f".temp {corner.temp:g}\n"
            ".options reltol=1e-6 abstol=1e-13\n"
            "Vg g 0 0\n"
            "Vd d 0 0\n"
            f"XM1 d g 0 0 {device} w={REFERENCE_W_UM:g}u l={REFERENCE_L_UM:g}u {REFERENCE_LAYOUT}\n"
            ".control\n"
            f"save v(g) v(d) {vectors}\n"
            f"dc Vg {gate} Vd {drain}\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "option numdgt=7\n"
            f"wrdata table.txt v(g) v(d) {vectors}\n"
            ".endc\n"
            ".end\n"), parameters


def table_key(device, corner, deck_text, kit):
    text = json.dumps({"format": TABLE_FORMAT, "device": device, "corner": corner_record(corner),
                       "deck": deck_text, "kit": kit, "measured": MEASURED, "positive": POSITIVE},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def corner_record(corner):
    return {"name": corner.name, "process": corner.process, "temp": corner.temp}


# SIMULATION
def simulate(device, corner, run_folder):
    deck_text, parameters = deck(device, corner)
    ngspice.run(deck_text, run_folder)
    log = (Path(run_folder) / "run.out").read_text()
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)}
    if not temps or any(abs(temp - corner.temp) > 1e-6 for temp in temps):
        raise LucidbandError(f"ngspice in {run_folder} did not run at {corner.temp} C (log shows {sorted(temps)})")
    return parse_sweep(Path(run_folder) / "table.txt", device, parameters)


def parse_sweep(path, device, parameters):
    if not path.is_file():
        raise LucidbandError(f"ngspice wrote no sweep file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise LucidbandError(f"sweep file {path} is empty")
    header = lines[0].split()
    wanted = ["v-sweep", "v(g)", "v(d)"] + [f"@{instance(device)}[{part}]" for part in parameters]
    if header != wanted:
        raise LucidbandError(f"sweep file {path} has columns {header}, expected {wanted}")
    vgs, vds = vgs_grid(), vds_grid()
    if len(lines) - 1 != len(vgs) * len(vds):
        raise LucidbandError(f"sweep file {path} has {len(lines) - 1} rows, expected {len(vgs) * len(vds)}")

    sign = -1 if device.endswith("pmos") else 1
    raw = {part: np.empty((len(vds), len(vgs))) for part in parameters}
    for row, line in enumerate(lines[1:]):
        try:
            numbers = [float(field) for field in line.split()]
        except ValueError:
            raise LucidbandError(f"sweep file {path} line {row + 2} is not numeric: {line!r}") from None
        if len(numbers) != len(wanted):
            raise LucidbandError(f"sweep file {path} line {row + 2} has {len(numbers)} fields")
        drain, gate = divmod(row, len(vgs))
        if abs(sign * numbers[1] - vgs[gate]) > 1e-6 or abs(sign * numbers[2] - vds[drain]) > 1e-6:
            raise LucidbandError(f"sweep file {path} line {row + 2} is off the grid "
                                 f"(Vgs {numbers[1]}, Vds {numbers[2]})")
        for part, value in zip(parameters, numbers[3:]):
            raw[part][drain, gate] = value

    columns = {}
    for name, parts in MEASURED.items():
        total = sum(raw[part] for part in parts)
        columns[name] = np.abs(total) if name in POSITIVE else total
    return columns


# TABLE
@dataclass
class Table:
    device: str
    corner: dict
    reference: dict
    vgs: np.ndarray
    vds: np.ndarray
    columns: dict

    @property
    def width_um(self):
        return self.reference["w_um"]

    def _weights(self, vgs, vds):
        if not (self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9):
            raise LucidbandError(f"Vgs {vgs} V is outside the {self.device} table ({self.vgs[0]} to {self.vgs[-1]} V)")
        if not (self.vds[0] - 1e-9 <= vds <= self.vds[-1] + 1e-9):
            raise LucidbandError(f"Vds {vds} V is outside the {self.device} table ({self.vds[0]} to {self.vds[-1]} V)")
        gate = min(max(int(np.searchsorted(self.vgs, vgs) - 1), 0), len(self.vgs) - 2)
        drain = min(max(int(np.searchsorted(self.vds, vds) - 1), 0), len(self.vds) - 2)
        along_gate = (vgs - self.vgs[gate]) / (self.vgs[gate + 1] - self.vgs[gate])
        along_drain = (vds - self.vds[drain]) / (self.vds[drain + 1] - self.vds[drain])
        return gate, drain, along_gate, along_drain

    def _column(self, name, vgs, vds):
        gate, drain, along_gate, along_drain = self._weights(vgs, vds)
        grid = self.columns[name]
        low = grid[drain, gate] * (1 - along_gate) + grid[drain, gate + 1] * along_gate
        high = grid[drain + 1, gate] * (1 - along_gate) + grid[drain + 1, gate + 1] * along_gate
        return float(low * (1 - along_drain) + high * along_drain)

    def at(self, vgs, vds, width_um=None):
        """Operating point at (Vgs, Vds), extensive values scaled to width_um (default: the reference)."""
        scale = 1.0 if width_um is None else width_um / self.width_um
        point = {name: self._column(name, vgs, vds) for name in MEASURED}
        point["density"] = point["id"] / self.width_um
        point["gm_id"] = point["gm"] / point["id"]
        point["ft"] = point["gm"] / (2 * math.pi * point["cgg"])
        for name in EXTENSIVE:
            point[name] *= scale
        point["vgs"] = float(vgs)
        point["vds"] = float(vds)
        return point

    def vgs_for(self, density, vds):
        """Gate voltage that gives a current density (A per um of width) at vds."""
        def excess(vgs):
            return self._column("id", vgs, vds) / self.width_um - density

        low, high = float(self.vgs[1]), float(self.vgs[-1])
        if not excess(low) < 0 < excess(high):
            raise LucidbandError(f"current density {density * 1e6:.3g} uA/um is outside the {self.device} "
                                 f"{self.corner['name']} table at Vds {vds} V")
        return brentq(excess, low, high, xtol=1e-9)

    def at_density(self, density, vds, width_um=None):
        return self.at(self.vgs_for(density, vds), vds, width_um)

    def density_for_gm_id(self, gm_id, vds):
        """Current density at which gm/Id falls to gm_id at vds (strong-inversion side)."""
        def excess(vgs):
            return self.at(vgs, vds)["gm_id"] - gm_id

        gates = [float(vgs) for vgs in self.vgs if vgs >= 0.3]
        values = [excess(vgs) for vgs in gates]
        for low, high, first, second in zip(gates, gates[1:], values, values[1:]):
            if first >= 0 > second:
                return self.at(brentq(excess, low, high, xtol=1e-9), vds)["density"]
        raise LucidbandError(f"gm/Id of {gm_id} is not reached in the {self.device} "
                             f"{self.corner['name']} table at Vds {vds} V")


# CACHE FILES
def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner.name}.json"


def columns_digest(columns):
    text = json.dumps({name: columns[name] for name in sorted(columns)}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def write_table(path, device, corner, key, kit, columns):
    stored = {name: [[significant(value) for value in row] for row in columns[name]] for name in MEASURED}
    reference = np.array(stored["id"])
    derived = {
        "density": reference / REFERENCE_W_UM,
        "gm_id": np.array(stored["gm"]) / reference,
        "ft": np.array(stored["gm"]) / (2 * math.pi * np.array(stored["cgg"])),
    }
    for name in DERIVED:
        stored[name] = [[significant(value) for value in row] for row in derived[name]]

    header = {
        "format": TABLE_FORMAT,
        "key": key,
        "device": device,
        "corner": corner_record(corner),
        "kit": kit,
        "reference": {"w_um": REFERENCE_W_UM, "l_um": REFERENCE_L_UM, "layout": REFERENCE_LAYOUT},
        "grid": {"vgs": vgs_grid(), "vds": vds_grid(), "layout": "columns[name][vds index][vgs index]"},
        "units": UNITS,
        "digest": columns_digest(stored),
    }
    lines = ["{"]
    for name, value in header.items():
        lines.append(f" {json.dumps(name)}: {json.dumps(value, sort_keys=True)},")
    lines.append(' "columns": {')
    names = sorted(stored)
    for number, name in enumerate(names):
        rows = ",\n   ".join(json.dumps(row) for row in stored[name])
        lines.append(f"  {json.dumps(name)}: [\n   {rows}\n  ]{',' if number < len(names) - 1 else ''}")
    lines.append(" }")
    lines.append("}")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.part")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def read_table(path, key=None):
    """Read a cached table; a garbled file, or one built from other inputs, raises LucidbandError."""
    path = Path(path)
    if not path.is_file():
        raise LucidbandError(f"device table {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LucidbandError(f"device table {path} is garbled: {error}") from None
    try:
        if data["format"] != TABLE_FORMAT:
            raise LucidbandError(f"device table {path} has format {data['format']}, expected {TABLE_FORMAT}")
        if key is not None and data["key"] != key:
            raise LucidbandError(f"device table {path} was built from other inputs (corner, grid, kit or code)")
        vgs = np.array(data["grid"]["vgs"], dtype=float)
        vds = np.array(data["grid"]["vds"], dtype=float)
        stored = data["columns"]
        if sorted(stored) != sorted(list(MEASURED) + list(DERIVED)):
            raise LucidbandError(f"device table {path} has columns {sorted(stored)}")
        if columns_digest(stored) != data["digest"]:
            raise LucidbandError(f"device table {path} does not match its digest")
        columns = {name: np.array(stored[name], dtype=float) for name in stored}
        reference = data["reference"]
        table = Table(device=data["device"], corner=data["corner"], reference=reference,
                      vgs=vgs, vds=vds, columns=columns)
    except (KeyError, TypeError, ValueError) as error:
        raise LucidbandError(f"device table {path} is garbled: {type(error).__name__} {error}") from None
    check_table(table, path)
    return table


def check_table(table, path):
    shape = (len(table.vds), len(table.vgs))
    if len(table.vgs) < 2 or len(table.vds) < 2:
        raise LucidbandError(f"device table {path} has too small a grid")
    if np.any(np.diff(table.vgs) <= 0) or np.any(np.diff(table.vds) <= 0):
        raise LucidbandError(f"device table {path} has a grid that does not rise")
    for name, column in table.columns.items():
        if column.shape != shape:
            raise LucidbandError(f"device table {path} column {name} has shape {column.shape}, expected {shape}")
        if not np.all(np.isfinite(column)):
            raise LucidbandError(f"device table {path} column {name} holds values that are not finite")
    for name in ("id", "gm", "cgg"):
        if np.any(table.columns[name] <= 0):
            raise LucidbandError(f"device table {path} column {name} holds values at or below zero")


# BUILD
def ensure_table(device, corner, folder=TABLES, force=False):
    """Return the table of one device at one corner, simulating it unless a matching cache exists."""
    instance(device)
    check_corner(corner)
    kit = kit_identity()
    deck_text, _ = deck(device, corner)
    key = table_key(device, corner, deck_text, kit)
    path = table_path(folder, device, corner)
    state = "built"
    if path.is_file() and not force:
        try:
            return read_table(path, key), "reused"
        except LucidbandError as error:
            state = f"rebuilt, the cache was refused: {error}"
    columns = simulate(device, corner, Path(folder) / "run" / f"{device}_{corner.name}")
    write_table(path, device, corner, key, kit, columns)
    return read_table(path, key), state


def ensure_tables(corners, devices=DEVICES, folder=TABLES, force=False):
    for corner in corners:
        check_corner(corner)
    jobs = [(device, corner) for corner in corners for device in devices]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(ensure_table, device, corner, folder, force) for device, corner in jobs]
        results = [future.result() for future in futures]
    return [(device, corner, table, state) for (device, corner), (table, state) in zip(jobs, results)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucidband tables")
    parser.add_argument("--device", choices=DEVICES, action="append", help="build only this device")
    parser.add_argument("--corner", action="append", help="build only this corner of the limits file")
    parser.add_argument("--limits", default=str(spec.LIMITS), help="limits file with the [[corner]] tables")
    parser.add_argument("--folder", default=str(TABLES), help="folder of the cached tables")
    parser.add_argument("--force", action="store_true", help="simulate even when the cache matches")
    options = parser.parse_args(argv)

    corners = spec.corners(options.limits)
    if options.corner:
        unknown = sorted(set(options.corner) - {corner.name for corner in corners})
        if unknown:
            raise LucidbandError(f"corner {', '.join(unknown)} is not in {options.limits}")
        corners = [corner for corner in corners if corner.name in options.corner]
    devices = options.device or DEVICES

    results = ensure_tables(corners, devices, options.folder, options.force)
    for device, corner, table, state in results:
        point = table.at_density(12e-6, 0.55)
        print(f"{device} {corner.name}: {table_path(options.folder, device, corner)} {state}")
        print(f"  at 12 uA/um and Vds 0.55 V: |Vgs| {point['vgs']:.3f} V, gm/Id {point['gm_id']:.2f}, "
              f"fT {point['ft'] / 1e9:.1f} GHz")
    return 0


if __name__ == "__main__":
    from .cli import run

    run("tables")
