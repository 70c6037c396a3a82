import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .layers import GRID_UM
from .errors import LucidbandError

# KIT DENSITIES
# Typical values of the kit's model cards, used only to choose a size. The values at each corner
# come from ngspice runs of the kit's own cap_cmim and rppd.
MIM_AREA = 1.5e-3           # pF/um2
MIM_EDGE = 4e-5             # pF/um
MIM_MAX_AREA = 5625.0       # um2 per device, rule MIM.g
MIM_MIN_SIDE = 7.0          # um, the model's range
# The cap_cmim model leaves out its Metal5 bottom plate's capacitance to the substrate, which the
# kit's Magic extraction rules give as 7.136 aF/um2 and 27.527 aF/um (typical style).
MIM_PLATE_AREA = 7.136e-6   # pF/um2
MIM_PLATE_EDGE = 27.527e-6  # pF/um
RPPD_SHEET = 260.0          # ohm/sq
RPPD_END = 35.0             # ohm um at each end
RPPD_WIDTH_GROWTH = 0.006   # um
SWEEP = (20, 1e6, 20e9)   # points a decade, start and stop, Hz

LIBRARIES = ("cornerRES.lib res_{res}", "cornerCAP.lib cap_{cap}")


@dataclass(frozen=True)
class Mim:
    name: str
    w_um: float
    l_um: float

    def instance(self, plus, minus):
        return f"X{self.name} {plus} {minus} cap_cmim w={self.w_um:g}u l={self.l_um:g}u"


@dataclass(frozen=True)
class Rppd:
    name: str
    w_um: float
    l_um: float

    def instance(self, first, second, bulk="0"):
        return f"X{self.name} {first} {second} {bulk} rppd w={self.w_um:g}u l={self.l_um:g}u"


def on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


# SIZING
def mim_capacitance(w_um, l_um):
    """Typical capacitance in pF of a w by l cap_cmim."""
    return MIM_AREA * w_um * l_um + MIM_EDGE * 2 * (w_um + l_um)


def plate_capacitance(mim):
    """Capacitance in pF from the bottom plate (the MINUS terminal) of a MIM to the substrate."""
    return MIM_PLATE_AREA * mim.w_um * mim.l_um + MIM_PLATE_EDGE * 2 * (mim.w_um + mim.l_um)


def square_mim(name, capacitance_pf):
    """A square cap_cmim of the given typical capacitance, within the kit's area per device."""
    if not math.isfinite(capacitance_pf) or capacitance_pf <= 0:
        raise LucidbandError(f"MIM {name}: capacitance {capacitance_pf!r} pF must be a positive number")
    edge = 4 * MIM_EDGE
    side = on_grid((-edge + math.sqrt(edge ** 2 + 4 * MIM_AREA * capacitance_pf)) / (2 * MIM_AREA))
    if side * side > MIM_MAX_AREA:
        raise LucidbandError(f"MIM {name}: {capacitance_pf:g} pF needs {side * side:.0f} um2, "
                             f"above the kit's {MIM_MAX_AREA:g} um2 per device")
    if side < MIM_MIN_SIDE:
        raise LucidbandError(f"MIM {name}: {capacitance_pf:g} pF needs a side of {side:g} um, "
                             f"below the model's {MIM_MIN_SIDE:g} um")
    return Mim(name, side, side)


def mim_of_height(name, capacitance_pf, height_um):
    """A cap_cmim of the given typical capacitance and height (l), within the kit's area per device."""
    if not math.isfinite(capacitance_pf) or capacitance_pf <= 0:
        raise LucidbandError(f"MIM {name}: capacitance {capacitance_pf!r} pF must be a positive number")
    width = on_grid((capacitance_pf - 2 * MIM_EDGE * height_um) / (MIM_AREA * height_um + 2 * MIM_EDGE))
    if width * height_um > MIM_MAX_AREA:
        raise LucidbandError(f"MIM {name}: {capacitance_pf:g} pF needs {width * height_um:.0f} um2, "
                             f"above the kit's {MIM_MAX_AREA:g} um2 per device")
    if min(width, height_um) < MIM_MIN_SIDE:
        raise LucidbandError(f"MIM {name}: {capacitance_pf:g} pF at {height_um:g} um high needs a side below "
                             f"the model's {MIM_MIN_SIDE:g} um")
    return Mim(name, width, height_um)


def rppd_resistance(w_um, l_um):
    """Typical resistance in ohm of a straight rppd."""
    return RPPD_SHEET * l_um / (w_um + RPPD_WIDTH_GROWTH) + 2 * RPPD_END / w_um


def rppd_of_length(name, resistance, l_um):
    """An rppd of the given length, as wide as the resistance asks; for low values."""
    if not math.isfinite(resistance) or resistance <= 0:
        raise LucidbandError(f"rppd {name}: resistance {resistance!r} ohm must be a positive number")
    width = (RPPD_SHEET * l_um + 2 * RPPD_END) / resistance
    return Rppd(name, on_grid(width), l_um)


def rppd_of_width(name, resistance, w_um):
    """An rppd of the given width, as long as the resistance asks; for high values."""
    if not math.isfinite(resistance) or resistance <= 2 * RPPD_END / w_um:
        raise LucidbandError(f"rppd {name}: {resistance!r} ohm is not above the {2 * RPPD_END / w_um:g} ohm "
                             f"of the two ends at {w_um:g} um wide")
    length = (resistance - 2 * RPPD_END / w_um) * (w_um + RPPD_WIDTH_GROWTH) / RPPD_SHEET
    return Rppd(name, w_um, on_grid(length))


# STAGE 1 CASCODE GATES
# Each cascode gate has its own MIM to VSS beside it and reaches the shared vcas node through a
# 400 ohm feed rppd, because a line between the two gates would leave each of them far from its AC
# ground (review of the stage 1 layout changes, case 2). The MIM hangs on its gate through a short
# wide rppd, which damps it against the inductance of its own return to the tap (review of the
# cascode gate network and the finger tables, case 1).
CASCODE_MIM = Mim("CVC", 40.0, 26.5)
CASCODE_RPPD = rppd_of_width("RVC", 400.0, 2.0)
CASCODE_DAMPING = rppd_of_length("RVD", 10.0, 0.5)


# CHARACTERISATION
@dataclass(frozen=True, eq=False)
class Measured:
    """Impedance of one kit part over a sweep, one end at ground, as the kit's model gives it."""
    name: str
    frequencies: np.ndarray
    impedance: np.ndarray

    def at(self, frequencies):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        low, high = self.frequencies[0], self.frequencies[-1]
        if np.any(frequencies < low * (1 - 1e-9)) or np.any(frequencies > high * (1 + 1e-9)):
            raise LucidbandError(f"{self.name} was characterised from {low:g} to {high:g} Hz only")
        place = np.log(self.frequencies)
        return (np.interp(np.log(frequencies), place, self.impedance.real)
                + 1j * np.interp(np.log(frequencies), place, self.impedance.imag))

    def admittance(self, omega):
        return 1 / self.at(np.asarray(omega) / (2 * math.pi))

    @property
    def resistance(self):
        """Real part at the lowest frequency, the DC value of a resistor."""
        return float(self.impedance[0].real)

    @property
    def capacitance(self):
        """Capacitance at the lowest frequency."""
        reactance = self.impedance[0].imag
        if reactance >= 0:
            raise LucidbandError(f"{self.name} reads no capacitance")
        return float(-1 / (2 * math.pi * self.frequencies[0] * reactance))


def deck(parts, corner, sweep=SWEEP):
    lines = [f"* passives at {corner.name}"]
    lines += [f".lib {library.format(res=corner.res, cap=corner.cap)}" for library in LIBRARIES]
    lines.append(f".temp {corner.temp:g}")
    for part in parts:
        node = f"n_{part.name.lower()}"
        lines.append(part.instance(node, "0"))
        lines.append(f"V{part.name} {node} 0 dc 0 ac 1")
    lines += [".control", f"ac dec {sweep[0]} {sweep[1]:g} {sweep[2]:g}"]
    columns = []
    for part in parts:
        key = part.name.lower()
        lines.append(f"let {key}_re = real(-1/i(v{key}))")
        lines.append(f"let {key}_im = imag(-1/i(v{key}))")
        columns += [f"{key}_re", f"{key}_im"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata passives.dat {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise(parts, corner, folder, sweep=SWEEP):
    """Impedance of each part over the sweep at one corner, by the kit's own models."""
    check_corner(corner)
    names = [part.name.lower() for part in parts]
    if len(set(names)) != len(names):
        raise LucidbandError(f"passive names repeat: {names}")
    folder = Path(folder)
    ngspice.run(deck(parts, corner, sweep), folder)
    path = folder / "passives.dat"
    if not path.is_file():
        raise LucidbandError(f"the passives run at {corner.name} wrote no passives.dat")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    wanted = ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")]
    if header != wanted:
        raise LucidbandError(f"passives.dat at {corner.name} has columns {header}, not {wanted}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LucidbandError(f"passives.dat at {corner.name} holds a garbled row: {error}") from None
    if data.ndim != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise LucidbandError(f"passives.dat at {corner.name} holds no usable sweep")
    found = {}
    for index, part in enumerate(parts):
        impedance = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        found[part.name] = Measured(part.name, data[:, 0], impedance)
    return found


def check_corner(corner):
    if corner.process not in ngspice.MOS_LIBRARY:
        raise LucidbandError(f"corner '{corner.name}' names process '{corner.process}', which the kit does not have")
