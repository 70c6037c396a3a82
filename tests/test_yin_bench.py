import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from decks import stage1_bench
from grover import grover_bar
from lucidband import (amplifier, budget, confirm, devices, extract, layout, ngspice, predict, routes, sgtxfb, sizes,
                       spec)
from lucidband.errors import LucidbandError
from lucidband.gds import load

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/yin.sp"
SIZES = ROOT / "design/ifamp.sizes.toml"
PARAMS = ROOT / "design/ifamp.params.sp"
PORTS = "inp inn biasp biasn dp dn vcas vdd vss"     # the stage1 cell's ports in the sign-off
CORNERS = {corner.name: corner for corner in spec.corners(ROOT / spec.LIMITS)}
BAND = np.linspace(5e9, 6e9, 21)
LOW = np.geomspace(0.1e9, 6e9, 200)
PLANNED_MA = float(re.search(r"stage1_id = ([0-9.]+)m", PARAMS.read_text()).group(1))


def deck(cells_text, corner_name="tt"):
    """The yin bench at one corner with the kit's libraries, as signoff supplies them."""
    return stage1_bench(BENCH, cells_text, corner_name, "yin bench on the project's extraction of the stage1 cell")


def in_port_order(text):
    """The extraction with its subcircuit line in the order of the cell's ports."""
    header = re.search(r"^\.subckt stage1 (.*)$", text, flags=re.M)
    assert header and sorted(header.group(1).split()) == sorted(PORTS.split()), "the extraction's ports differ"
    return text.replace(header.group(0), f".subckt stage1 {PORTS}")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    layout.main(["--sizes", str(SIZES), "--out", str(folder), "stage1"])
    return folder / "stage1.gds"


@pytest.fixture(scope="module")
def cells(drawn):
    extract.extract(drawn, "stage1", drawn.with_suffix(".spice"), named=layout.routes_of("stage1", SIZES))
    return in_port_order(drawn.with_suffix(".spice").read_text())


@pytest.fixture(scope="module")
def run(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("yin") / "tt"
    ngspice.run(deck(cells), folder)
    return folder, ngspice.parse_series((folder / "run.out").read_text())


@pytest.fixture(scope="module")
def circuits(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    return {side: sgtxfb.stage1_circuit(CORNERS["tt"], SIZES, folder, predict.wiring(cells, side)[0])
            for side in "pn"}


def read_columns(path, names):
    lines = Path(path).read_text().split("\n")
    assert lines[0].split() == ["frequency", *names]
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return data[:, 0], {name: data[:, 1 + index] for index, name in enumerate(names)}


# BENCH FIGURES
def test_each_side_is_printed(run):
    _, printed = run
    for name in ("re_min_ms", "s11_max_db"):
        assert len(printed[name]) == 2, name
    for name in ("id_ma", "vx_v", "gain_min_db"):
        assert len(printed[name]) == 1, name


def test_bias_search_hits_the_planned_current(run):
    _, printed = run
    assert printed["id_ma"][0] == pytest.approx(PLANNED_MA, rel=1e-3)


def test_sides_agree(run):
    _, printed = run
    for name in ("re_min_ms", "s11_max_db"):
        first, second = printed[name]
        assert first == pytest.approx(second, rel=1e-3), name


def test_s11_matches_a_second_calculation(run):
    # S11 computed here from the admittance the bench wrote, against the bench's own measure
    folder, printed = run
    frequencies, admittance = predict.read_admittance(folder / "yin.dat")
    for side, value in zip("pn", printed["s11_max_db"]):
        mine = np.max(20 * np.log10(np.abs(sgtxfb.reflection(admittance[side]))))
        assert value == pytest.approx(mine, abs=0.05)


def test_admittance_sweep_holds_both_band_edges(run):
    folder, _ = run
    frequencies, _ = predict.read_admittance(folder / "yin.dat")
    assert frequencies[0] == pytest.approx(5e9)
    assert frequencies[-1] == pytest.approx(6e9)


def test_least_gate_conductance_matches_the_general_form(run, circuits):
    # the bench reads the gate with the input capacitor left out; so does the general form here
    _, printed = run
    for side, value in zip("pn", printed["re_min_ms"]):
        gate = sgtxfb.admittance(sgtxfb.without_input_capacitor(circuits[side]), LOW)
        assert value > 0
        assert value == pytest.approx(np.min(gate.real) * 1e3, rel=0.1)


def test_general_form_holds_the_extracted_bench(run, circuits):
    folder, _ = run
    frequencies, admittance = predict.read_admittance(folder / "yin.dat")
    for side in "pn":
        predicted = sgtxfb.admittance(circuits[side], frequencies)
        assert predict.error_pct(predicted, admittance[side], frequencies) < 10


def test_bench_without_the_cells_fails(tmp_path):
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(deck("* no cells"), tmp_path / "run")


# GAIN
def test_gain_matches_a_second_calculation(run):
    # the differential gain from the voltages the bench wrote, against its own measure
    folder, printed = run
    names = [f"{node}_{part}" for node in ("vinp", "vinn", "vdp", "vdn") for part in ("re", "im")]
    frequencies, columns = read_columns(folder / "gain.dat", names)
    voltage = {node: columns[f"{node}_re"] + 1j * columns[f"{node}_im"] for node in ("vinp", "vinn", "vdp", "vdn")}
    gain = 20 * np.log10(np.abs((voltage["vdp"] - voltage["vdn"]) / (voltage["vinp"] - voltage["vinn"])))
    assert frequencies[0] == pytest.approx(5e9) and frequencies[-1] == pytest.approx(6e9)
    assert printed["gain_min_db"][0] == pytest.approx(np.min(gain), abs=0.01)
    assert printed["gain_min_db"][0] > 0


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    # the sizer's amplifier model of stage 1, whose drain spiral is the one the cell draws
    data = sizes.read(SIZES)
    design = budget.design_from_sizes(data)
    built = devices.ensure_tables([CORNERS["tt"]], ("sg13_lv_nmos",))
    corner_data = budget.corner_set([CORNERS["tt"]], {"tt": built[0][2]}, tmp_path_factory.mktemp("model"),
                                    design)["tt"]
    drain = data["stage1_drain"]
    return design, corner_data, (drain["next_c_pf"], drain["next_r_ohm"])


def test_amplifier_model_holds_the_stage_gain(run, model):
    folder, _ = run
    names = [f"{node}_{part}" for node in ("vinp", "vinn", "vdp", "vdn") for part in ("re", "im")]
    frequencies, columns = read_columns(folder / "gain.dat", names)
    voltage = {node: columns[f"{node}_re"] + 1j * columns[f"{node}_im"] for node in ("vinp", "vinn", "vdp", "vdn")}
    bench = 20 * np.log10(np.abs((voltage["vdp"] - voltage["vdn"]) / (voltage["vinp"] - voltage["vinn"])))
    design, corner_data, load = model
    assert design.stage1.drain == layout.stage1_spirals(sizes.read(SIZES))["drain"]
    predicted = amplifier.stage1_gain_db(design, corner_data, frequencies, *load)
    assert np.max(np.abs(predicted - bench)) <= 1.0


def test_amplifier_model_holds_the_admittance(run, model):
    folder, _ = run
    frequencies, admittance = predict.read_admittance(folder / "yin.dat")
    design, corner_data, load = model
    predicted = amplifier.stage1_admittance(design, corner_data, frequencies, *load)
    for side in "pn":
        assert predict.error_pct(predicted, admittance[side], frequencies) < 10


# TWO-PORT
def test_two_port_sweep_holds_both_ends(run):
    folder, _ = run
    frequencies, _ = predict.two_port(folder)
    assert len(frequencies) == 399
    assert frequencies[0] == pytest.approx(0.1e9)
    assert frequencies[-1] == pytest.approx(20e9)


def test_output_port_is_50_ohm_a_side(run):
    # the forward run terminates the drains in 50 ohm each, to a source at zero
    folder, _ = run
    _, forward = confirm.read_ports(folder / "forward.dat")
    for side in "pn":
        assert forward[f"vout{side}"] == pytest.approx(-50 * forward[f"iout{side}"], rel=1e-6, abs=1e-12)


def test_mu_matches_a_second_calculation(run):
    # Y from the two runs, S = (1 - z Y)(1 + z Y)^-1 at 100 ohm, and mu from both of its forms
    folder, _ = run
    frequencies, forward = confirm.read_ports(folder / "forward.dat")
    _, reverse = confirm.read_ports(folder / "reverse.dat")
    voltages = np.zeros((len(frequencies), 2, 2), dtype=complex)
    currents = np.zeros_like(voltages)
    for column, ports in enumerate((forward, reverse)):
        voltages[:, 0, column] = ports["vinp"] - ports["vinn"]
        voltages[:, 1, column] = ports["voutp"] - ports["voutn"]
        currents[:, 0, column] = (ports["iinp"] - ports["iinn"]) / 2
        currents[:, 1, column] = (ports["ioutp"] - ports["ioutn"]) / 2
    scaled = 100.0 * currents @ np.linalg.inv(voltages)
    unit = np.eye(2)[None]
    s = (unit - scaled) @ np.linalg.inv(unit + scaled)
    determinant = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    mu = (1 - np.abs(s[:, 0, 0]) ** 2) / (np.abs(s[:, 1, 1] - determinant * np.conj(s[:, 0, 0]))
                                          + np.abs(s[:, 0, 1] * s[:, 1, 0]))
    mirrored = (1 - np.abs(s[:, 1, 1]) ** 2) / (np.abs(s[:, 0, 0] - determinant * np.conj(s[:, 1, 1]))
                                                + np.abs(s[:, 0, 1] * s[:, 1, 0]))
    assert predict.least_mu(folder) == pytest.approx(np.min(mu), rel=1e-6)
    assert (np.min(mu) > 1) == (np.min(mirrored) > 1)


# WRONG TURNS RATIO
def patched_sizes(folder):
    copy = folder / "design"
    copy.mkdir(parents=True)
    shutil.copy(SIZES, copy / SIZES.name)
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/wrong_turns_ratio.patch")], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / SIZES.name


@pytest.mark.parametrize("corner_name", sorted(CORNERS))
def test_wrong_turns_ratio_fails_s11_with_margin(tmp_path, corner_name):
    # the premise of the fault, on the general form at the patched tap's own coupling
    corner = CORNERS[corner_name]
    planted = sgtxfb.stage1_circuit(corner, patched_sizes(tmp_path), tmp_path / "passives")
    sized = sgtxfb.stage1_circuit(corner, SIZES, tmp_path / "passives")
    worst = {}
    for name, circuit in (("planted", planted), ("sized", sized)):
        worst[name] = np.max(20 * np.log10(np.abs(sgtxfb.reflection(sgtxfb.admittance(circuit, BAND)))))
    assert worst["planted"] > -9 + 2
    assert worst["sized"] < -9 - 3

    # the ratio, not a lost coupling, moves the match: the windings still couple, and the gate
    # conductance rises as a lower ratio makes it
    assert abs(planted.transformer.model.k) > 0.3
    conductance = {name: sgtxfb.admittance(sgtxfb.without_input_capacitor(circuit), [5.5e9])[0].real
                   for name, circuit in (("planted", planted), ("sized", sized))}
    assert conductance["planted"] > 1.2 * conductance["sized"]


# CASCODE GATE NETWORK
def test_cascode_gate_network_is_the_damped_mim_beside_the_feed(circuits):
    # a hand calculation from the drawn sizes: the damping rppd in series with the MIM, the feed
    # rppd beside them; a parallel damping rppd or a lost MIM is off by far more than 5%
    from lucidband import passives

    omega = 2 * np.pi * 5.5e9
    damping = passives.rppd_resistance(passives.CASCODE_DAMPING.w_um, passives.CASCODE_DAMPING.l_um)
    feed = passives.rppd_resistance(passives.CASCODE_RPPD.w_um, passives.CASCODE_RPPD.l_um)
    capacitance = passives.mim_capacitance(passives.CASCODE_MIM.w_um, passives.CASCODE_MIM.l_um) * 1e-12
    hand = 1 / (damping + 1 / (1j * omega * capacitance)) + 1 / feed
    modelled = circuits["p"].cascode_gate.admittance(omega)
    assert abs(modelled - hand) < 0.05 * abs(hand)
    assert 8 < damping < 12 and 1.5e-12 < capacitance < 1.7e-12


# SHORT ROUTES
# Routes that leave no spiral pin stay out of the extraction, each held below a bound in pH: the
# gate line from Cb's plate to the gate pad, and the line from the cascode gate pad to its damping
# rppd. The two taps are collinear where they meet, and their mutual inductance, which no
# extraction can carry, adds to each tap in the differential mode.
def short_inductances(gds):
    _, cell = load(gds, "stage1")
    data = sizes.read(SIZES)
    values = {route.name: routes.inductance(routes.measure(cell, route).segments)
              for route in layout.stage1_short_routes(data)}
    taps = {route.name: routes.measure(cell, route).segments for route in layout.stage1_routes(data)
            if route.pin == "LC"}
    back = tuple(dataclasses.replace(segment, start=segment.end, end=segment.start) for segment in taps["tap_n"][::-1])
    joined = routes.inductance(taps["tap_p"] + back)
    values["tap_mutual"] = (joined - routes.inductance(taps["tap_p"]) - routes.inductance(taps["tap_n"])) / 2
    return values


def with_routes(cells_text, values):
    lines = []
    for line in cells_text.splitlines():
        words = line.split()
        if words and words[0] in ("L1", "L3"):
            words[2] = "tapp" if words[0] == "L1" else "tapn"
        elif words and words[0].startswith("X") and "sg13_lv_nmos" in words and words[2] in ("gp", "gn", "vcp", "vcn"):
            words[2] = {"gp": "gatep", "gn": "gaten", "vcp": "cgatep", "vcn": "cgaten"}[words[2]]
        if line.startswith(".ends"):
            lines += [f"lroute_tapp tapp vss_l1lc {values['tap_mutual']:.4g}",
                      f"lroute_tapn tapn vss_l3lc {values['tap_mutual']:.4g}",
                      f"lroute_gatep gatep gp {values['gate_p']:.4g}", f"lroute_gaten gaten gn {values['gate_n']:.4g}",
                      f"lroute_cgatep cgatep vcp {values['cgate_p']:.4g}",
                      f"lroute_cgaten cgaten vcn {values['cgate_n']:.4g}"]
        lines.append(" ".join(words) if words else line)
    return "\n".join(lines)


def test_short_routes_stay_within_their_bounds(drawn):
    values = short_inductances(drawn)
    for route in layout.stage1_short_routes(sizes.read(SIZES)):
        assert 0 < values[route.name] < route.bound_ph * 1e-12, route.name
    assert 0 < values["tap_mutual"] < 15e-12


def test_gate_line_matches_a_bar_calculation(drawn):
    # Grover's bar of the drawn length and width, TopMetal1 being 2 um thick
    route = next(route for route in layout.stage1_short_routes(sizes.read(SIZES)) if route.name == "gate_p")
    (start, end), width = route.pieces[0].points, route.pieces[0].width
    written = grover_bar(abs(end[0] - start[0]) / 1000, width / 1000, 2.0)
    assert short_inductances(drawn)["gate_p"] == pytest.approx(written, rel=0.05)


def test_routes_are_inserted_once_a_side(cells):
    text = with_routes(cells, {"tap_mutual": 1e-11, "gate_p": 2e-11, "gate_n": 2e-11, "cgate_p": 5e-12,
                               "cgate_n": 5e-12})
    assert sum(line.startswith("lroute_") for line in text.splitlines()) == 6
    assert re.search(r"^L1 lap tapp sp ", text, re.M) and re.search(r"^L3 lan tapn sn ", text, re.M)
    gates = [line.split()[2] for line in text.splitlines() if "sg13_lv_nmos" in line.split()]
    for net in ("gatep", "gaten", "cgatep", "cgaten"):
        assert gates.count(net) == 64
    assert not {"gp", "gn", "vcp", "vcn"} & set(gates)


@pytest.mark.parametrize("corner_name", ["ss_hot", "ff_cold"])
def test_stage_holds_its_rows_with_the_short_routes(cells, drawn, tmp_path, corner_name):
    folder = tmp_path / corner_name
    ngspice.run(deck(with_routes(cells, short_inductances(drawn)), corner_name), folder)
    printed = ngspice.parse_series((folder / "run.out").read_text())
    assert max(printed["s11_max_db"]) <= -9 and predict.least_mu(folder) >= 1


# THE KIT'S LAYOUT ALLOWANCE
# The extraction's fingers take pre_layout = 0, because Magic holds the wiring between gate and
# contacts. Magic reads 8.4 fF from gate to drain and 9.4 fF from gate to source for the 64 fingers of
# M1, while the kit's pre_layout = 1 adds 23.9 and 44.3 fF. With pre_layout = 1 on top of Magic's
# wiring, which counts that part twice and so bounds it, the stage must still hold its rows.
@pytest.mark.parametrize("corner_name", ["ss_hot", "ff_cold"])
def test_stage_holds_its_rows_with_the_kits_layout_allowance(cells, tmp_path, corner_name):
    assert cells.count("pre_layout=0") == 4 * 64
    folder = tmp_path / corner_name
    ngspice.run(deck(cells.replace("pre_layout=0", "pre_layout=1"), corner_name), folder)
    printed = ngspice.parse_series((folder / "run.out").read_text())
    assert max(printed["s11_max_db"]) <= -9 and predict.least_mu(folder) >= 1


# DEVICES AS THE TABLES TAKE THEM
def test_extracted_devices_are_the_fingers_the_tables_are_made_from(cells):
    # The device tables hold one drawn finger; merging fingers into one multi-finger line
    # would move Cgd by the kit's per-device fringe and leave the tables wrong.
    lines = [line.split() for line in cells.splitlines() if "sg13_lv_nmos" in line.split()]
    assert len(lines) == 4 * 64
    reference = dict(word.split("=") for word in devices.REFERENCE_LAYOUT.split())
    for words in lines:
        values = dict(word.split("=") for word in words if "=" in word)
        assert values["w"] == f"{devices.REFERENCE_W_UM:g}u" and "ng" not in values and "m" not in values
        assert values["pre_layout"] == reference["pre_layout"]
    inner = [words for words in lines if f"ad={reference['ad']}" in words]
    assert len(inner) > len(lines) / 2
