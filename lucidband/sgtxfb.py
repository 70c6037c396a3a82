import dataclasses
import math
from collections import namedtuple
from dataclasses import dataclass

import numpy as np

from .errors import LucidbandError

Symbols = namedtuple("Symbols", "s l_a l_b k cgs gm")


# INPUT CHECKS
def _symbolic(value):
    return bool(getattr(value, "free_symbols", None))


def _root(value):
    if _symbolic(value):
        import sympy

        return sympy.sqrt(value)
    return np.sqrt(value)


def _checked(name, value, low=None, high=None, above=None):
    if _symbolic(value):
        return value
    if isinstance(value, (str, bytes)):
        raise LucidbandError(f"{name} must be a number, not the text {value!r}")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise LucidbandError(f"{name} must be a number, not {value!r}") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise LucidbandError(f"{name} = {value!r} is missing or not finite")
    if above is not None and np.any(array <= above):
        raise LucidbandError(f"{name} = {value!r} must be above {above:g}")
    if low is not None and np.any(array < low):
        raise LucidbandError(f"{name} = {value!r} is below {low:g}")
    if high is not None and np.any(array > high):
        raise LucidbandError(f"{name} = {value!r} is above {high:g}")
    return value


# RELATION
def printed(s, inductance, ratio, cgs, gm):
    """Eq. (1) of the reference: Yin of the half circuit at unity coupling, L the source winding."""
    _checked("inductance", inductance, above=0.0)
    _checked("ratio", ratio, above=0.0)
    _checked("cgs", cgs, low=0.0)
    _checked("gm", gm, low=0.0)
    return (1 / (s * inductance * ratio**2) + (ratio + 1)**2 * s * cgs / ratio**2
            + (ratio + 1) * gm / ratio**2)


def effective_ratio(l_a, l_b, k):
    """The turns ratio that eq. (1) needs at any coupling: L_a / |M| = sqrt(L_a / L_b) / |k|.

    sqrt(L_a / L_b) is the voltage ratio of the windings only at |k| = 1. The coupled
    windings are exactly an ideal transformer of ratio m = L_a / |M| (the open-circuit
    voltage of the gate winding over that of the source winding), with L_a across the
    gate and the leakage L_b (1 - k^2) in series with the source. Eq. (1) therefore
    holds with n replaced by m and L by k^2 L_b, every term but 1/(s L_a) divided by
    the degeneration 1 + s L_b (1 - k^2) (s Cgs + gm) (see lossless). The ratio alone
    sets Re{Yin} = (m + 1) gm / m^2 only while that leakage is small. To first order
    the degeneration raises it by the fraction (m + 2) w^2 L_b (1 - k^2) Cgs.
    """
    _checked("l_a", l_a, above=0.0)
    _checked("l_b", l_b, above=0.0)
    _checked("k", k, low=-1.0, high=1.0)
    if not _symbolic(k) and np.any(np.asarray(k, dtype=float) == 0):
        raise LucidbandError("k = 0 couples nothing, so there is no turns ratio")
    return _root(l_a / l_b) / abs(k)


def leakage(l_b, k):
    """Source winding inductance left uncoupled, L_b (1 - k^2), which degenerates M1."""
    _checked("l_b", l_b, above=0.0)
    _checked("k", k, low=-1.0, high=1.0)
    return l_b * (1 - k**2)


def lossless(s, l_a, l_b, k, cgs, gm):
    """Yin of the lossless half circuit at any coupling, k signed as in derive_sympy."""
    _checked("l_a", l_a, above=0.0)
    _checked("l_b", l_b, above=0.0)
    _checked("k", k, low=-1.0, high=1.0)
    _checked("cgs", cgs, low=0.0)
    _checked("gm", gm, low=0.0)
    ratio = k * _root(l_b / l_a)                        # v_s / v_g with the source winding open
    degeneration = 1 + s * l_b * (1 - k**2) * (s * cgs + gm)
    return 1 / (s * l_a) + (1 - ratio) * ((1 - ratio) * s * cgs - ratio * gm) / degeneration


# DERIVATIONS
@dataclass(frozen=True)
class Derivation:
    admittance: object      # sympy expression of Yin at the gate
    symbols: Symbols


def symbols():
    import sympy

    l_a, l_b, cgs, gm = sympy.symbols("L_a L_b C_gs g_m", positive=True)
    return Symbols(sympy.Symbol("s"), l_a, l_b, sympy.Symbol("k", real=True), cgs, gm)


def derive_sympy():
    """Yin at the gate G from the element equations of the half circuit, with sympy.

    Each winding current flows from its end (LA at the gate, LB at the source) into the
    winding toward the tap at ground, and M = k sqrt(L_a L_b). k is then negative where
    the windings are in anti-phase, as in lucidband.spiral.Model.k (xfmr1 reads -0.51).
    M1 is gm (v_g - v_s) from the drain at AC ground to the source, with Cgs from gate to
    source. The winding and node equations are solved for the currents and v_s with v_g
    given, so no inductance matrix is inverted and k = -1 stays valid.
    """
    import sympy

    names = symbols()
    s, l_a, l_b, k, cgs, gm = names
    v_g, v_s, i_a, i_b, i_in = sympy.symbols("v_g v_s i_a i_b i_in")

    # sympy's solver stalls on sqrt(L_a) sqrt(L_b) as a generator, so the root stands in
    # as a plain positive symbol until the solution is found
    root = sympy.Symbol("r_ab", positive=True)
    mutual = k * root

    equations = [
        sympy.Eq(v_g, s * l_a * i_a + s * mutual * i_b),       # gate winding
        sympy.Eq(v_s, s * mutual * i_a + s * l_b * i_b),       # source winding
        sympy.Eq(i_in, i_a + s * cgs * (v_g - v_s)),           # node G
        sympy.Eq(i_b, (s * cgs + gm) * (v_g - v_s)),           # node S
    ]
    solution = sympy.solve(equations, [i_a, i_b, v_s, i_in], dict=True)
    if len(solution) != 1:
        raise LucidbandError(f"the half circuit has {len(solution)} solutions, not one")

    admittance = sympy.cancel(solution[0][i_in] / v_g).subs(root, sympy.sqrt(l_a * l_b))
    return Derivation(sympy.factor(sympy.cancel(admittance)), names)


def derive_lcapy():
    """The same Yin from an lcapy netlist of the half circuit, in the symbols of derive_sympy."""
    import sympy
    from lcapy import Circuit

    # Netlist against our convention
    # - lcapy's L branch current runs from its first node to its second and K adds
    #   K sqrt(L1 L2) s times the other branch current, so both inductors are written
    #   end first and tap (ground) second and K takes k unchanged.
    # - lcapy's G drives g (V(Ncp) - V(Ncm)) out of its first node, opposite to SPICE, so
    #   "Gm S 0 G S" puts the drain current into the source node with the drain at ground.
    # - k is an integer symbol to lcapy, so the coupling is named k_c here.
    # - Vt's own current runs from its + node through the source, so Yin = -I / V.
    circuit = Circuit("""
Vt G 0 s v_t
La G 0 L_a
Lb S 0 L_b
Kab La Lb k_c
Cgs G S C_gs
Gm S 0 G S g_m
""")

    # lcapy's default DM solver leaves 0/0 terms for this netlist (K brings in
    # sqrt(L_a) sqrt(L_b)), so LU is set before the first analysis
    circuit.solver_method = "LU"
    current = circuit.Vt.I.s.sympy
    voltage = circuit.Vt.V.s.sympy

    names = symbols()
    ours = {"s": names.s, "L_a": names.l_a, "L_b": names.l_b, "k_c": names.k,
            "C_gs": names.cgs, "g_m": names.gm}
    admittance = sympy.cancel(-current / voltage)
    unknown = {symbol.name for symbol in admittance.free_symbols} - set(ours)
    if unknown:
        raise LucidbandError(f"lcapy's admittance has unexpected symbols {sorted(unknown)}")
    admittance = admittance.xreplace({symbol: ours[symbol.name] for symbol in admittance.free_symbols})
    return Derivation(sympy.factor(sympy.cancel(admittance)), names)


# GENERAL FORM
# The half circuit as drawn, solved by nodal analysis at every frequency. VSS, the tap and the bias
# node are AC ground, and so is the cascode gate unless the circuit gives its network. A series part
# left out is a short and a shunt part left out is open, so the same solver serves the reduced
# circuit of the derivation.
NODES = ("pin", "gate", "block", "la", "lb", "source", "cascode", "drain", "cgate")


@dataclass(frozen=True)
class Device:
    """Small-signal values of one transistor, in S and F."""
    gm: float
    gmb: float = 0.0
    gds: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    csb: float = 0.0
    cdb: float = 0.0

    @classmethod
    def from_point(cls, point):
        return cls(**{name: float(point[name]) for name in ("gm", "gmb", "gds", "cgs", "cgd", "csb", "cdb")})


@dataclass(frozen=True)
class Capacitor:
    """A capacitor with its series resistance, such as a MIM."""
    capacitance: float
    resistance: float = 0.0

    def admittance(self, omega):
        return 1 / (self.resistance + 1 / (1j * omega * self.capacitance))


@dataclass(frozen=True)
class Resistor:
    resistance: float

    def admittance(self, omega):
        return np.full(np.shape(omega), 1 / self.resistance, dtype=complex)


@dataclass(frozen=True)
class Coupled:
    """Two lossless coupled windings, L_a from LA and L_b from LB to the tap; k < 0 in anti-phase."""
    l_a: float
    l_b: float
    k: float

    def port_admittance(self, frequencies):
        if not -1 < self.k < 1:
            raise LucidbandError(f"coupled windings need |k| < 1 in admittance form, not k = {self.k}")
        mutual = self.k * math.sqrt(self.l_a * self.l_b)
        inductance = np.array([[self.l_a, mutual], [mutual, self.l_b]])
        omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
        return np.linalg.inv(1j * omega[:, None, None] * inductance[None])


@dataclass(frozen=True)
class HalfCircuit:
    transformer: object             # port_admittance(frequencies) over LA and LB against the tap
    m1: Device
    cascode: Device = None          # None puts the M1 drain at AC ground
    load: object = None             # admittance(omega) from the drain to AC ground
    input_capacitor: object = None  # pin to gate
    block: object = None            # Cb, gate to the block node
    series: object = None           # block node to LA
    bias: object = None             # gate to the bias node
    source_wiring: object = None    # LB to the source of M1
    wiring: tuple = ()              # (node, node or None, capacitance) of the drawn wiring
    cascode_gate: object = None     # admittance(omega) from the cascode gate to AC ground, None for a short


def _places(shorts, grounded):
    """Index of each node once left-out series parts join their ends; grounded nodes get the last."""
    parent = {name: name for name in NODES}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    for first, second in shorts:
        parent[root(second)] = root(first)
    earthed = {root(name) for name in grounded}
    roots = [name for name in NODES if root(name) == name and name not in earthed]
    count = len(roots)
    return {name: count if root(name) in earthed else roots.index(root(name)) for name in NODES}, count


def admittance(circuit, frequencies):
    """Input admittance at the pin of the half circuit, over frequency."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise LucidbandError("the general form needs finite frequencies above zero")
    omega = 2 * math.pi * frequencies

    series = (("pin", "gate", circuit.input_capacitor), ("gate", "block", circuit.block),
              ("block", "la", circuit.series), ("lb", "source", circuit.source_wiring))
    shorts = [(first, second) for first, second, part in series if part is None]
    grounded = () if circuit.cascode is not None else ("cascode", "drain")
    grounded += ("cgate",) if circuit.cascode_gate is None else ()
    place, count = _places(shorts, grounded)
    place[None] = count
    matrix = np.zeros((len(omega), count + 1, count + 1), dtype=complex)

    def between(first, second, y):
        a, b = place[first], place[second]
        matrix[:, a, a] += y
        matrix[:, b, b] += y
        matrix[:, a, b] -= y
        matrix[:, b, a] -= y

    def drawn(into, out_of, plus, minus, g):
        """A current g (v_plus - v_minus) drawn out of node out_of and into node into."""
        for node, sign in ((into, -1), (out_of, 1)):
            matrix[:, place[node], place[plus]] += sign * g
            matrix[:, place[node], place[minus]] -= sign * g

    for first, second, part in series:
        if part is not None:
            between(first, second, part.admittance(omega))
    if circuit.bias is not None:
        between("gate", None, circuit.bias.admittance(omega))

    for first, second, capacitance in circuit.wiring:
        between(first, second, 1j * omega * capacitance)

    # TRANSFORMER
    ports = circuit.transformer.port_admittance(frequencies)
    rows = (place["la"], place["lb"])
    for i, row in enumerate(rows):
        for j, column in enumerate(rows):
            matrix[:, row, column] += ports[:, i, j]

    # M1, BODY AT VSS
    m1 = circuit.m1
    drawn("source", "cascode", "gate", "source", m1.gm)
    drawn("source", "cascode", None, "source", m1.gmb)
    between("cascode", "source", m1.gds)
    between("gate", "source", 1j * omega * m1.cgs)
    between("gate", "cascode", 1j * omega * m1.cgd)
    between("source", None, 1j * omega * m1.csb)
    between("cascode", None, 1j * omega * m1.cdb)

    # CASCODE, GATE AT AC GROUND OR THROUGH ITS OWN NETWORK
    if circuit.cascode is not None:
        m2 = circuit.cascode
        if circuit.load is None:
            raise LucidbandError("a cascoded half circuit needs a drain load")
        drawn("cascode", "drain", "cgate", "cascode", m2.gm)
        drawn("cascode", "drain", None, "cascode", m2.gmb)
        between("drain", "cascode", m2.gds)
        between("cascode", "cgate", 1j * omega * m2.cgs)
        between("cascode", None, 1j * omega * m2.csb)
        between("drain", "cgate", 1j * omega * m2.cgd)
        between("drain", None, 1j * omega * m2.cdb)
        between("drain", None, circuit.load.admittance(omega))
        if circuit.cascode_gate is not None:
            between("cgate", None, circuit.cascode_gate.admittance(omega))

    # DRIVE AT THE PIN
    reduced = matrix[:, :count, :count]
    drive = np.zeros((len(omega), count, 1), dtype=complex)
    drive[:, place["pin"], 0] = 1.0
    voltages = np.linalg.solve(reduced, drive)[..., 0]
    return 1 / voltages[:, place["pin"]]


def without_input_capacitor(circuit):
    """The same half circuit driven at the gate."""
    return dataclasses.replace(circuit, input_capacitor=None)


def reflection(values, impedance=50.0):
    return (1 - impedance * values) / (1 + impedance * values)


# STAGE 1 AS DRAWN
@dataclass(frozen=True)
class SpiralPorts:
    """Port admittance of a modelled spiral at one corner; differential takes one side of a drain load."""
    model: object
    temp: float
    rmetal: float
    parasitics: bool = True

    def port_admittance(self, frequencies):
        return self.model.port_admittance(frequencies, self.temp, self.rmetal, self.parasitics)

    def admittance(self, omega):
        ports = self.port_admittance(np.asarray(omega) / (2 * math.pi))
        return ports[:, 0, 0] - ports[:, 0, 1]


@dataclass(frozen=True)
class Parallel:
    parts: tuple

    def admittance(self, omega):
        return sum(part.admittance(omega) for part in self.parts)


@dataclass(frozen=True)
class Series:
    parts: tuple

    def admittance(self, omega):
        return 1 / sum(1 / part.admittance(omega) for part in self.parts)


def stage1_parts(table, drain):
    """The kit devices of the stage 1 input and drain as the sizes file draws them."""
    from . import passives

    parts = [passives.Mim("CIN", table["cin_w_um"], table["cin_l_um"]),
             passives.Mim("CB", table["cb_w_um"], table["cb_l_um"]),
             passives.Rppd("RS", table["rs_w_um"], table["rs_l_um"]),
             passives.Rppd("RBIAS", table["rbias_w_um"], table["rbias_l_um"]),
             passives.CASCODE_MIM, passives.CASCODE_RPPD, passives.CASCODE_DAMPING]
    if drain["tune_pf"]:
        parts.append(passives.square_mim("CTUNE", drain["tune_pf"]))
    return parts


def stage1_circuit(corner, sizes_path, folder, wiring=()):
    """The stage 1 half circuit of the stage1 cell at one corner, from the sizes, the device tables,
    the spiral model and runs of the kit's MIM and rppd models; wiring adds the cell's drawn
    capacitors.

    The spirals take their geometry from the cell's layout code, whose drain spiral lead is longer
    than the one in its sizes section. The kit's MIM model leaves out the bottom plate, which the
    extraction gives as wiring: the input MIM's plate sits on the pin and Cb's on the block node.
    """
    from . import devices, layout, passives, size, sizes, spiral

    data = sizes.read(sizes_path)
    core, drawn_input, drain = data["stage1_core"], data["stage1_input"], data["stage1_drain"]
    built = devices.ensure_tables([corner], (size.DEVICE,))
    table = built[0][2]
    width, current, vds = core["m1_w_um"], core["id_ma"] * 1e-3, core["vds_m1_v"]
    m1 = Device.from_point(table.at_density(current / width, vds, width))
    m2 = Device.from_point(table.at_density(current / core["m2_w_um"], corner.vdd - vds, core["m2_w_um"]))

    # SPIRALS AS THE CELL DRAWS THEM
    rmetal = float(corner.params.get("rmetal", 1.0))
    # The bench measures the cell that the layout code draws, a planted layout fault included, so the
    # sizes' route values are not held to it here.
    shapes = layout.stage1_spirals(data, check=False)
    transformer = SpiralPorts(spiral.build(shapes["xfmr"]), corner.temp, rmetal)
    values = passives.characterise(stage1_parts(drawn_input, drain), corner, folder)
    load = Parallel((SpiralPorts(spiral.build(shapes["drain"]), corner.temp, rmetal),
                     Series((Capacitor(drain["next_c_pf"] * 1e-12), Resistor(drain["next_r_ohm"]))),
                     *([values["CTUNE"]] if "CTUNE" in values else [])))
    return HalfCircuit(
        transformer=transformer, m1=m1, cascode=m2, load=load,
        input_capacitor=values["CIN"], block=values["CB"], series=values["RS"], bias=values["RBIAS"],
        source_wiring=Resistor(size.SOURCE_WIRING_OHM), wiring=tuple(wiring),
        cascode_gate=Parallel((Series((values["RVD"], values["CVC"])), values["RVC"])))
