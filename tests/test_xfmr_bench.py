from pathlib import Path

import pytest

from lucidband import extract, layout, ngspice, sizes, spiral
from lucidband.errors import LucidbandError

from decks import spiral_bench

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/xfmr.sp"
SIZES = ROOT / "design/ifamp.sizes.toml"


def deck(cells_text, corner_name="tt"):
    return spiral_bench(BENCH, cells_text, corner_name, "transformer bench on the project's extraction")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xfmr1")
    layout.main(["--sizes", str(SIZES), "--out", str(folder), "xfmr1"])
    out = folder / "xfmr1.spice"
    extract.extract(folder / "xfmr1.gds", "xfmr1", out)
    return out.read_text()


@pytest.fixture(scope="module")
def printed(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench") / "tt"
    ngspice.run(deck(extracted), folder)
    return ngspice.parse_series((folder / "run.out").read_text())


@pytest.fixture(scope="module")
def predicted():
    shape = layout.transformer(sizes.read(SIZES, ("xfmr1",)))
    values = spiral.netlist_values(shape)
    values.update(values["model"].inductance_and_q(5.5e9))
    return values


def test_inductances_match_the_model_and_keep_their_order(printed, predicted):
    # the model's values at 5.5 GHz, with its capacitances, as the bench reads them
    assert printed["la_nh"][0] == pytest.approx(predicted["l_a"] * 1e9, rel=0.05)
    assert printed["lb_nh"][0] == pytest.approx(predicted["l_b"] * 1e9, rel=0.05)
    assert printed["la_nh"][0] > 2 * printed["lb_nh"][0]


def test_coupling_matches_the_model(printed, predicted):
    assert printed["k"][0] == pytest.approx(predicted["k"], rel=0.15)
    assert printed["k"][0] < 0


def test_quality_factors_match_the_model(printed, predicted):
    assert printed["qa"][0] == pytest.approx(predicted["q_a"], rel=0.25)
    assert printed["qb"][0] == pytest.approx(predicted["q_b"], rel=0.25)


def test_self_resonance_of_both_ports(printed, predicted):
    assert len(printed["srf_ghz"]) == 2
    for value in printed["srf_ghz"]:
        assert value >= 12
        assert value == pytest.approx(predicted["self_resonance"] * 1e-9, rel=0.25)


def test_bench_without_the_model_library_fails(extracted, tmp_path):
    text = deck(extracted).replace(f".include {ROOT / 'models/spirals.lib'}", "")
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(text, tmp_path / "run")
