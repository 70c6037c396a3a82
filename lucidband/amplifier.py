import functools
import math
from dataclasses import dataclass, field

import numpy as np

from . import geometry, passives, sizes, spiral
from .errors import LucidbandError

BOLTZMANN = 1.380649e-23
T0 = 290.0
GAMMA = 1.0                 # channel noise factor of the noise model, 4 k T gamma gm
SOURCE_OHM = 50.0           # half of the 100 ohm differential source
LOAD_OHM = 100.0            # half of the 200 ohm differential load
BAND = (5e9, 6e9)
WIDE = (0.1e9, 20e9)


# DESIGN
@dataclass(frozen=True)
class Stage:
    """One half circuit of a stage as drawn; capacitances in pF and resistances in ohm."""
    transformer: geometry.Spiral
    width_um: float             # M1 and its cascode
    fingers: int
    current_ma: float           # per side
    input_pf: float             # input capacitor (stage 1) or interstage capacitor (stage 2)
    block_pf: float             # Cb
    series_ohm: float           # rppd in series with Cb
    bias_ohm: float             # gate bias rppd
    drain: geometry.Symmetric   # centre-tapped drain spiral, both sides
    tune_pf: float = 0.0        # MIM from each drain to VSS, 0 for none
    vds_v: float = 0.55         # cascode node
    wiring: tuple = ()          # (node, node or None, F) drawn in the cell, on sizes.WIRING_NODES
    cascode_gate: bool = False  # the stage 1 cell's damped MIM and feed rppd on the cascode gate, else AC ground


@dataclass(frozen=True)
class Design:
    stage1: Stage
    stage2: Stage
    output_pf: float            # series MIM into the load
    shunt_ohm: float = 0.0      # rppd from the output pin to VSS, 0 for none
    bias_ma: float = 0.5        # replicas and DAC, from VDD
    source_wiring_ohm: float = 0.5

    @property
    def supply_ma(self):
        return 2 * (self.stage1.current_ma + self.stage2.current_ma) + self.bias_ma


@dataclass(frozen=True)
class Figures:
    """What the model predicts for one design at one corner, each over its own frequencies."""
    corner: str
    band: np.ndarray
    gain_db: np.ndarray
    s11_db: np.ndarray
    nf_db: np.ndarray
    yin: np.ndarray
    wide: np.ndarray
    mu: np.ndarray
    iip3_dbm: float
    supply_ma: float
    extra: dict = field(default_factory=dict)

    @property
    def gain_min_db(self):
        return float(np.min(self.gain_db))

    @property
    def ripple_db(self):
        return float(np.max(self.gain_db) - np.min(self.gain_db))

    @property
    def s11_max_db(self):
        return float(np.max(self.s11_db))

    @property
    def nf_max_db(self):
        return float(np.max(self.nf_db))

    @property
    def mu_min(self):
        return float(np.min(self.mu))


# CORNER DATA
@dataclass(frozen=True, eq=False)
class CornerData:
    """What the model needs of one corner: the device table, the kit's MIM density and the rppds."""
    corner: object
    table: object
    mim_area: float             # pF/um2 at this corner
    mim_resistance: float       # ohm, each MIM
    resistors: dict             # (w_um, l_um) of an rppd: passives.Measured

    @property
    def kelvin(self):
        return self.corner.temp + 273.15

    @property
    def rmetal(self):
        return float(self.corner.params.get("rmetal", 1.0))

    def mim(self, capacitance_pf):
        """Admittance function of the square MIM that holds capacitance_pf at tt."""
        return self.mim_of(passives.square_mim("C", capacitance_pf))

    def mim_of(self, part):
        """Admittance function of a drawn MIM at this corner."""
        farad = (self.mim_area * part.w_um * part.l_um + passives.MIM_EDGE * 2 * (part.w_um + part.l_um)) * 1e-12
        resistance = self.mim_resistance
        return lambda omega: 1 / (resistance + 1 / (1j * omega * farad))

    def add_mim(self, network, plus, minus, capacitance_pf, plate=True):
        """A MIM between two nodes with its bottom plate's capacitance at minus, unless the drawn
        wiring already holds the plate."""
        network.admittance(plus, minus, self.mim(capacitance_pf)(network.omega), self.kelvin)
        plate_f = passives.plate_capacitance(passives.square_mim("C", capacitance_pf)) * 1e-12
        if minus is not None and plate:
            network.admittance(minus, None, 1j * network.omega * plate_f)


REFERENCE_MIM = passives.Mim("REF", 30.0, 30.0)


def corner_data(corner, table, resistors, folder):
    """Characterise the kit's MIM density and the given rppds at one corner, one ngspice run."""
    parts = [REFERENCE_MIM] + list(resistors)
    found = passives.characterise(parts, corner, folder)
    reference = found[REFERENCE_MIM.name]
    edge = passives.MIM_EDGE * 2 * (REFERENCE_MIM.w_um + REFERENCE_MIM.l_um)
    area = (reference.capacitance * 1e12 - edge) / (REFERENCE_MIM.w_um * REFERENCE_MIM.l_um)
    return CornerData(corner, table, area, reference.resistance,
                      {(part.w_um, part.l_um): found[part.name] for part in resistors})


@functools.lru_cache(maxsize=512)
def spiral_model(shape):
    return spiral.build(shape)


@functools.lru_cache(maxsize=4096)
def _ports(shape, frequencies, temp, rmetal):
    return spiral_model(shape).port_admittance(np.array(frequencies), temp, rmetal)


def spiral_ports(shape, frequencies, temp, rmetal):
    """Port admittance of a spiral, kept for the sweeps that the search repeats."""
    return _ports(shape, tuple(float(value) for value in frequencies), float(temp), float(rmetal))


# NETWORK
class Network:
    """Nodal admittance matrix over frequency, with its noise sources; node None is ground.

    A branch noise source is a current between two nodes with a density in A2/Hz. A port noise
    source is a set of currents into nodes against ground with their correlation matrix.
    """

    def __init__(self, omega):
        self.omega = omega
        self.names = []
        self.stamps = []
        self.branches = []      # (first, second, density)
        self.port_noise = []    # (nodes, correlation)

    def node(self, name):
        if name is None:
            return None
        if name not in self.names:
            self.names.append(name)
        return self.names.index(name)

    def admittance(self, first, second, y, kelvin=None):
        """A two-terminal admittance; with kelvin, its thermal noise 4 k T Re{y}."""
        y = np.broadcast_to(np.asarray(y, dtype=complex), self.omega.shape)
        a, b = self.node(first), self.node(second)
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row is not None and column is not None:
                self.stamps.append((row, column, sign * y))
        if kelvin is not None:
            self.branches.append((first, second, 4 * BOLTZMANN * kelvin * np.real(y)))

    def transconductance(self, into, out_of, plus, minus, g):
        """A current g (v_plus - v_minus) drawn out of node out_of and into node into."""
        for node, sign in ((into, -1), (out_of, 1)):
            row = self.node(node)
            if row is None:
                continue
            for control, polarity in ((plus, 1), (minus, -1)):
                column = self.node(control)
                if column is not None:
                    self.stamps.append((row, column, np.full(self.omega.shape, sign * polarity * g, dtype=complex)))

    def ports(self, nodes, matrix, kelvin=None):
        """A multiport admittance over the given nodes against ground; with kelvin, its thermal noise."""
        places = [self.node(name) for name in nodes]
        for i, row in enumerate(places):
            for j, column in enumerate(places):
                self.stamps.append((row, column, matrix[:, i, j]))
        if kelvin is not None:
            hermitian = (matrix + np.conj(np.swapaxes(matrix, 1, 2))) / 2
            self.port_noise.append((tuple(nodes), 4 * BOLTZMANN * kelvin * hermitian))

    def current_noise(self, first, second, density):
        self.branches.append((first, second, np.full(self.omega.shape, density)))

    def matrix(self, extra=()):
        found = np.zeros((len(self.omega), len(self.names), len(self.names)), dtype=complex)
        for row, column, values in self.stamps:
            found[:, row, column] += values
        for name, y in extra:
            index = self.names.index(name)
            found[:, index, index] += y
        return found

    def impedance(self, extra=()):
        """Inverse of the nodal matrix, with extra (node, admittance) shunts added first."""
        return np.linalg.inv(self.matrix(extra))

    def column(self, impedance, row, name):
        if name is None:
            return np.zeros(len(self.omega), dtype=complex)
        return impedance[:, row, self.names.index(name)]

    def output_noise(self, impedance, output):
        """Noise voltage density at output from every source, in V2/Hz over frequency."""
        row = self.names.index(output)
        total = np.zeros(len(self.omega))
        for first, second, density in self.branches:
            transfer = self.column(impedance, row, first) - self.column(impedance, row, second)
            total += np.abs(transfer) ** 2 * density
        for nodes, correlation in self.port_noise:
            transfer = np.stack([self.column(impedance, row, name) for name in nodes], 1)
            total += np.real(np.einsum("fi,fij,fj->f", np.conj(transfer), correlation, transfer))
        return total


# DEVICES
def intercept(table, vgs, vds, width_um, step=0.02):
    """Gate-referred third-order intercept, in V of amplitude per tone: sqrt(4 g1 / (3 |g3|)).

    g3 is a sixth of the second derivative of gm with Vgs, from the table at +-step.
    """
    def gm(voltage):
        return table.at(voltage, vds, width_um)["gm"]

    first = gm(vgs)
    third = (gm(vgs + step) - 2 * first + gm(vgs - step)) / step ** 2 / 6
    if third == 0:
        return math.inf
    return math.sqrt(4 * first / (3 * abs(third)))


def series_part(stage):
    return passives.rppd_of_length("RS", stage.series_ohm, 0.5)


def bias_part(stage):
    return passives.rppd_of_width("RBIAS", stage.bias_ohm, 1.0)


def shunt_part(design):
    return passives.rppd_of_width("RSHUNT", design.shunt_ohm, 1.0)


def resistors(design):
    """Every distinct rppd of the design, named for one characterisation run."""
    found = {}
    parts = [series_part(stage) for stage in (design.stage1, design.stage2)]
    parts += [bias_part(stage) for stage in (design.stage1, design.stage2)]
    parts += [part for stage in (design.stage1, design.stage2) if stage.cascode_gate
              for part in (passives.CASCODE_RPPD, passives.CASCODE_DAMPING)]
    if design.shunt_ohm > 0:
        parts.append(shunt_part(design))
    for part in parts:
        found.setdefault((part.w_um, part.l_um), part)
    return [passives.Rppd(f"R{index}", part.w_um, part.l_um) for index, part in enumerate(found.values())]


def resistor(data, part):
    key = (part.w_um, part.l_um)
    if key in data.resistors:
        return data.resistors[key]
    raise LucidbandError(f"no rppd of {part.w_um} x {part.l_um} um was characterised at {data.corner.name}")


# HALF CIRCUIT
def add_stage(network, data, stage, prefix, feed, wiring_ohm, extra_f=0.0, plate_on_feed=False):
    """One stage half circuit fed from node feed; returns its drain node and what IIP3 needs.

    extra_f adds capacitance at the drain, the allowance for routes that no floorplan gives yet.
    plate_on_feed puts the input MIM's bottom plate on feed rather than on the gate, as the
    stage 1 cell draws it.
    """
    omega, kelvin = network.omega, data.kelvin
    frequencies = omega / (2 * math.pi)
    gate, block, end_a, end_b, source, cascode, drain = (f"{name}{prefix}" for name in "gbalsxd")

    # INPUT
    # Magic's extraction of the drawn cell holds the bottom plates of the input MIM and Cb.
    plates = not stage.wiring
    if plate_on_feed:
        data.add_mim(network, gate, feed, stage.input_pf, plates)
    else:
        data.add_mim(network, feed, gate, stage.input_pf, plates)
    data.add_mim(network, gate, block, stage.block_pf, plates)
    network.admittance(block, end_a, resistor(data, series_part(stage)).admittance(omega), kelvin)
    network.admittance(gate, None, resistor(data, bias_part(stage)).admittance(omega), kelvin)

    # TRANSFORMER AND SOURCE WIRING
    network.ports((end_a, end_b), spiral_ports(stage.transformer, frequencies, data.corner.temp, data.rmetal), kelvin)
    network.admittance(end_b, source, 1 / wiring_ohm, kelvin)

    # M1, BODY AT VSS
    current = stage.current_ma * 1e-3
    lower = data.table.at_density(current / stage.width_um, stage.vds_v, stage.width_um)
    network.transconductance(source, cascode, gate, source, lower["gm"])
    network.transconductance(source, cascode, None, source, lower["gmb"])
    network.admittance(cascode, source, lower["gds"])
    network.admittance(gate, source, 1j * omega * lower["cgs"])
    network.admittance(gate, cascode, 1j * omega * lower["cgd"])
    network.admittance(source, None, 1j * omega * lower["csb"])
    network.admittance(cascode, None, 1j * omega * lower["cdb"])
    network.current_noise(cascode, source, 4 * BOLTZMANN * kelvin * GAMMA * lower["gm"])

    # CASCODE, GATE AT AC GROUND OR THROUGH ITS OWN DAMPED MIM AND FEED RPPD
    upper = data.table.at_density(current / stage.width_um, data.corner.vdd - stage.vds_v, stage.width_um)
    upper_gate = f"c{prefix}" if stage.cascode_gate else None
    if upper_gate:
        network.admittance(upper_gate, f"m{prefix}", resistor(data, passives.CASCODE_DAMPING).admittance(omega),
                           kelvin)
        network.admittance(f"m{prefix}", None, data.mim_of(passives.CASCODE_MIM)(omega), kelvin)
        network.admittance(upper_gate, None, resistor(data, passives.CASCODE_RPPD).admittance(omega), kelvin)
    network.transconductance(cascode, drain, upper_gate, cascode, upper["gm"])
    network.transconductance(cascode, drain, None, cascode, upper["gmb"])
    network.admittance(drain, cascode, upper["gds"])
    network.admittance(cascode, upper_gate, 1j * omega * upper["cgs"])
    network.admittance(cascode, None, 1j * omega * upper["csb"])
    network.admittance(drain, upper_gate, 1j * omega * upper["cgd"])
    network.admittance(drain, None, 1j * omega * upper["cdb"])
    network.current_noise(drain, cascode, 4 * BOLTZMANN * kelvin * GAMMA * upper["gm"])

    # DRAIN SPIRAL, ONE SIDE IN DIFFERENTIAL MODE, AND TUNING
    ports = spiral_ports(stage.drain, frequencies, data.corner.temp, data.rmetal)
    network.admittance(drain, None, ports[:, 0, 0] - ports[:, 0, 1], kelvin)
    if stage.tune_pf > 0:
        data.add_mim(network, drain, None, stage.tune_pf)
    if extra_f:
        network.admittance(drain, None, 1j * omega * extra_f)
    device = intercept(data.table, lower["vgs"], stage.vds_v, stage.width_um)

    # DRAWN WIRING
    nodes = dict(zip(sizes.WIRING_NODES, (feed, gate, block, end_a, end_b, cascode, drain, upper_gate)))
    for first, second, capacitance in stage.wiring:
        network.admittance(nodes[first], nodes.get(second), 1j * omega * capacitance)
    return drain, (gate, source, device)


def network_of(design, data, frequencies, extra_f=0.0):
    network = Network(2 * math.pi * np.asarray(frequencies, dtype=float))
    first, control1 = add_stage(network, data, design.stage1, "1", "pin", design.source_wiring_ohm, extra_f,
                                plate_on_feed=True)
    second, control2 = add_stage(network, data, design.stage2, "2", first, design.source_wiring_ohm, extra_f)
    data.add_mim(network, second, "out", design.output_pf)
    if design.shunt_ohm > 0:
        network.admittance("out", None, resistor(data, shunt_part(design)).admittance(network.omega), data.kelvin)
    return network, (control1, control2)


# FIGURES
def band_points(count=51):
    return np.linspace(BAND[0], BAND[1], count)


def wide_points(count=120):
    return np.geomspace(WIDE[0], WIDE[1], count)


def two_port_s(impedance, references):
    """S-parameters from a two-port impedance matrix with real reference impedances."""
    root = np.diag(np.sqrt(references))
    inverse_root = np.diag(1 / np.sqrt(references))
    reference = np.diag(references)
    return inverse_root @ (impedance - reference) @ np.linalg.inv(impedance + reference) @ root


def edwards_sinsky(s):
    """mu = (1 - |S11|^2) / (|S22 - det(S) conj(S11)| + |S12 S21|) at each frequency."""
    s = np.asarray(s, dtype=complex)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    below = np.abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(below == 0) or not np.all(np.isfinite(below)):
        raise LucidbandError("mu is undefined where S22 and S12 S21 both vanish")
    return (1 - np.abs(s[:, 0, 0]) ** 2) / below


def evaluate(design, data, band=None, wide=None, extra_f=0.0):
    """Gain, S11, NF, Yin and IIP3 over the band and mu over the wide sweep at one corner; extra_f
    adds that much capacitance at each drain."""
    band = band_points() if band is None else np.asarray(band, dtype=float)
    wide = wide_points() if wide is None else np.asarray(wide, dtype=float)

    # BAND: LOADED, DRIVEN AT THE PIN
    network, controls = network_of(design, data, band, extra_f)
    pin, out = network.names.index("pin"), network.names.index("out")
    loaded = network.impedance([("out", np.full(band.shape, 1 / LOAD_OHM))])
    input_impedance = loaded[:, pin, pin]
    gain = loaded[:, out, pin] / input_impedance
    reflection = (input_impedance - SOURCE_OHM) / (input_impedance + SOURCE_OHM)

    # NOISE, SOURCE AT 290 K
    driven = network.impedance([("out", np.full(band.shape, 1 / LOAD_OHM)), ("pin", np.full(band.shape, 1 / SOURCE_OHM))])
    own = network.output_noise(driven, "out")
    from_source = np.abs(driven[:, out, pin]) ** 2 * 4 * BOLTZMANN * T0 / SOURCE_OHM
    noise_figure = 10 * np.log10(1 + own / from_source)

    # IIP3 AT THE BAND CENTRE
    centre = int(np.argmin(np.abs(band - sum(BAND) / 2)))
    inverse = 0.0
    for gate, source, device in controls:
        transfer = (loaded[centre, network.names.index(gate), pin] - loaded[centre, network.names.index(source), pin]) \
            / input_impedance[centre]
        inverse += abs(transfer) ** 2 / device ** 2
    at_pin = 1 / math.sqrt(inverse)
    electromotive = at_pin * abs(input_impedance[centre] + SOURCE_OHM) / abs(input_impedance[centre])
    iip3_dbm = 10 * math.log10((2 * electromotive) ** 2 / (8 * 2 * SOURCE_OHM) / 1e-3)

    # STABILITY OVER THE WIDE SWEEP
    network, _ = network_of(design, data, wide, extra_f)
    bare = network.impedance()
    places = [network.names.index("pin"), network.names.index("out")]
    two_port = bare[:, places][:, :, places]
    mu = edwards_sinsky(two_port_s(two_port, np.array([SOURCE_OHM, LOAD_OHM])))

    return Figures(data.corner.name, band, 20 * np.log10(np.abs(gain)), 20 * np.log10(np.abs(reflection)),
                   noise_figure, 1 / input_impedance, wide, mu, iip3_dbm, design.supply_ma)


def stage2_gate_admittance(design, data, frequency):
    """Admittance into the stage 2 gate, interstage capacitor left out, with its load in place."""
    network = Network(np.array([2 * math.pi * frequency]))
    second, _ = add_stage(network, data, design.stage2, "2", "pin", design.source_wiring_ohm)
    data.add_mim(network, second, "out", design.output_pf)
    if design.shunt_ohm > 0:
        network.admittance("out", None, resistor(data, shunt_part(design)).admittance(network.omega))
    impedance = network.impedance([("out", np.array([1 / LOAD_OHM]))])
    pin = network.names.index("pin")
    through = 1 / data.mim(design.stage2.input_pf)(network.omega)
    return complex(1 / (impedance[0, pin, pin] - through[0]))


def _stage1_alone(design, data, frequencies, load_pf, load_ohm):
    network = Network(2 * math.pi * np.asarray(frequencies, dtype=float))
    node, _ = add_stage(network, data, design.stage1, "1", "pin", design.source_wiring_ohm, plate_on_feed=True)
    network.admittance(node, "next", 1j * network.omega * load_pf * 1e-12)
    network.admittance("next", None, np.full(network.omega.shape, 1 / load_ohm))
    return network.impedance(), network.names.index("pin"), network.names.index(node)


def stage1_gain_db(design, data, frequencies, load_pf, load_ohm):
    """Differential gain of stage 1 alone into a stand-in for stage 2's input, an ideal capacitor
    in series with a resistor on each drain."""
    impedance, pin, out = _stage1_alone(design, data, frequencies, load_pf, load_ohm)
    return 20 * np.log10(np.abs(impedance[:, out, pin] / impedance[:, pin, pin]))


def stage1_admittance(design, data, frequencies, load_pf, load_ohm):
    """Admittance into the input pin of a stage 1 half circuit with the same stand-in."""
    impedance, pin, _ = _stage1_alone(design, data, frequencies, load_pf, load_ohm)
    return 1 / impedance[:, pin, pin]
