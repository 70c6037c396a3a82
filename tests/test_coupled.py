import re
from pathlib import Path

import pytest

from lucidband import coupled, extract, layout, ngspice, predict
from lucidband.errors import LucidbandError

import test_yin_bench as yin

ROOT = Path(__file__).parents[1]
SIZES = ROOT / "design/ifamp.sizes.toml"
# The mutual inductance between the spirals may move the stage's S11 and gain by at most this
# much in the bench, a budget that the search's margins carry.
SHIFT_DB = 0.5


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupled")
    layout.main(["--sizes", str(SIZES), "--out", str(folder), "stage1"])
    named = layout.routes_of("stage1", SIZES)
    extract.extract(folder / "stage1.gds", "stage1", folder / "stage1.spice", named=named)
    found, placed = coupled.placed_spirals(folder / "stage1.gds", "stage1", named)
    return (folder / "stage1.spice").read_text(), found, placed


def figures(text, corner_name, folder):
    ngspice.run(yin.deck(yin.in_port_order(text), corner_name), folder)
    printed = ngspice.parse_series((folder / "run.out").read_text())
    return max(printed["s11_max_db"]), min(printed["gain_min_db"]), predict.least_mu(folder)


# NETLIST
def test_every_spiral_is_written_out(cell):
    text, found, placed = cell
    written = coupled.coupled_netlist(text, found, placed)
    assert not re.search(r"^[^*].* inductor3 ", written, re.M)
    assert len(re.findall(r"^LL\d_[abc] ", written, re.M)) == 9
    assert len(re.findall(r"^K\d+_\d+ ", written, re.M)) == 36
    own = coupled.coupled_netlist(text, found, placed, across=False)
    assert len(re.findall(r"^K\d+_\d+ ", own, re.M)) == 9


def test_a_missing_spiral_line_fails(cell):
    text, found, placed = cell
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("L2 "))
    with pytest.raises(LucidbandError, match="no inductor3 line for L2"):
        coupled.coupled_netlist(cut, found, placed)


def test_a_path_below_its_ladder_fails(cell):
    _, found, placed = cell
    models = [coupled.spiral.build(each.shape) for each in found]
    paths = coupled.spiral.path_matrix({each.name: placed[each.name] for each in found})
    paths[0, 0] = models[0].ladders["a"].l1
    with pytest.raises(LucidbandError, match="less inductance than its skin-effect ladder"):
        coupled.core_inductances(models, paths)


# BENCH
def test_written_out_spirals_repeat_the_extraction(cell, tmp_path):
    # a second calculation of the spiral lines: the paths of the model written out element by
    # element, with only each spiral's own couplings, against the inductor3 lines of the library
    text, found, placed = cell
    drawn = figures(text, "tt", tmp_path / "extracted")
    written = figures(coupled.coupled_netlist(text, found, placed, across=False), "tt", tmp_path / "own")
    assert written[0] == pytest.approx(drawn[0], abs=0.02)
    assert written[1] == pytest.approx(drawn[1], abs=0.02)
    assert written[2] == pytest.approx(drawn[2], abs=0.002)


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
def test_stage_holds_its_rows_with_the_mutual_inductance_of_its_spirals(cell, tmp_path, corner_name):
    text, found, placed = cell
    alone = figures(coupled.coupled_netlist(text, found, placed, across=False), corner_name, tmp_path / "own")
    joint = figures(coupled.coupled_netlist(text, found, placed), corner_name, tmp_path / "across")
    assert joint[0] <= -9 and joint[2] >= 1
    assert abs(joint[0] - alone[0]) < SHIFT_DB and abs(joint[1] - alone[1]) < SHIFT_DB
