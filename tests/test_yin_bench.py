import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lucidband import extract, layout, ngspice, predict, schematic, sgtxfb, spec
from lucidband.errors import LucidbandError

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/yin.sp"
SIZES = ROOT / "design/ifamp.sizes.toml"
PARAMS = ROOT / "design/ifamp.params.sp"
CORNERS = {corner.name: corner for corner in spec.corners(ROOT / spec.LIMITS)}
BAND = np.linspace(5e9, 6e9, 21)
LOW = np.geomspace(0.1e9, 6e9, 200)


def deck(cells_text, corner_name="tt"):
    """The yin bench at one corner with the kit's libraries, as signoff supplies them."""
    corner = CORNERS[corner_name]
    cells = re.sub(r"^(L\S+ )", r"X\1", cells_text, flags=re.M)
    body = [PARAMS.read_text() if line.startswith(".include $ROOT/design/ifamp.params.sp") else line
            for line in BENCH.read_text().splitlines()[1:]]
    return "\n".join([
        "* yin bench on the core's schematic and the project's extraction of xfmr1",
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


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    core = schematic.netlist(ROOT / "schematics/stage1_core.sch", folder).read_text()
    layout.main(["--sizes", str(SIZES), "--out", str(folder), "xfmr1"])
    extract.extract(folder / "xfmr1.gds", "xfmr1", folder / "xfmr1.spice")
    return core + "\n" + (folder / "xfmr1.spice").read_text()


@pytest.fixture(scope="module")
def run(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("yin") / "tt"
    ngspice.run(deck(cells), folder)
    return folder, ngspice.parse_series((folder / "run.out").read_text())


@pytest.fixture(scope="module")
def circuit(tmp_path_factory):
    return sgtxfb.stage1_circuit(CORNERS["tt"], SIZES, tmp_path_factory.mktemp("passives"))


# BENCH FIGURES
def test_each_side_is_printed(run):
    _, printed = run
    for name in ("re_min_ms", "s11_max_db"):
        assert len(printed[name]) == 2, name
    assert len(printed["id_ma"]) == 1


def test_bias_search_hits_the_planned_current(run):
    _, printed = run
    planned = float(re.search(r"stage1_id = ([0-9.]+)m", PARAMS.read_text()).group(1))
    assert printed["id_ma"][0] == pytest.approx(planned, rel=1e-3)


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


def test_least_gate_conductance_matches_the_general_form(run, circuit):
    # the bench reads the gate with the input capacitor left out; so does the general form here
    _, printed = run
    gate = sgtxfb.admittance(sgtxfb.without_input_capacitor(circuit), LOW)
    predicted = np.min(gate.real) * 1e3
    for value in printed["re_min_ms"]:
        assert value > 0
        assert value == pytest.approx(predicted, rel=0.1)


def test_general_form_holds_the_schematic_bench(run, circuit):
    folder, _ = run
    frequencies, admittance = predict.read_admittance(folder / "yin.dat")
    predicted = sgtxfb.admittance(circuit, frequencies)
    for side in "pn":
        assert predict.error_pct(predicted, admittance[side], frequencies) < 10


def test_bench_without_the_cells_fails(tmp_path):
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(deck("* no cells"), tmp_path / "run")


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
