import math
from pathlib import Path

import pytest

from lucidband import devices, ngspice, schematic, size, spec
from lucidband.errors import LucidbandError

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/core.sp"


def deck(netlist_text, corner_name="tt"):
    """The core bench at one corner, with the models and the cell as signoff supplies them."""
    corner = {corner.name: corner for corner in spec.corners()}[corner_name]
    body = BENCH.read_text().splitlines()
    params = (ROOT / size.PARAMS).read_text()
    body = [params if line.startswith(".include $ROOT/design/ifamp.params.sp") else line for line in body[1:]]
    return "\n".join([
        "* core bench on the schematic netlist",
        ngspice.model_lines(corner.process).rstrip(),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        netlist_text,
        *body,
    ]) + "\n"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return schematic.netlist(ROOT / "schematics/stage1_core.sch", folder).read_text()


@pytest.fixture(scope="module")
def printed(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("core_tt") / "run"
    ngspice.run(deck(netlist), folder)
    return ngspice.parse_series((folder / "run.out").read_text())


@pytest.fixture(scope="module")
def sizes():
    return size.read_sizes(ROOT / size.SIZES)


def test_both_sides_are_printed(printed):
    for name in ("id_ma", "gm_ms", "cgs_ff", "cgg_ff", "ft_ghz"):
        assert len(printed[name]) == 2, name


def test_bias_search_hits_the_planned_current(printed, sizes):
    for value in printed["id_ma"]:
        assert value == pytest.approx(sizes["id_ma"], rel=1e-3)


def test_gm_matches_the_sizer_without_wiring(printed, sizes):
    built = devices.ensure_tables(spec.corners(), (size.DEVICE,))
    typical = {corner.name: found for _, corner, found, _ in built}["tt"]
    predicted, _ = size.core_transconductance(typical, sizes["m1_w_um"], sizes["id_ma"] * 1e-3, source_ohm=0)
    for value in printed["gm_ms"]:
        assert value == pytest.approx(predicted * 1e3, rel=0.03)


def test_cgs_agrees_with_the_table(printed, sizes):
    for value in printed["cgs_ff"]:
        assert value == pytest.approx(sizes["corner"]["tt"]["cgs_ff"], rel=0.25)


def test_ft_agrees_with_gm_over_cgg(printed):
    # hand calculation from the same run: fT = gm / (2 pi Cgg) at low frequency
    for gm, cgg, ft in zip(printed["gm_out_ms"], printed["cgg_ff"], printed["ft_ghz"]):
        assert ft == pytest.approx(gm * 1e-3 / (2 * math.pi * cgg * 1e-15) * 1e-9, rel=0.10)


def test_missing_cell_fails_the_bench(tmp_path):
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(deck("* no cell here"), tmp_path / "run")


def test_garbled_netlist_fails_the_bench(netlist, tmp_path):
    garbled = netlist.replace("sg13_lv_nmos", "nokit_nmos", 1)
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(deck(garbled), tmp_path / "run")
