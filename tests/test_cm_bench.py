import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from decks import stage1_bench
from lucidband import confirm, extract, layout, ngspice, predict, spec
from lucidband.errors import LucidbandError

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/cm.sp"
SIZES = ROOT / "design/ifamp.sizes.toml"
PARAMS = ROOT / "design/ifamp.params.sp"
PORTS = "inp inn biasp biasn dp dn vcas vdd vss"     # the stage1 cell's ports in the sign-off
CORNERS = {corner.name: corner for corner in spec.corners(ROOT / spec.LIMITS)}
PLANNED_MA = float(re.search(r"stage1_id = ([0-9.]+)m", PARAMS.read_text()).group(1))
SWEEP = np.linspace(0.1e9, 20e9, 1991)               # the bench's own sweep, 10 MHz apart
REFERENCE_OHM = 25.0


# RUN FILES
def write_run(path, frequencies, values):
    """One run's port file as wrdata writes it, each vector given as a constant or per frequency."""
    header = ["frequency"] + confirm.port_columns()
    columns = [np.asarray(frequencies, dtype=float)]
    for name, _ in confirm.PORT_VECTORS:
        value = np.broadcast_to(np.asarray(values[name], dtype=complex), len(frequencies))
        columns += [value.real, value.imag]
    rows = [" ".join(f"{value: .12e}" for value in row) for row in zip(*columns)]
    Path(path).write_text(" " + "  ".join(header) + "  \n" + "".join(f" {row}  \n" for row in rows))


def write_runs(folder, forward, reverse, frequencies=SWEEP):
    write_run(folder / "forward.dat", frequencies, forward)
    write_run(folder / "reverse.dat", frequencies, reverse)


def pins(voltage, current, spread):
    """Both pins of a port with the given common mode, each side's share moved apart by spread."""
    return {"p": (voltage + spread, current / 2 + spread / 50), "n": (voltage - spread, current / 2 - spread / 50)}


def runs_from_s(matrices):
    """Forward and reverse runs of a common-mode two-port with S given per frequency at 25 ohm.

    Each run also carries a differential part on both ports, which the common mode must leave out.
    """
    drives = {"forward": np.array([1.0, 0.2 + 0.1j]), "reverse": np.array([0.1 - 0.05j, 1.0])}
    root = np.sqrt(REFERENCE_OHM)
    runs = []
    for name, incident in drives.items():
        reflected = np.array([matrix @ incident for matrix in matrices])
        voltage, current = root * (incident + reflected), (incident - reflected) / root
        values = {}
        for port, index, spread in (("in", 0, 0.03 + 0.01j), ("out", 1, -0.02 + 0.04j)):
            for side, (side_voltage, side_current) in pins(voltage[:, index], current[:, index], spread).items():
                values[f"v{port}{side}"], values[f"i{port}{side}"] = side_voltage, side_current
        runs.append(values)
    return runs


def sweep_of(*placed):
    """PLAIN at every point of the sweep but those placed, given as (index, matrix)."""
    matrices = [PLAIN] * len(SWEEP)
    for index, matrix in placed:
        matrices[index] = matrix
    return matrices


# RESISTIVE LADDER
# Each side runs 50 ohm in series from the input pin to the drain pin and 50 ohm from the drain pin
# to ground, so the common mode is 25 ohm in series and 25 ohm in shunt. Against 25 ohm:
# S11 = (37.5 - 25) / 62.5 = 0.2, S22 = (16.67 - 25) / 41.67 = -0.2, S21 = S12 = 0.4,
# det(S) = -0.2 and mu = 0.96 / (|-0.2 + 0.04| + 0.16) = 3.
# The forward run drives each input pin from 1 V behind 50 ohm: 8 mA flows a side, the input pin
# sits at 0.6 V, the drain pin at 0.2 V and 4 mA leaves through its 50 ohm port.
# The reverse run drives each drain pin from 1 V behind 50 ohm: the drain pin sits at 0.4 V with
# 12 mA in, and the input pin at 0.2 V with 4 mA out.
LADDER_FORWARD = {"vinp": 0.6, "vinn": 0.6, "voutp": 0.2, "voutn": 0.2,
                  "iinp": 8e-3, "iinn": 8e-3, "ioutp": -4e-3, "ioutn": -4e-3}
LADDER_REVERSE = {"vinp": 0.2, "vinn": 0.2, "voutp": 0.4, "voutn": 0.4,
                  "iinp": -4e-3, "iinn": -4e-3, "ioutp": 12e-3, "ioutn": 12e-3}
LADDER_S = np.array([[0.2, 0.4], [0.4, -0.2]])

# ACTIVE CASES
HAND = np.array([[0.5, 0.1], [2.0, 0.2]])    # mu = 0.75 / (|0.2 + 0.1 * 0.5| + 0.2) = 5/3
DEEP = np.array([[0.5, 0.25], [2.0, 0.2]])   # mu = 0.75 / (|0.2 + 0.4 * 0.5| + 0.5) = 5/6
PLAIN = np.array([[0.3, 0.05], [1.5, 0.4]])  # mu = 0.91 / (|0.4 - 0.045 * 0.3| + 0.075) = 1.972


def test_resistive_ladder_gives_its_s_parameters(tmp_path):
    write_runs(tmp_path, LADDER_FORWARD, LADDER_REVERSE)
    _, s = predict.two_port(tmp_path, "common")
    assert s == pytest.approx(np.broadcast_to(LADDER_S, s.shape), abs=1e-9)


def test_resistive_ladder_gives_its_mu(tmp_path):
    write_runs(tmp_path, LADDER_FORWARD, LADDER_REVERSE)
    value, frequency = predict.least_common_mu(tmp_path)
    assert value == pytest.approx(3.0, rel=1e-9)
    assert frequency == pytest.approx(0.1e9)


def test_s_parameters_come_back_with_a_differential_part_present(tmp_path):
    forward, reverse = runs_from_s(sweep_of((0, HAND), (-1, DEEP)))
    write_runs(tmp_path, forward, reverse)
    _, s = predict.two_port(tmp_path, "common")
    assert s[0] == pytest.approx(HAND, abs=1e-9)
    assert s[-1] == pytest.approx(DEEP, abs=1e-9)
    assert s[1] == pytest.approx(PLAIN, abs=1e-9)


@pytest.mark.parametrize("placed, where", [
    (((5, DEEP), (-6, HAND)), 5),
    (((5, HAND), (-6, DEEP)), -6),
    (((0, DEEP), (-1, HAND)), 0),
    (((0, HAND), (-1, DEEP)), -1),
], ids=["deep early", "deep late", "deep first", "deep last"])
def test_least_mu_is_the_deeper_dip_wherever_it_lies(tmp_path, placed, where):
    forward, reverse = runs_from_s(sweep_of(*placed))
    write_runs(tmp_path, forward, reverse)
    value, frequency = predict.least_common_mu(tmp_path)
    assert value == pytest.approx(5 / 6, rel=1e-9)
    assert frequency == pytest.approx(SWEEP[where])


def test_post_script_prints_both_figures(tmp_path, capsys):
    forward, reverse = runs_from_s(sweep_of((995, DEEP)))
    write_runs(tmp_path, forward, reverse)
    assert predict.main(["cm", "--folder", str(tmp_path)]) == 0
    printed = ngspice.parse_values(capsys.readouterr().out)
    assert printed["cm_mu_min"] == pytest.approx(5 / 6, abs=1e-4)
    assert printed["cm_mu_freq_ghz"] == pytest.approx(SWEEP[995] / 1e9, abs=1e-4)


# REFUSED FILES
@pytest.fixture
def ladder(tmp_path):
    write_runs(tmp_path, LADDER_FORWARD, LADDER_REVERSE)
    return tmp_path


@pytest.mark.parametrize("name", ["forward.dat", "reverse.dat"])
def test_missing_run_is_refused(ladder, name):
    (ladder / name).unlink()
    with pytest.raises(LucidbandError, match=f"wrote no {name}"):
        predict.least_common_mu(ladder)


def test_file_cut_mid_row_is_refused(ladder):
    path = ladder / "reverse.dat"
    text = path.read_text()
    middle = text.index("\n", len(text) // 2) + 40
    path.write_text(text[:middle])
    with pytest.raises(LucidbandError, match="middle of a row"):
        predict.least_common_mu(ladder)


def test_file_cut_inside_its_last_number_is_refused(ladder):
    # the row still holds 17 numbers, so only the missing line end shows the cut
    path = ladder / "forward.dat"
    path.write_text(path.read_text().rstrip()[:-4])
    with pytest.raises(LucidbandError, match="middle of a row"):
        predict.least_common_mu(ladder)


def test_short_row_within_the_file_is_refused(ladder):
    path = ladder / "forward.dat"
    lines = path.read_text().split("\n")
    lines[100] = " ".join(lines[100].split()[:9])
    path.write_text("\n".join(lines))
    with pytest.raises(LucidbandError, match="garbled row"):
        predict.least_common_mu(ladder)


@pytest.mark.parametrize("case", ["numbers", "header then numbers"])
def test_binary_file_is_refused(ladder, case):
    path = ladder / "reverse.dat"
    data = np.tile(np.arange(17, dtype=float), (len(SWEEP), 1)).tobytes()
    head = path.read_text().split("\n")[0].encode() + b"\n" if case == "header then numbers" else b""
    path.write_bytes(head + data)
    with pytest.raises(LucidbandError, match="binary"):
        predict.least_common_mu(ladder)


@pytest.mark.parametrize("frequencies", [np.linspace(0.1e9, 19.99e9, 1991), np.linspace(0.11e9, 20e9, 1991)],
                         ids=["short of 20 GHz", "from above 0.1 GHz"])
def test_sweep_short_of_the_span_is_refused(tmp_path, frequencies):
    write_runs(tmp_path, LADDER_FORWARD, LADDER_REVERSE, frequencies)
    with pytest.raises(LucidbandError, match="does not reach"):
        predict.least_common_mu(tmp_path)


@pytest.mark.parametrize("frequencies", [np.linspace(0.1e9, 20e9, 399), np.linspace(0.1e9, 20e9, 1990),
                                         np.delete(SWEEP, 1200)],
                         ids=["yin bench's 399", "one point short", "one point left out"])
def test_sweep_with_too_few_points_is_refused(tmp_path, frequencies):
    write_runs(tmp_path, LADDER_FORWARD, LADDER_REVERSE, frequencies)
    with pytest.raises(LucidbandError, match="too few points"):
        predict.least_common_mu(tmp_path)


def test_runs_on_different_sweeps_are_refused(ladder):
    write_run(ladder / "reverse.dat", SWEEP * (1 + 1e-4), LADDER_REVERSE)
    with pytest.raises(LucidbandError, match="different frequencies"):
        predict.least_common_mu(ladder)


def test_post_script_exits_non_zero_with_the_reason(tmp_path):
    done = subprocess.run([sys.executable, "-m", "lucidband.predict", "cm", "--folder", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "wrote no forward.dat" in done.stderr
    assert "cm_mu_min" not in done.stdout


# BENCH ON THE EXTRACTED CELL
def deck(cells_text, corner_name):
    """The cm bench at one corner with the kit's libraries, as signoff supplies them."""
    return stage1_bench(BENCH, cells_text, corner_name, "cm bench on the project's extraction of the stage1 cell")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    layout.main(["--sizes", str(SIZES), "--out", str(folder), "stage1"])
    extract.extract(folder / "stage1.gds", "stage1", folder / "stage1.spice", named=layout.routes_of("stage1", SIZES))
    text = (folder / "stage1.spice").read_text()
    header = re.search(r"^\.subckt stage1 (.*)$", text, flags=re.M)
    assert header and sorted(header.group(1).split()) == sorted(PORTS.split()), "the extraction's ports differ"
    return text.replace(header.group(0), f".subckt stage1 {PORTS}")


@pytest.fixture(scope="module", params=sorted(CORNERS))
def run(cells, tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("cm") / request.param
    printed = ngspice.run(deck(cells, request.param), folder)
    return folder, printed


def test_bias_search_hits_the_planned_current(run):
    _, printed = run
    assert printed["id_ma"] == pytest.approx(PLANNED_MA, rel=1e-3)


def test_ports_are_50_ohm_a_side(run):
    # each run's undriven port is 50 ohm a side to a source at zero; the 1 uF block adds 1.6 mohm
    # at 0.1 GHz
    folder, _ = run
    _, forward = confirm.read_ports(folder / "forward.dat")
    _, reverse = confirm.read_ports(folder / "reverse.dat")
    for side in "pn":
        assert forward[f"vout{side}"] == pytest.approx(-50 * forward[f"iout{side}"], rel=1e-3)
        assert reverse[f"vin{side}"] == pytest.approx(-50 * reverse[f"iin{side}"], rel=1e-6)


def test_sweep_is_the_one_the_post_script_takes(run):
    folder, _ = run
    frequencies, _ = predict.two_port(folder, "common")
    assert frequencies == pytest.approx(SWEEP)


def test_post_script_prints_a_positive_mu(run, capsys):
    folder, _ = run
    assert predict.main(["cm", "--folder", str(folder)]) == 0
    printed = ngspice.parse_values(capsys.readouterr().out)
    assert printed["cm_mu_min"] > 0
    assert 0.1 <= printed["cm_mu_freq_ghz"] <= 20


# GROUND BEYOND THE CELL
# The bench puts the cell's vss port on an ideal ground, which the source and the load share. In the
# block, the junction's via stack meets the ground network through some inductance, which stands in
# the common-mode loop of both halves at once.
@pytest.mark.xfail(reason="30 pH between the vss port and the ground of the source and load takes the "
                          "common-mode mu to 0.79 at 15.7 GHz at tt; the block's ground network sets it",
                   strict=True)
def test_common_mode_holds_with_30_ph_of_ground(cells, tmp_path):
    text = deck(cells, "tt").replace("Vvss vss 0 0", "Lground vss ground 30p\nVvss ground 0 0")
    assert "Lground" in text
    ngspice.run(text, tmp_path)
    mu, _ = predict.least_common_mu(tmp_path)
    assert mu >= 1
