import argparse
import math
import re
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize, nnls

from . import geometry
from .errors import LucidbandError
from .kit import kit_path
from .primitives import TOPVIA2, TOPVIA2_ENCLOSURE, TOPVIA2_SPACE, cut_positions
from .sizes import XFMR1_GEOMETRY, render_table, replace_file, transformer_geometry

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
NM = 1e-9
TNOM = 27.0
BAND = 5.5e9


# METALS
# Sheet resistance and its temperature coefficient from the SG13G2 Process Specification,
# Section 2.13, thickness from Section 2.16, TopVia2 from Section 2.14. Metal1 to Metal5 take
# their sheet resistance and thickness from the kit's typical ITF stack. The spiral model uses only
# the two top metals, and the lower ones serve the routes to and from it.
@dataclass(frozen=True)
class Metal:
    sheet: float        # ohm/sq at 27 C
    tc: float           # 1/K about 27 C
    thickness: float    # m

    @property
    def resistivity(self):
        return self.sheet * self.thickness


METALS = {
    geometry.TOP2: Metal(0.011, 3800e-6, 3.0e-6),
    geometry.TOP1: Metal(0.018, 3700e-6, 2.0e-6),
    "Metal5": Metal(0.088, 3500e-6, 0.49e-6),
    "Metal4": Metal(0.088, 3500e-6, 0.49e-6),
    "Metal3": Metal(0.088, 3500e-6, 0.49e-6),
    "Metal2": Metal(0.088, 3500e-6, 0.49e-6),
    "Metal1": Metal(0.110, 3400e-6, 0.42e-6),
}
TOPVIA2_OHM = 1.1       # one cut

# SUBSTRATE
# RSBLK of 50 ohm cm (Process Specification, Section 2.13). The depth is our own assumption for
# the effective path of the substrate current under a winding, which sets Csub = eps_si / depth
# and Gsub = 1 / (rho depth) per area in the model of Yue and Wong.
SUBSTRATE_RESISTIVITY = 0.5     # ohm m
SILICON_PERMITTIVITY = 11.9
SUBSTRATE_DEPTH = 100e-6

# LIMITS
MAX_WINDING = 4e-9
MIN_SELF_RESONANCE = 12e9

# INTEGRATION
GMD_ORDER = 6                   # Gauss-Legendre points per side of each cross section
GMD_RANGE = 10                  # parallel bars nearer than this many sizes use the mean distance
SLANT_BREAKS = (0.0, 0.02, 0.1, 0.3, 0.7, 0.9, 0.98, 1.0)   # panels graded toward shared corners
SLANT_ORDER = 8

# LADDER FIT
FIT_FREQUENCIES = np.geomspace(0.1e9, 20e9, 100)
FIT_TOLERANCE = 0.02            # worst error of the fitted resistance over the fit band
SECTION_FLOOR = 1e-6            # least section resistance over R0
SWEEP = np.geomspace(0.5e9, 200e9, 600)

# PATHS
# Each segment part belongs to one current path, with +1 where the current runs in drawing order.
# Path a runs LA to the tap, path b LB to the tap and path c the tap to LC.
PATHS = ("a", "b", "c")
PARTS = {"a": ("a", 1), "lead_a": ("a", -1), "b": ("b", -1), "lead_b": ("b", -1), "lead_c": ("c", 1),
         "route_a": ("a", -1), "route_b": ("b", -1), "route_c": ("c", 1)}
ROUTE_PARTS = ("route_a", "route_b", "route_c")     # drawn from the pin outward, outside the marker
ENDS = {"a": ("LA", "T"), "b": ("LB", "T"), "c": ("T", "LC")}
NODES = ("LA", "LB", "T")       # LC is the reference


# STACK
# Heights and permittivities are read from the kit's typical ITF stack
# (libs.tech/parasitics/itf/sg13g2_typ.itf under the kit). It lists its layers top down, and the
# lowest dielectric rests on the substrate. Sheet resistances (RPSQ) and the resistance of one
# cut of each via (RPV) come from the same file.
STACK_FILE = ("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
ITF_LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}\s*$")
ITF_FIELD = re.compile(r"(\w+)\s*=\s*([^\s{}=]+)")


@dataclass(frozen=True)
class Stack:
    dielectrics: tuple      # (bottom, top, permittivity) from the substrate up, m
    conductors: dict        # layer: (bottom, thickness), m
    sheets: dict            # layer: RPSQ, ohm/sq
    vias: dict              # name: (FROM, TO, RPV), ohm per cut

    def _conductor(self, layer):
        if layer not in self.conductors:
            raise LucidbandError(f"the stack has no conductor {layer}")
        return self.conductors[layer]

    def sheet(self, layer):
        self._conductor(layer)
        return self.sheets[layer]

    def via(self, lower, upper):
        """Name and RPV of the via from one conductor to the next one up."""
        found = [(name, rpv) for name, (low, high, rpv) in self.vias.items() if (low, high) == (lower, upper)]
        if not found:
            raise LucidbandError(f"the stack has no via from {lower} to {upper}")
        if len(found) > 1:
            raise LucidbandError(f"the stack has {len(found)} vias from {lower} to {upper}")
        return found[0]

    def bottom(self, layer):
        return self._conductor(layer)[0]

    def top(self, layer):
        bottom, thickness = self._conductor(layer)
        return bottom + thickness

    def centre(self, layer):
        bottom, thickness = self._conductor(layer)
        return bottom + thickness / 2

    def per_area(self, low, high):
        """Capacitance per area of the dielectrics between two heights."""
        spacing = 0.0
        for bottom, top, permittivity in self.dielectrics:
            overlap = min(top, high) - max(bottom, low)
            if overlap > 0:
                spacing += overlap / permittivity
        if spacing <= 0:
            raise LucidbandError(f"the stack has no dielectric between {low * 1e6:.2f} and {high * 1e6:.2f} um")
        return EPS0 / spacing


def parse_stack(text, name="stack"):
    needed = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS", "RPSQ"), "VIA": ("FROM", "TO", "RPV")}
    entries, vias = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in needed:
            continue
        match = ITF_LINE.match(line)
        if not match or ITF_FIELD.sub("", match.group(3)).strip():
            raise LucidbandError(f"{name}: garbled line: {line.strip()}")
        kind, layer, body = match.groups()
        fields = {key.upper(): value for key, value in ITF_FIELD.findall(body)}
        missing = [key for key in needed[kind] if key not in fields]
        if missing and kind == "DIELECTRIC":
            raise LucidbandError(f"{name}: dielectric {layer} has no thickness or permittivity: {line.strip()}")
        if missing:
            raise LucidbandError(f"{name}: {kind.lower()} {layer} has no {' or '.join(missing)}: {line.strip()}")
        for key in needed[kind]:
            if key in ("FROM", "TO"):
                continue
            try:
                fields[key] = float(fields[key])
            except ValueError:
                raise LucidbandError(f"{name}: unreadable number in {line.strip()}") from None
            if not math.isfinite(fields[key]) or fields[key] <= 0:
                raise LucidbandError(f"{name}: {key} of {layer} must be a positive number: {line.strip()}")
        if kind == "VIA":
            vias[layer] = (fields["FROM"], fields["TO"], fields["RPV"])
        else:
            entries.append((kind, layer, fields))

    dielectrics, conductors, sheets, height = [], {}, {}, 0.0
    for kind, layer, fields in reversed(entries):
        thickness = fields["THICKNESS"] * 1e-6
        if kind == "DIELECTRIC":
            dielectrics.append((height, height + thickness, fields["ER"]))
            height += thickness
        else:
            conductors[layer] = (height, thickness)
            sheets[layer] = fields["RPSQ"]
    for layer in METALS:
        if layer not in conductors:
            raise LucidbandError(f"{name} has no CONDUCTOR {layer}")
    for via, (low, high, _) in vias.items():
        if low not in conductors or high not in conductors:
            raise LucidbandError(f"{name}: via {via} runs from {low} to {high}, which are not both conductors")
    return Stack(tuple(dielectrics), conductors, sheets, vias)


@lru_cache(maxsize=4)
def read_stack(path=None):
    path = Path(path) if path else kit_path(*STACK_FILE)
    if not path.is_file():
        raise LucidbandError(f"stack file {path} is missing")
    return parse_stack(path.read_text(), str(path))


# GEOMETRY
def layout_of(shape):
    """Segments, paths, vias and pins of a spiral; a routed spiral's route segments follow its own."""
    if isinstance(shape, geometry.Routed):
        segments, paths, vias, pins = layout_of(shape.shape)
        return segments + list(shape.routes), paths, vias, pins
    if isinstance(shape, geometry.Symmetric):
        return geometry.symmetric(shape)
    if isinstance(shape, geometry.Spiral):
        return geometry.tapped(shape)
    raise LucidbandError(f"no spiral drawing for a {type(shape).__name__}")


SPIRAL_METALS = (geometry.TOP2, geometry.TOP1)


def check_segments(segments, metals=SPIRAL_METALS):
    if not segments:
        raise LucidbandError("the spiral has no segments")
    for segment in segments:
        where = f"segment {segment.start} -> {segment.end}"
        if segment.layer not in metals:
            raise LucidbandError(f"{where} is on {segment.layer!r}, not on {' or '.join(metals)}")
        if segment.part not in PARTS:
            raise LucidbandError(f"{where} has part {segment.part!r}, not one of {', '.join(PARTS)}")
        dx, dy = segment.end[0] - segment.start[0], segment.end[1] - segment.start[1]
        if dx == 0 and dy == 0:
            raise LucidbandError(f"{where} has zero length")
        if dx and dy and abs(dx) != abs(dy):
            raise LucidbandError(f"{where} is not at 0, 45 or 90 degrees")
        if segment.width <= 0:
            raise LucidbandError(f"{where} has width {segment.width} nm")
    return segments


# PARTIAL INDUCTANCE
def bar_inductance(length, width, thickness):
    """Greenhouse's partial self inductance of a straight rectangular bar."""
    size = width + thickness
    return MU0 * length / (2 * math.pi) * (np.log(2 * length / size) + 0.50049 + size / (3 * length))


def _filament_integral(a1, b1, a2, b2, distance):
    """Neumann integral of two parallel filaments over [a1, b1] and [a2, b2] at a distance."""
    def primitive(u):
        return u * np.arcsinh(u / distance) - np.hypot(u, distance)
    return primitive(b1 - a2) - primitive(a1 - a2) - primitive(b1 - b2) + primitive(a1 - b2)


def mean_distance(dy, dz, width1, thick1, width2, thick2):
    """Geometric mean distance of two rectangular cross sections, offset dy sideways and dz up."""
    distance = np.hypot(dy, dz)
    result = distance.copy()
    same = (distance < 1e-12) & np.isclose(width1, width2) & np.isclose(thick1, thick2)
    result[same] = 0.2235 * (width1[same] + thick1[same])       # Grover, a rectangle with itself
    near = ~same & (distance < GMD_RANGE * (width1 + thick1 + width2 + thick2) / 2)
    if near.any():
        nodes, weights = np.polynomial.legendre.leggauss(GMD_ORDER)
        y1 = (width1[near] / 2)[:, None, None, None, None] * nodes[None, :, None, None, None]
        z1 = (thick1[near] / 2)[:, None, None, None, None] * nodes[None, None, :, None, None]
        y2 = (width2[near] / 2)[:, None, None, None, None] * nodes[None, None, None, :, None]
        z2 = (thick2[near] / 2)[:, None, None, None, None] * nodes[None, None, None, None, :]
        across = dy[near][:, None, None, None, None] + y1 - y2
        up = dz[near][:, None, None, None, None] + z1 - z2
        logs = 0.5 * np.log(np.maximum(across ** 2 + up ** 2, 1e-30))
        weight = np.einsum("a,b,c,d->abcd", weights, weights, weights, weights) / 16
        result[near] = np.exp(np.einsum("pabcd,abcd->p", logs, weight))
    return result


def _slant_rule():
    nodes, weights = np.polynomial.legendre.leggauss(SLANT_ORDER)
    points, sums = [], []
    for low, high in zip(SLANT_BREAKS, SLANT_BREAKS[1:]):
        points.append(low + (high - low) * (nodes + 1) / 2)
        sums.append((high - low) * weights / 2)
    return np.concatenate(points), np.concatenate(sums)


def partial_inductances(segments, stack=None):
    """Partial inductance matrix of the segments, each taken in its drawing direction (H)."""
    check_segments(segments, METALS)
    stack = stack or read_stack()
    count = len(segments)
    start = np.array([(s.start[0] * NM, s.start[1] * NM, stack.centre(s.layer)) for s in segments])
    end = np.array([(s.end[0] * NM, s.end[1] * NM, stack.centre(s.layer)) for s in segments])
    width = np.array([s.width * NM for s in segments])
    thick = np.array([METALS[s.layer].thickness for s in segments])
    vector = end - start
    length = np.linalg.norm(vector, axis=1)
    unit = vector / length[:, None]

    matrix = np.diag(bar_inductance(length, width, thick))
    first, second = np.triu_indices(count, 1)
    dot = np.einsum("ij,ij->i", unit[first], unit[second])
    parallel = np.abs(np.abs(dot) - 1) < 1e-9
    slanted = (np.abs(dot) > 1e-9) & ~parallel
    values = np.zeros(len(first))

    # PARALLEL PAIRS
    i, j, sign = first[parallel], second[parallel], np.sign(dot[parallel])
    axis = unit[i]
    delta = start[j] - start[i]
    along = np.einsum("ij,ij->i", delta, axis)
    across = delta - along[:, None] * axis
    other = along + sign * length[j]
    distance = mean_distance(np.hypot(across[:, 0], across[:, 1]), across[:, 2], width[i], thick[i], width[j], thick[j])
    values[parallel] = MU0 / (4 * math.pi) * sign * _filament_integral(
        0.0, length[i], np.minimum(along, other), np.maximum(along, other), distance)

    # PAIRS AT 45 DEGREES
    # Neumann's double integral: the inner integral over the second filament is exact and the
    # outer one runs on Gauss-Legendre panels graded toward the ends, where a shared corner
    # leaves a logarithmic singularity.
    i, j = first[slanted], second[slanted]
    fractions, weights = _slant_rule()
    points = start[i][:, None, :] + vector[i][:, None, :] * fractions[None, :, None]
    offset = start[j][:, None, :] - points
    near_end = np.einsum("pkc,pc->pk", offset, unit[j])
    far_end = near_end + length[j][:, None]
    radius = np.sqrt(np.maximum(np.einsum("pkc,pkc->pk", offset, offset) - near_end ** 2, 1e-30))
    inner = np.arcsinh(far_end / radius) - np.arcsinh(near_end / radius)
    values[slanted] = MU0 / (4 * math.pi) * dot[slanted] * length[i] * (inner @ weights)

    matrix[first, second] = values
    matrix[second, first] = values
    return matrix


def path_signs(segments):
    signs = np.zeros((len(segments), len(PATHS)))
    for index, segment in enumerate(segments):
        path, sign = PARTS[segment.part]
        signs[index, PATHS.index(path)] = sign
    return signs


# RESISTANCE
def segment_resistance(segment):
    return METALS[segment.layer].sheet * segment.length / segment.width


def via_resistance(via):
    inside = via.size // 2 - TOPVIA2_ENCLOSURE
    cuts = len(cut_positions(-inside, inside, TOPVIA2, TOPVIA2_SPACE))
    if cuts < 1:
        raise LucidbandError(f"no TopVia2 fits in the {via.size} nm via at {via.centre}")
    return TOPVIA2_OHM / cuts ** 2


def corner_scale(tc, temp, rmetal):
    if rmetal <= 0:
        raise LucidbandError(f"rmetal must be positive, not {rmetal}")
    return rmetal * (1 + tc * (temp - TNOM))


def dc_resistance(segments, temp=TNOM, rmetal=1.0):
    """Sheet resistance times squares along the centreline, at a temperature and rmetal."""
    check_segments(segments)
    return sum(segment_resistance(s) * corner_scale(METALS[s.layer].tc, temp, rmetal) for s in segments)


def via_paths(segments, vias):
    """Path of each layer-change via: the lead that lands on it, else the winding."""
    found = []
    for via in vias:
        touching = [s.part for s in segments if via.centre in (s.start, s.end)]
        leads = [part for part in touching if part.startswith("lead_")]
        if not touching:
            raise LucidbandError(f"via at {via.centre} touches no segment")
        found.append(PARTS[(leads or touching)[0]][0])
    return found


# SKIN EFFECT LADDER
# Each path is R0 and L0 in series with two sections, each R_i in parallel with L_i (a Foster
# ladder), so that R0 is the DC resistance and L0 + L1 + L2 the DC inductance. The sections are
# fitted to the internal impedance of a slab of the metal's thickness with the current crowding
# to one face, Z = R_dc u coth(u) with u = (1 + j) t / delta. Its real part is the resistance of
# Yue and Wong's effective thickness delta (1 - exp(-t / delta)) to within 10%, and fitting the
# complex value keeps L1 + L2 below the metal's own internal inductance.
@dataclass(frozen=True)
class Ladder:
    r0: float
    r1: float
    l1: float
    r2: float
    l2: float
    share: float            # of r0 on TopMetal1 and vias, for the temperature coefficient

    @property
    def tc(self):
        return METALS[geometry.TOP2].tc * (1 - self.share) + METALS[geometry.TOP1].tc * self.share

    def at(self, temp, rmetal):
        scale = corner_scale(self.tc, temp, rmetal)
        return replace(self, r0=self.r0 * scale, r1=self.r1 * scale, r2=self.r2 * scale)

    def excess(self, omega):
        """Impedance of the ladder less j omega (L1 + L2)."""
        s = 1j * np.asarray(omega, dtype=float)
        return (self.r0 + self.r1 * s * self.l1 / (self.r1 + s * self.l1)
                + self.r2 * s * self.l2 / (self.r2 + s * self.l2) - s * (self.l1 + self.l2))


def slab_impedance(frequencies, metal):
    """Internal impedance of a slab over its DC resistance, current crowding to one face."""
    depth = np.sqrt(metal.resistivity / (math.pi * frequencies * MU0))
    u = (1 + 1j) * metal.thickness / depth
    return u / np.tanh(u)


def skin_resistance(frequencies, metal):
    """Yue and Wong's resistance over DC resistance, from delta (1 - exp(-t / delta))."""
    depth = np.sqrt(metal.resistivity / (math.pi * frequencies * MU0))
    ratio = metal.thickness / depth
    return ratio / -np.expm1(-ratio)


@lru_cache(maxsize=4096)
def _normalised_fit(top2, top1):
    """Sections (r1, tau1, r2, tau2) over R0 for the shares of R0 on each metal; vias make the rest."""
    omega = 2 * math.pi * FIT_FREQUENCIES
    via = 1 - top2 - top1
    metal2, metal1 = METALS[geometry.TOP2], METALS[geometry.TOP1]
    target = (top2 * slab_impedance(FIT_FREQUENCIES, metal2) + top1 * slab_impedance(FIT_FREQUENCIES, metal1) + via)
    internal = (top2 * MU0 * metal2.thickness ** 2 / (3 * metal2.resistivity)
                + top1 * MU0 * metal1.thickness ** 2 / (3 * metal1.resistivity))
    wanted = target - 1 - 1j * omega * internal
    scale = np.abs(target)

    def solve(log_taus):
        columns = []
        for log_tau in log_taus:
            s = 1j * omega * 10.0 ** log_tau
            columns.append((s / (1 + s) - s) / scale)
        columns = np.array(columns).T
        matrix = np.vstack([columns.real, columns.imag])
        rhs = np.concatenate([(wanted / scale).real, (wanted / scale).imag])
        return nnls(matrix, rhs)

    best = None
    for low in np.arange(-13.0, -9.0, 0.25):
        for high in np.arange(low + 0.25, -8.5, 0.25):
            residual = solve((low, high))[1]
            if best is None or residual < best[0]:
                best = (residual, low, high)
    found = minimize(lambda v: solve(v)[1], best[1:], method="Nelder-Mead",
                     options={"xatol": 1e-6, "fatol": 1e-14, "maxiter": 400})
    (r1, r2), _ = solve(found.x)
    tau1, tau2 = 10.0 ** found.x
    s = 1j * omega
    fitted = 1 + r1 * s * tau1 / (1 + s * tau1) + r2 * s * tau2 / (1 + s * tau2)
    error = float(np.max(np.abs(fitted.real / target.real - 1)))
    return float(r1), float(tau1), float(r2), float(tau2), error


def fit_ladder(r_top2, r_top1, r_via):
    """Ladder of a path from its DC resistance on each metal and in vias, at 27 C and rmetal 1."""
    total = r_top2 + r_top1 + r_via
    if total <= 0:
        raise LucidbandError("a path with no resistance has no ladder")
    r1, tau1, r2, tau2, error = _normalised_fit(round(r_top2 / total, 4), round(r_top1 / total, 4))
    # The library refuses a zero element, so a section the fit leaves out keeps a trace value.
    r1, r2 = max(r1, SECTION_FLOOR), max(r2, SECTION_FLOOR)
    if error > FIT_TOLERANCE:
        raise LucidbandError(f"the skin-effect ladder misses the slab resistance by {100 * error:.1f}% "
                             f"(limit {100 * FIT_TOLERANCE:g}%)")
    return Ladder(r0=total, r1=r1 * total, l1=r1 * total * tau1, r2=r2 * total, l2=r2 * total * tau2,
                  share=(r_top1 + r_via) / total)


# CAPACITANCE
@dataclass(frozen=True)
class Shunt:
    """Oxide capacitance in series with the substrate's Csi and Rsi in parallel, to ground."""
    node: str
    cox: float
    csi: float
    rsi: float

    def admittance(self, omega):
        s = 1j * omega
        return 1 / (1 / (s * self.cox) + 1 / (1 / self.rsi + s * self.csi))


@dataclass(frozen=True)
class Overlap:
    first: str
    second: str
    capacitance: float


def _rectangle(segment):
    (x1, y1), (x2, y2) = segment.start, segment.end
    length = segment.length
    nx, ny = -(y2 - y1) / length * segment.width / 2, (x2 - x1) / length * segment.width / 2
    return [(x1 + nx, y1 + ny), (x1 - nx, y1 - ny), (x2 - nx, y2 - ny), (x2 + nx, y2 + ny)]


def _clip(polygon, edge_start, edge_end):
    (ax, ay), (bx, by) = edge_start, edge_end

    def inside(point):
        return (bx - ax) * (point[1] - ay) - (by - ay) * (point[0] - ax) >= 0

    def crossing(p, q):
        dx, dy = q[0] - p[0], q[1] - p[1]
        denominator = (bx - ax) * dy - (by - ay) * dx
        t = ((p[0] - ax) * (by - ay) - (p[1] - ay) * (bx - ax)) / denominator
        return p[0] + t * dx, p[1] + t * dy

    clipped = []
    for index, point in enumerate(polygon):
        previous = polygon[index - 1]
        if inside(point):
            if not inside(previous):
                clipped.append(crossing(previous, point))
            clipped.append(point)
        elif inside(previous):
            clipped.append(crossing(previous, point))
    return clipped


def _area(polygon):
    return abs(sum(p[0] * q[1] - q[0] * p[1] for p, q in zip(polygon, polygon[1:] + polygon[:1]))) / 2


def _counter_clockwise(polygon):
    signed = sum(p[0] * q[1] - q[0] * p[1] for p, q in zip(polygon, polygon[1:] + polygon[:1]))
    return polygon if signed > 0 else polygon[::-1]


def overlap_area(first, second):
    """Area (nm^2) and centre where the drawn rectangles of two segments overlap."""
    polygon = _counter_clockwise(_rectangle(first))
    clip = _counter_clockwise(_rectangle(second))
    for index in range(len(clip)):
        polygon = _clip(polygon, clip[index], clip[(index + 1) % len(clip)])
        if not polygon:
            return 0.0, None
    area = _area(polygon)
    if area <= 0:
        return 0.0, None
    centre = (sum(p[0] for p in polygon) / len(polygon), sum(p[1] for p in polygon) / len(polygon))
    return area, centre


def path_runs(segments):
    """Segment indices of each path in current order, with the length run before each."""
    runs = {}
    for path in PATHS:
        order = [index for index, s in enumerate(segments) if PARTS[s.part][0] == path]
        leads = [index for index in order if segments[index].part.startswith("lead_")]
        windings = [index for index in order if not segments[index].part.startswith("lead_")]
        if path == "a":
            order = leads[::-1] + windings
        elif path == "b":
            order = leads[::-1] + windings[::-1]
        travelled, run = 0.0, []
        for index in order:
            run.append((index, travelled))
            travelled += segments[index].length
        runs[path] = (run, travelled)
    return runs


def _ends_and_weights(segments, runs, index, point):
    """Ends of the path through a point, each weighted by its nearness along the path."""
    path, sign = PARTS[segments[index].part]
    run, total = runs[path]
    before = next(travelled for position, travelled in run if position == index)
    segment = segments[index]
    origin = segment.start if sign > 0 else segment.end
    share = (before + math.hypot(point[0] - origin[0], point[1] - origin[1])) / total
    return ((ENDS[path][0], 1 - share), (ENDS[path][1], share))


# Fringe capacitance of each top metal to the substrate per length of edge, typical corner, as
# the kit's Magic extraction rules give it (defaultperimeter of metal6 and metal7). Both edges of
# every segment count, the way Magic counts them, less what a facing edge shields (see SIDEWALLS).
FRINGE = {geometry.TOP2: 31.175e-18 / 1e-6, geometry.TOP1: 37.383e-18 / 1e-6}

# SIDEWALLS
# Parallel edges of one metal that face each other closer than SIDE_HALO (sidehalo of the
# kit's Magic rules) couple by a / (s + b) per length at a separation s (defaultsidewall,
# typical section). The neighbour also blocks part of each edge's fringe: Magic keeps the share
# (2 / pi) atan(0.02 Ca s), with Ca the metal's area capacitance to the substrate in aF/um^2
# (defaultareacap) and s in um. Magic runs of two 12 um lines 2 to 7.99 um apart, on either
# metal, give this multiplier to within 0.1%, and neither coupling nor shielding at 8 um.
# Magic 8.3 leaves 45 degree edges out of both, so it keeps the whole fringe of the chamfers and
# jogs of an octagon. The model treats them like the straight edges, because the field does.
SIDEWALL = {geometry.TOP2: (227.323e-18, 1.893e-6), geometry.TOP1: (162.172e-18, 0.343e-6)}     # a in F, b in m
AREA_CAP = {geometry.TOP2: 3.233e-6, geometry.TOP1: 5.649e-6}      # F/m^2
SHIELD_SCALE = 0.02e12      # Magic's 0.02 um/aF in m/F
SIDE_HALO = 8e-6


def sidewall_per_length(layer, separation):
    """Coupling between two facing edges per length of their run (F/m), separation in m."""
    scale, offset = SIDEWALL[layer]
    return scale / (separation + offset)


def fringe_kept(layer, separation):
    """Share of an edge's fringe that still reaches the substrate past a neighbour, separation in m."""
    return 2 / math.pi * math.atan(SHIELD_SCALE * AREA_CAP[layer] * separation)


def _unit(segment):
    length = segment.length
    return (segment.end[0] - segment.start[0]) / length, (segment.end[1] - segment.start[1]) / length


def _joint_shift(inward, outward, offset):
    """How far an edge at a signed offset (left of travel) runs past a mitred joint."""
    (ux, uy), (vx, vy) = inward, outward
    cross = ux * vy - uy * vx
    if abs(cross) < 1e-9:
        return 0.0
    # The offset lines p + offset n_u + t u and p + offset n_v + r v meet at the mitre.
    rx, ry = offset * (uy - vy), offset * (vx - ux)
    return (rx * vy - vx * ry) / cross


def side_edges(segments):
    """Both long edges of every segment as (segment, outward normal, start, end), the extent
    measured along the segment from its start point (nm), with the mitres and via ends that
    primitives.path_polygon draws."""
    ends, layers_at = {}, {}
    for index, segment in enumerate(segments):
        for point in (segment.start, segment.end):
            ends.setdefault((segment.layer, point), []).append(index)
            layers_at.setdefault(point, set()).add(segment.layer)

    def shift(index, point, inward, offset):
        segment = segments[index]
        others = [other for other in ends[(segment.layer, point)] if other != index]
        if len(others) == 1:
            neighbour = segments[others[0]]
            ux, uy = _unit(neighbour)
            outward = (ux, uy) if neighbour.start == point else (-ux, -uy)
            return _joint_shift(inward, outward, offset)
        if not others and len(layers_at[point]) > 1:
            return segment.width / 2        # a path ending on a via runs half a width past it
        return 0.0

    edges = []
    for index, segment in enumerate(segments):
        ux, uy = _unit(segment)
        for side in (1, -1):
            offset = side * segment.width / 2
            start = -shift(index, segment.start, (-ux, -uy), -offset)
            end = segment.length + shift(index, segment.end, (ux, uy), offset)
            edges.append((index, (-uy * side, ux * side), start, end))
    return edges


def facing_runs(segments):
    """Runs where an edge faces a parallel edge of the same metal nearer than SIDE_HALO.

    Each run is (segment, other segment, separation, start, end) in nm, start and end along the
    first segment from its start point. A nearer edge hides those behind it, as in Magic.
    """
    groups = {}
    for edge in side_edges(segments):
        ux, uy = _unit(segments[edge[0]])
        axis = (round(ux, 6), round(uy, 6)) if (ux, uy) > (0, 0) else (round(-ux, 6), round(-uy, 6))
        groups.setdefault((segments[edge[0]].layer, axis), []).append(edge)
    halo = SIDE_HALO / NM
    runs = []
    for group in groups.values():
        for index, (nx, ny), low, high in group:
            first = segments[index]
            ux, uy = _unit(first)
            level = first.start[0] * nx + first.start[1] * ny + first.width / 2
            found = []
            for other, (mx, my), other_low, other_high in group:
                if other == index or mx * nx + my * ny > -0.5:
                    continue
                second = segments[other]
                separation = second.start[0] * nx + second.start[1] * ny - second.width / 2 - level
                if not 0 < separation < halo:
                    continue
                base = (second.start[0] - first.start[0]) * ux + (second.start[1] - first.start[1]) * uy
                vx, vy = _unit(second)
                sense = vx * ux + vy * uy
                ends = sorted((base + sense * other_low, base + sense * other_high))
                start, end = max(low, ends[0]), min(high, ends[1])
                if end > start:
                    found.append((separation, start, end, other))
            open_spans = [(low, high)]
            for separation, start, end, other in sorted(found):
                left = []
                for span_start, span_end in open_spans:
                    covered = (max(span_start, start), min(span_end, end))
                    if covered[1] > covered[0]:
                        runs.append((index, other, separation, *covered))
                        if span_start < covered[0]:
                            left.append((span_start, covered[0]))
                        if covered[1] < span_end:
                            left.append((covered[1], span_end))
                    else:
                        left.append((span_start, span_end))
                open_spans = left
    return runs


def _on_centreline(segment, point):
    ux, uy = _unit(segment)
    along = (point[0] - segment.start[0]) * ux + (point[1] - segment.start[1]) * uy
    along = min(max(along, 0.0), segment.length)
    return segment.start[0] + along * ux, segment.start[1] + along * uy


def _add_between(found, segments, runs, first, first_point, second, second_point, value):
    """Place a capacitor between two points of the spiral on the ends of their paths."""
    first_ends = _ends_and_weights(segments, runs, first, first_point)
    second_ends = _ends_and_weights(segments, runs, second, second_point)
    if PARTS[segments[first].part][0] == PARTS[segments[second].part][0]:
        # The voltage along a path runs linearly between its ends, so a capacitor between the
        # points at shares p and q of one path stores the energy of value (p - q)^2 across the
        # ends. Sharing it by nearness instead would put most of a turn-to-turn capacitor
        # straight across the port.
        (start, _), (end, p) = first_ends
        pairs = [(start, end, value * (p - second_ends[1][1]) ** 2)]
    else:
        pairs = [(a, b, value * wa * wb) for a, wa in first_ends for b, wb in second_ends]
    for a, b, share in pairs:
        if a != b:
            nodes = tuple(sorted((a, b)))
            found[nodes] = found.get(nodes, 0.0) + share


def segment_capacitances(segments, stack=None):
    """Capacitance of each segment to the substrate (F), and the sidewall capacitors between
    facing segments as (segment, other, capacitance, point on segment, point on other)."""
    check_segments(segments)
    stack = stack or read_stack()
    to_substrate = [s.length * s.width * NM * NM * stack.per_area(0.0, stack.bottom(s.layer))
                    + 2 * s.length * NM * FRINGE[s.layer] for s in segments]
    sidewalls = []
    for index, other, separation, start, end in facing_runs(segments):
        segment = segments[index]
        length, gap = (end - start) * NM, separation * NM
        to_substrate[index] -= FRINGE[segment.layer] * length * (1 - fringe_kept(segment.layer, gap))
        # Each facing pair is found from both sides, so each side adds half the coupling.
        ux, uy = _unit(segment)
        middle = _on_centreline(segment, (segment.start[0] + ux * (start + end) / 2,
                                          segment.start[1] + uy * (start + end) / 2))
        sidewalls.append((index, other, sidewall_per_length(segment.layer, gap) * length / 2, middle,
                          _on_centreline(segments[other], middle)))
    return to_substrate, sidewalls


def capacitances(segments, stack=None):
    """Shunt branches at the path ends, and capacitors between path ends where underpasses cross
    turns (overlaps) and where edges of one metal face each other (couplings).

    A capacitor between two paths is shared among the ends of both, in proportion to how near
    along its path each end lies, and a share that lands on one node alone is dropped. One within
    a path goes across that path's ends.
    """
    stack = stack or read_stack()
    runs = path_runs(segments)
    to_substrate, sidewalls = segment_capacitances(segments, stack)

    # SUBSTRATE
    csub = SILICON_PERMITTIVITY * EPS0 / SUBSTRATE_DEPTH
    gsub = 1 / (SUBSTRATE_RESISTIVITY * SUBSTRATE_DEPTH)
    shunts = []
    for path in PATHS:
        members = [index for index, s in enumerate(segments) if PARTS[s.part][0] == path]
        area = sum(segments[index].length * segments[index].width for index in members) * NM * NM
        if area <= 0:
            continue
        cox = sum(to_substrate[index] for index in members)
        for node in ENDS[path]:
            shunts.append(Shunt(node, cox / 2, area * csub / 2, 2 / (area * gsub)))

    # UNDERPASS CROSSINGS
    per_area = stack.per_area(stack.top(geometry.TOP1), stack.bottom(geometry.TOP2))
    overlaps = {}
    for low_index, low in enumerate(segments):
        if low.layer != geometry.TOP1:
            continue
        for high_index, high in enumerate(segments):
            if high.layer != geometry.TOP2 or {low.start, low.end} & {high.start, high.end}:
                continue
            area, centre = overlap_area(low, high)
            if area > 0:
                _add_between(overlaps, segments, runs, low_index, centre, high_index, centre,
                             area * NM * NM * per_area)

    # FACING EDGES
    couplings = {}
    for index, other, value, point, other_point in sidewalls:
        _add_between(couplings, segments, runs, index, point, other, other_point, value)

    def listed(found):
        return tuple(Overlap(a, b, value) for (a, b), value in sorted(found.items()))

    return tuple(shunts), listed(overlaps), listed(couplings)


# MODEL
@dataclass(frozen=True)
class Model:
    shape: object
    paths: np.ndarray       # partial inductance of paths a, b, c in current direction (H)
    ladders: dict           # path: Ladder at 27 C and rmetal 1
    shunts: tuple
    overlaps: tuple
    winding: float          # Greenhouse sum of the winding, LA end to LB end, no leads
    couplings: tuple = ()   # sidewall capacitors between facing edges
    routes: tuple = ()      # (path, ohm at 27 C, tc1) of each route, in series with its path

    @property
    def l_a(self):
        p = self.paths
        return float(p[0, 0] + p[2, 2] + 2 * p[0, 2])

    @property
    def l_b(self):
        p = self.paths
        return float(p[1, 1] + p[2, 2] + 2 * p[1, 2])

    @property
    def mutual(self):
        p = self.paths
        return float(p[0, 1] + p[0, 2] + p[1, 2] + p[2, 2])

    @property
    def k(self):
        return self.mutual / math.sqrt(self.l_a * self.l_b)

    @property
    def n(self):
        return math.sqrt(self.l_a / self.l_b)

    def impedances(self, frequencies, temp=TNOM, rmetal=1.0, parasitics=True):
        """Input impedance of port A (LB open) and port B (LA open), LC grounded."""
        impedance = np.linalg.inv(self.nodal(frequencies, temp, rmetal, parasitics))
        return impedance[:, 0, 0], impedance[:, 1, 1]

    def port_admittance(self, frequencies, temp=TNOM, rmetal=1.0, parasitics=True):
        """Admittance matrix of ports LA and LB against LC, the tap node folded in."""
        nodal = self.nodal(frequencies, temp, rmetal, parasitics)
        return nodal[:, :2, :2] - nodal[:, :2, 2:] @ nodal[:, 2:, :2] / nodal[:, 2:, 2:]

    def nodal(self, frequencies, temp=TNOM, rmetal=1.0, parasitics=True):
        """Nodal admittance over LA, LB and the tap, with LC as the reference."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2 * math.pi * frequencies
        ladders = [self.ladders[path].at(temp, rmetal) for path in PATHS]
        branches = 1j * omega[:, None, None] * self.paths[None, :, :]
        for index, ladder in enumerate(ladders):
            branches[:, index, index] += ladder.excess(omega)
        # The extraction's route resistors follow the temperature but not rmetal.
        for path, ohm, tc1 in self.routes:
            branches[:, PATHS.index(path), PATHS.index(path)] += ohm * (1 + tc1 * (temp - TNOM))
        incidence = np.array([[1, 0, 0], [0, 1, 0], [-1, -1, 1]], dtype=float)   # NODES x PATHS
        nodal = incidence[None] @ np.linalg.inv(branches) @ incidence.T[None]
        if parasitics:
            place = {node: index for index, node in enumerate(NODES)}
            for shunt in self.shunts:
                if shunt.node in place:
                    nodal[:, place[shunt.node], place[shunt.node]] += shunt.admittance(omega)
            for overlap in self.overlaps + self.couplings:
                y = 1j * omega * overlap.capacitance
                ends = [place.get(overlap.first), place.get(overlap.second)]
                for a in ends:
                    if a is not None:
                        nodal[:, a, a] += y
                if None not in ends:
                    nodal[:, ends[0], ends[1]] -= y
                    nodal[:, ends[1], ends[0]] -= y
        return nodal

    def inductance_and_q(self, frequency=BAND, temp=TNOM, rmetal=1.0, parasitics=True):
        omega = 2 * math.pi * frequency
        values = {}
        for port, z in zip("ab", self.impedances([frequency], temp, rmetal, parasitics)):
            values[f"l_{port}"] = float(z[0].imag / omega)
            values[f"q_{port}"] = float(z[0].imag / z[0].real)
        return values

    def self_resonance(self, temp=TNOM, rmetal=1.0):
        """Lowest frequency where the reactance of each port falls through zero (inf above the sweep)."""
        found = {}
        reactances = [z.imag for z in self.impedances(SWEEP, temp, rmetal)]
        for index, port in enumerate("ab"):
            x = reactances[index]
            falls = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
            if not len(falls):
                found[port] = math.inf
                continue
            low, high = SWEEP[falls[0]], SWEEP[falls[0] + 1]
            found[port] = float(brentq(lambda f: self.impedances([f], temp, rmetal)[index][0].imag,
                                       low, high, xtol=1e3))
        return found


def build(shape, stack=None):
    """Lumped model of a tapped spiral from its drawn segments.

    A routed spiral's routes add their partial inductance to the paths of the pins they leave and
    their resistance in series with those paths. The ladder and the capacitances stay the spiral's
    own, because the extraction carries each route's resistance as a resistor and Magic sees the
    route's metal.
    """
    stack = stack or read_stack()
    shape.check()
    segments, _, vias, _ = layout_of(shape)
    own = [segment for segment in segments if segment.part not in ROUTE_PARTS]
    check_segments(own)
    check_segments(segments, METALS)
    matrix = partial_inductances(segments, stack)
    signs = path_signs(segments)
    paths = signs.T @ matrix @ signs

    winding = np.array([1.0 if s.part in ("a", "b") else 0.0 for s in segments])
    winding_inductance = float(winding @ matrix @ winding)

    parts = {path: {geometry.TOP2: 0.0, geometry.TOP1: 0.0, "via": 0.0} for path in PATHS}
    for segment in own:
        parts[PARTS[segment.part][0]][segment.layer] += segment_resistance(segment)
    for via, path in zip(vias, via_paths(own, vias)):
        parts[path]["via"] += via_resistance(via)
    ladders = {path: fit_ladder(value[geometry.TOP2], value[geometry.TOP1], value["via"])
               for path, value in parts.items()}
    for index, path in enumerate(PATHS):
        if ladders[path].l1 + ladders[path].l2 >= paths[index, index]:
            raise LucidbandError(f"path {path}: the ladder inductance exceeds the path's own inductance")

    routed = tuple(getattr(shape, "resistances", ()))
    for path, ohm, _ in routed:
        if path not in PATHS or not ohm > 0:
            raise LucidbandError(f"a route on path {path!r} has a resistance of {ohm!r} ohm")
    shunts, overlaps, couplings = capacitances(own, stack)
    return Model(shape, paths, ladders, shunts, overlaps, winding_inductance, couplings, routed)


# COUPLING BETWEEN SPIRALS
# Port a runs LA to LC and port b LB to LC over paths (a, b, c); port d runs LA to LB, as a
# centre-tapped load is driven.
PORTS = {"a": (1.0, 0.0, 1.0), "b": (0.0, 1.0, 1.0), "d": (1.0, -1.0, 0.0)}


def path_matrix(placed, stack=None):
    """Partial inductance matrix over the paths a, b and c of every spiral placed in one frame, in
    the order of placed, which maps each spiral's name to its segments, routes included (H)."""
    names = list(placed)
    segments = [segment for name in names for segment in placed[name]]
    matrix = partial_inductances(segments, stack)
    signs = np.zeros((len(segments), 3 * len(names)))
    row = 0
    for index, name in enumerate(names):
        count = len(placed[name])
        signs[row:row + count, 3 * index:3 * index + 3] = path_signs(placed[name])
        row += count
    return signs.T @ matrix @ signs


def couplings(placed, stack=None):
    """Coupling factors between the ports of spirals placed in one frame, as
    {(first, port, second, port): k} for every pair of spirals. placed is as in path_matrix."""
    names = list(placed)
    paths = path_matrix(placed, stack)
    found = {}
    for first in range(len(names)):
        for second in range(first + 1, len(names)):
            for port_a, vector_a in PORTS.items():
                for port_b, vector_b in PORTS.items():
                    a, b = np.array(vector_a), np.array(vector_b)
                    own_a = a @ paths[3 * first:3 * first + 3, 3 * first:3 * first + 3] @ a
                    own_b = b @ paths[3 * second:3 * second + 3, 3 * second:3 * second + 3] @ b
                    mutual = a @ paths[3 * first:3 * first + 3, 3 * second:3 * second + 3] @ b
                    found[(names[first], port_a, names[second], port_b)] = float(mutual / math.sqrt(own_a * own_b))
    return found


def check_limits(l_a, l_b, resonance_a, resonance_b):
    """Stop on a winding above MAX_WINDING or a self-resonance below MIN_SELF_RESONANCE."""
    for port, value in (("A", l_a), ("B", l_b)):
        if value > MAX_WINDING:
            raise LucidbandError(f"port {port} winding of {value * 1e9:.3f} nH is above the "
                                 f"{MAX_WINDING * 1e9:g} nH limit")
    lowest, port = min((resonance_a, "A"), (resonance_b, "B"))
    if lowest < MIN_SELF_RESONANCE:
        raise LucidbandError(f"port {port} self-resonates at {lowest / 1e9:.2f} GHz, below the "
                             f"{MIN_SELF_RESONANCE / 1e9:g} GHz limit")
    return lowest


# CURRENT-SHEET CHECK
MOHAN_OCTAGON = (1.07, 2.29, 0.0, 0.19)


def swept_turns(points):
    angles = np.unwrap(np.arctan2([p[1] for p in points], [p[0] for p in points]))
    return abs(angles[-1] - angles[0]) / (2 * math.pi)


def mohan(spiral):
    """Current-sheet inductance of the whole winding (Mohan et al., 1999) for an octagon."""
    c1, c2, c3, c4 = MOHAN_OCTAGON
    points, _ = geometry.centreline(spiral)
    turns = swept_turns(points)
    outer = spiral.outer * NM
    inner = (2 * spiral.half(spiral.turns - 1) - spiral.width) * NM
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


# NETLIST VALUES
LIBRARY_ORDER = ("la", "lb", "k", "ra0", "ra1", "la1", "ra2", "la2", "rb0", "rb1", "lb1", "rb2", "lb2",
                 "rc0", "rc1", "lc1", "rc2", "lc2", "fa", "fb", "fc")


def library_parameters(model):
    """Instance parameters of inductor3 in models/spirals.lib, at 27 C and rmetal 1."""
    values = {"la": model.l_a, "lb": model.l_b, "k": model.k}
    for path in PATHS:
        ladder = model.ladders[path]
        values.update({f"r{path}0": ladder.r0, f"r{path}1": ladder.r1, f"l{path}1": ladder.l1,
                       f"r{path}2": ladder.r2, f"l{path}2": ladder.l2, f"f{path}": ladder.share})
    check_library(values)
    return {name: values[name] for name in LIBRARY_ORDER}


def check_library(values):
    """The same checks as the guard resistors of models/spirals.lib, with messages."""
    missing = [name for name in LIBRARY_ORDER if name not in values]
    if missing:
        raise LucidbandError(f"inductor3 parameters lack {', '.join(missing)}")
    for name in LIBRARY_ORDER:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LucidbandError(f"inductor3 parameter {name} = {value!r} is not a number")
        if name == "k":
            if not -1 < value < 1:
                raise LucidbandError(f"inductor3 coupling k = {value} is outside (-1, 1)")
        elif name[0] == "f":
            if not 0 <= value <= 1:
                raise LucidbandError(f"inductor3 share {name} = {value} is outside 0 to 1")
        elif value <= 0:
            raise LucidbandError(f"inductor3 parameter {name} = {value} must be positive")
    core_a = values["la"] - values["la1"] - values["la2"] - values["lc1"] - values["lc2"]
    core_b = values["lb"] - values["lb1"] - values["lb2"] - values["lc1"] - values["lc2"]
    if core_a <= 0 or core_b <= 0:
        raise LucidbandError("inductor3 ladder inductances exceed la or lb")
    core_k = (values["k"] * math.sqrt(values["la"] * values["lb"]) - values["lc1"] - values["lc2"]) / math.sqrt(
        core_a * core_b)
    if not -1 < core_k < 1:
        raise LucidbandError(f"inductor3 coupling of the inner inductors, {core_k:.4f}, is outside (-1, 1)")
    return core_k


def instance_line(name, nodes, parameters, w, s, d, nr_r, rmetal=None):
    """ngspice line of an inductor3 instance; w, s, d in metres as the kit's deck reads them."""
    check_library(parameters)
    sizes = f"w={w:.6g} s={s:.6g} d={d:.6g} nr_r={nr_r:g}"
    electrical = " ".join(f"{key}={parameters[key]:.8g}" for key in LIBRARY_ORDER)
    corner = f" rmetal={rmetal:g}" if rmetal is not None else ""
    return f"X{name} {' '.join(nodes)} inductor3 {sizes} {electrical}{corner}"


def netlist_values(shape, temp=TNOM, rmetal=1.0, stack=None):
    """Everything a netlist needs for one spiral at one corner; stops outside the limits."""
    model = build(shape, stack)
    resonance = model.self_resonance(temp, rmetal)
    lowest = check_limits(model.l_a, model.l_b, resonance["a"], resonance["b"])
    figures = model.inductance_and_q(BAND, temp, rmetal)
    return {
        "la": model.l_a, "lb": model.l_b, "k": model.k, "n": model.n, "mutual": model.mutual,
        "ladders": {path: model.ladders[path].at(temp, rmetal) for path in PATHS},
        "library": library_parameters(model),
        "shunts": model.shunts, "overlaps": model.overlaps, "couplings": model.couplings,
        "self_resonance_a": resonance["a"], "self_resonance_b": resonance["b"],
        "self_resonance": lowest,
        "q_a": figures["q_a"], "q_b": figures["q_b"],
        "temp": temp, "rmetal": rmetal, "model": model,
    }


# EXTRACTED NETLISTS
# An extracted netlist holds a spiral's capacitances as plain capacitors on its terminals. The
# tap node lies inside inductor3, so its share goes to LC, which the tap lead reaches through a
# fraction of an ohm. Each shunt becomes its capacitance at 5.5 GHz, which leaves out the
# substrate loss through Rsi.
def terminal(node):
    return "LC" if node == "T" else node


def instance_values(shape, stack=None):
    """inductor3 parameters of a drawn spiral; stops outside the limits."""
    return netlist_values(shape, stack=stack)["library"]


def shunt_capacitances(shape, stack=None, frequency=BAND):
    """Capacitance from each terminal to the substrate."""
    model = build(shape, stack)
    omega = 2 * math.pi * frequency
    found = {"LA": 0.0, "LB": 0.0, "LC": 0.0}
    for shunt in model.shunts:
        found[terminal(shunt.node)] += float(shunt.admittance(omega).imag / omega)
    return found


def substrate_networks(shape, stack=None):
    """Each shunt branch as terminal, Cox, Csi and Rsi, for an explicit network in a netlist."""
    return [(terminal(shunt.node), shunt.cox, shunt.csi, shunt.rsi) for shunt in build(shape, stack).shunts]


def overlap_capacitances(shape, stack=None):
    """Capacitance between terminals, where underpasses cross turns and where edges face each other."""
    model = build(shape, stack)
    found = {}
    for overlap in model.overlaps + model.couplings:
        ends = tuple(sorted((terminal(overlap.first), terminal(overlap.second))))
        if ends[0] != ends[1]:
            found[ends] = found.get(ends, 0.0) + overlap.capacitance
    return found


# STAGE 1 TRANSFORMER
# The model has no eddy loss in the substrate, which grows with area, so the search stops at
# MAX_OUTER rather than trusting ever wider turns.
MAX_OUTER = 400000
MIN_OUTER = 60000
WIDTHS = tuple(range(4000, 22000, 2000))


@dataclass(frozen=True)
class Candidate:
    spiral: geometry.Spiral
    l_a: float
    l_b: float
    k: float
    n: float
    q_a: float
    q_b: float
    resonance: float
    straight_tap: bool

    @property
    def q(self):
        return lowest_q(self.q_a, self.q_b)


def lowest_q(q_a, q_b):
    return min(q_a, q_b)


def pick(candidates):
    """Straight tap leads first, then the highest lower port Q."""
    return max(candidates, key=lambda c: (c.straight_tap, c.q))


def straight_tap(spiral):
    """True where the tap lead drops straight to its pin, the shortest tap lead."""
    _, paths, _, _ = geometry.tapped(spiral)
    return all(len(path.points) == 2 for path in paths if path.part == "lead_c")


def least_space(width):
    return geometry.WIDE_TOPMETAL2_SPACE if width > geometry.WIDE_TOPMETAL2 else 2000


def choose_transformer(n_target=2.0, source_target=0.7e-9, tolerance=0.05, budget=600, widths=WIDTHS,
                       extra_space=(0, 1000), quarters=(8, 12, 16), lead=20000, max_outer=MAX_OUTER, stack=None):
    """Stage 1 transformer: n and L_b within tolerance of their targets, each winding at most
    MAX_WINDING, self-resonance at least MIN_SELF_RESONANCE, and the highest lower port Q at
    5.5 GHz at tt, straight tap leads first.

    Each family (quarters, tap, width, space) sets its outer size by a secant search of log L_b
    against log outer on a 1 um grid, and is dropped once n is four tolerances off. Families run
    in a fixed order, straight taps first, and every model built counts against the budget.
    Returns the best candidate, all candidates and the count of models built.
    """
    stack = stack or read_stack()
    used = 0

    def family_order(family):
        count, tap, width, space = family
        trial = geometry.Spiral(outer=max_outer, width=width, space=space, quarters=count, tap_q=tap,
                                lead=max(lead, geometry.Spiral.least_lead(width, space)))
        try:
            straight = straight_tap(trial)
        except LucidbandError:
            straight = False
        return (not straight, abs(tap / count - n_target / (1 + n_target)), count, width, space)

    families = sorted(((count, tap, width, least_space(width) + extra) for count in quarters
                       for tap in range(1, count) for width in widths for extra in extra_space), key=family_order)
    candidates = []
    for count, tap, width, space in families:
        if used >= budget:
            break
        outer, history, model = 200000, [], None
        for _ in range(6):
            if used >= budget:
                break
            used += 1
            spiral = geometry.Spiral(outer=outer, width=width, space=space, quarters=count, tap_q=tap,
                                     lead=max(lead, geometry.Spiral.least_lead(width, space)))
            try:
                model = build(spiral, stack)
            except LucidbandError:
                model = None
                if outer >= max_outer:
                    break
                outer = min(max_outer, int(round(outer * 1.3 / 1000)) * 1000)
                continue
            if abs(model.n / n_target - 1) > 4 * tolerance or abs(model.l_b / source_target - 1) < tolerance / 4:
                break
            history.append((math.log(outer), math.log(model.l_b)))
            slope = 1.0
            if len(history) >= 2 and history[-1][0] != history[-2][0]:
                slope = max(0.2, (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0]))
            following = math.exp(history[-1][0] + (math.log(source_target) - history[-1][1]) / slope)
            following = min(max_outer, max(MIN_OUTER, int(round(following / 1000)) * 1000))
            if following == outer:
                break
            outer = following
        if model is None:
            continue
        if abs(model.l_b / source_target - 1) > tolerance or abs(model.n / n_target - 1) > tolerance:
            continue
        if max(model.l_a, model.l_b) > MAX_WINDING:
            continue
        resonance = min(model.self_resonance().values())
        if resonance < MIN_SELF_RESONANCE:
            continue
        figures = model.inductance_and_q()
        candidates.append(Candidate(model.shape, model.l_a, model.l_b, model.k, model.n, figures["q_a"],
                                    figures["q_b"], resonance, straight_tap(model.shape)))
    if not candidates:
        raise LucidbandError(f"no stage 1 transformer within {100 * tolerance:g}% of n = {n_target:g} and "
                             f"L_b = {source_target * 1e9:g} nH in {used} models")
    return pick(candidates), candidates, used


# COMMAND
def describe(shape, temp=TNOM, rmetal=1.0):
    values = netlist_values(shape, temp, rmetal)
    model = values["model"]
    lines = [f"L_a {values['la'] * 1e9:.4f} nH, L_b {values['lb'] * 1e9:.4f} nH, M {values['mutual'] * 1e9:.4f} nH, "
             f"k {values['k']:.4f}, n {values['n']:.4f}",
             f"Q_a {values['q_a']:.2f}, Q_b {values['q_b']:.2f} at {BAND / 1e9:g} GHz, {temp:g} C, rmetal {rmetal:g}",
             f"self-resonance: port A {values['self_resonance_a'] / 1e9:.2f} GHz, port B "
             f"{values['self_resonance_b'] / 1e9:.2f} GHz"]
    for path in PATHS:
        ladder = values["ladders"][path]
        lines.append(f"path {path}: R0 {ladder.r0:.4f} ohm, R1 {ladder.r1:.4f} ohm, L1 {ladder.l1 * 1e12:.2f} pH, "
                     f"R2 {ladder.r2:.4f} ohm, L2 {ladder.l2 * 1e12:.2f} pH")
    for shunt in model.shunts:
        lines.append(f"shunt at {shunt.node}: Cox {shunt.cox * 1e15:.2f} fF, Csi {shunt.csi * 1e15:.2f} fF, "
                     f"Rsi {shunt.rsi:.0f} ohm")
    for overlap in model.overlaps:
        lines.append(f"overlap {overlap.first}-{overlap.second}: {overlap.capacitance * 1e15:.2f} fF")
    for coupling in model.couplings:
        lines.append(f"sidewall {coupling.first}-{coupling.second}: {coupling.capacitance * 1e15:.2f} fF")
    if isinstance(shape, geometry.Spiral):
        sheet = mohan(shape)
        lines.append(f"winding: Greenhouse {model.winding * 1e9:.4f} nH, Mohan {sheet * 1e9:.4f} nH "
                     f"({100 * (sheet / model.winding - 1):+.1f}%)")
    return lines


CHOSEN_HEADER = "# Generated by `lucidband spiral --choose` (lucidband/spiral.py): the geometry keys of [xfmr1].\n"


def sizes_table(spiral):
    return render_table("xfmr1", transformer_geometry(spiral), keys=XFMR1_GEOMETRY)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucidband spiral")
    parser.add_argument("--choose", action="store_true", help="search the stage 1 transformer")
    parser.add_argument("--budget", type=int, default=600, help="models the search may build")
    parser.add_argument("--out", default="build/spiral/xfmr1.toml", help="where the chosen [xfmr1] table goes")
    parser.add_argument("--outer", type=float, help="outer size, um")
    parser.add_argument("--width", type=float, help="trace width, um")
    parser.add_argument("--space", type=float, help="space between turns, um")
    parser.add_argument("--quarters", type=int)
    parser.add_argument("--tap", type=int, help="tap position in quarter turns")
    parser.add_argument("--lead", type=float, default=20.0, help="lead length, um")
    parser.add_argument("--temp", type=float, default=TNOM)
    parser.add_argument("--rmetal", type=float, default=1.0)
    options = parser.parse_args(argv)

    if options.choose:
        best, candidates, used = choose_transformer(budget=options.budget)
        print(f"{len(candidates)} geometries meet the targets in {used} models")
        shape = best.spiral
        replace_file(options.out, CHOSEN_HEADER + "\n" + sizes_table(shape))
        print(f"{options.out}:")
        print(sizes_table(shape), end="")
    else:
        needed = ("outer", "width", "space", "quarters", "tap")
        missing = [name for name in needed if getattr(options, name) is None]
        if missing:
            raise LucidbandError(f"give --{' --'.join(missing)}, or --choose")
        shape = geometry.Spiral(outer=int(round(options.outer * 1000)), width=int(round(options.width * 1000)),
                                space=int(round(options.space * 1000)), quarters=options.quarters,
                                tap_q=options.tap, lead=int(round(options.lead * 1000)))
    for line in describe(shape, options.temp, options.rmetal):
        print(line)
    return 0


if __name__ == "__main__":
    from .cli import run

    run("spiral")
