import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from lucidband import extract, geometry, layout, ngspice, primitives, schematic, sizes, spiral, spec
from lucidband.errors import LucidbandError
from lucidband.gds import load

from decks import spiral_bench

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/drain.sp"
SIZES = ROOT / "design/ifamp.sizes.toml"
LIBRARY = f".include {ROOT / 'models/spirals.lib'}"


def deck(cells_text, corner_name="tt"):
    return spiral_bench(BENCH, cells_text, corner_name, "drain spiral bench on the project's extraction")


def table_text(**changes):
    """The design's sizes with keys of [stage1_drain] replaced."""
    text = SIZES.read_text()
    section = text.index("[stage1_drain]\n")
    end = text.index("\n[", section + 1)
    body = text[section:end]
    for key, value in changes.items():
        body = re.sub(rf"^{key} = .*$", f"{key} = {value}", body, flags=re.M)
    return text[:section] + body + text[end:]


# MODEL
def side_impedance(model, frequencies, temp, rmetal, side):
    """Impedance of one side in antiphase drive with the tap grounded, 1 / (Y11 - Y12) or 1 / (Y22 - Y21)."""
    ports = model.port_admittance(frequencies, temp, rmetal)
    other = 1 - side
    return 1 / (ports[:, side, side] - ports[:, side, other])


def side_resonance(model, temp, rmetal, side):
    reactance = side_impedance(model, spiral.SWEEP, temp, rmetal, side).imag
    falls = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    assert len(falls), "the model shows no self-resonance in its sweep"
    low, high = spiral.SWEEP[falls[0]], spiral.SWEEP[falls[0] + 1]
    return brentq(lambda f: side_impedance(model, [f], temp, rmetal, side)[0].imag, low, high, xtol=1e3)


# FIXTURES
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drain1")
    layout.main(["--sizes", str(SIZES), "--out", str(folder), "drain1"])
    out = folder / "drain1.spice"
    extract.extract(folder / "drain1.gds", "drain1", out)
    return folder, out.read_text()


@pytest.fixture(scope="module")
def printed(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench") / "tt"
    ngspice.run(deck(built[1]), folder)
    return ngspice.parse_series((folder / "run.out").read_text())


@pytest.fixture(scope="module")
def predicted():
    corner = {corner.name: corner for corner in spec.corners()}["tt"]
    temp, rmetal = corner.temp, float(corner.params["rmetal"])
    model = spiral.build(layout.drain_spiral(sizes.read(SIZES, ("stage1_drain",))))
    omega = 2 * math.pi * spiral.BAND
    values = {"ldiff_nh": [], "qdiff": [], "srf_ghz": []}
    for side in (0, 1):
        z = side_impedance(model, [spiral.BAND], temp, rmetal, side)[0]
        values["ldiff_nh"].append(z.imag / omega * 1e9)
        values["qdiff"].append(z.imag / z.real)
        values["srf_ghz"].append(side_resonance(model, temp, rmetal, side) * 1e-9)
    halves = model.inductance_and_q(spiral.BAND, temp, rmetal)
    values["lhalf_nh"] = [halves["l_a"] * 1e9, halves["l_b"] * 1e9]
    resonance = model.self_resonance(temp, rmetal)
    values["srf_ghz"] += [resonance["a"] * 1e-9, resonance["b"] * 1e-9]
    return values


# BENCH AGAINST THE MODEL
def test_antiphase_sides_match_the_model(printed, predicted):
    assert len(printed["ldiff_nh"]) == len(printed["qdiff"]) == 2
    for got, want in zip(printed["ldiff_nh"], predicted["ldiff_nh"]):
        assert got == pytest.approx(want, rel=0.05)
    for got, want in zip(printed["qdiff"], predicted["qdiff"]):
        assert got == pytest.approx(want, rel=0.10)


def test_halves_match_the_model_within_the_limit(printed, predicted):
    assert len(printed["lhalf_nh"]) == 2
    for got, want in zip(printed["lhalf_nh"], predicted["lhalf_nh"]):
        assert got == pytest.approx(want, rel=0.05)
        assert got <= spiral.MAX_WINDING * 1e9


def test_antiphase_side_is_above_a_half(printed):
    # the halves couple with k near -0.6, so a side in antiphase reads about 1.6 halves
    for side, half in zip(printed["ldiff_nh"], printed["lhalf_nh"]):
        assert 1.4 * half < side < 1.8 * half


def test_the_two_halves_agree(printed):
    for name in ("ldiff_nh", "lhalf_nh"):
        first, second = printed[name]
        assert first == pytest.approx(second, rel=0.01)
    antiphase_a, antiphase_b, half_a, half_b = printed["srf_ghz"]
    assert antiphase_a == pytest.approx(antiphase_b, rel=0.01)
    assert half_a == pytest.approx(half_b, rel=0.01)


def test_self_resonance_of_both_sides_and_halves(printed, predicted):
    assert len(printed["srf_ghz"]) == 4
    for got, want in zip(printed["srf_ghz"], predicted["srf_ghz"]):
        assert got >= spiral.MIN_SELF_RESONANCE * 1e-9
        assert got == pytest.approx(want, rel=0.10)


def test_bench_without_the_model_library_fails(built, tmp_path):
    text = deck(built[1]).replace(LIBRARY, "")
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(text, tmp_path / "run")


def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(deck(""), tmp_path / "run")


# DRAWN CELL AGAINST THE SIZES
def test_deck_values_as_drawn_match_the_table(built):
    table = sizes.read(SIZES, ("stage1_drain",))["stage1_drain"]
    _, cell = load(built[0] / "drain1.gds", "drain1")
    values = layout.deck_values(cell)
    for name in ("w", "s", "d"):
        assert values[name] == pytest.approx(table[f"{name}_um"], abs=1e-3)
    assert values["nr_r"] == table["nr_r"]


def test_cell_is_drawn_from_the_table(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(table_text(outer_um="560.0"))
    drawn = layout.new_layout()
    values = layout.deck_values(layout.drain1(path, drawn))
    table = sizes.read(SIZES, ("stage1_drain",))["stage1_drain"]
    canvas = primitives.Canvas(layout.new_layout(), "probe")
    layout.draw_spiral(canvas, geometry.Symmetric(outer=560000, width=primitives.um(table["width_um"]),
                                                  space=primitives.um(table["space_um"]), lead=20000))
    assert values == layout.deck_values(canvas.cell)
    assert values["d"] > sizes.read(SIZES, ("stage1_drain",))["stage1_drain"]["d_um"] + 9


def test_extraction_reads_the_drawn_spiral_back(built):
    shape = layout.drain_spiral(sizes.read(SIZES, ("stage1_drain",)))
    _, cell = load(built[0] / "drain1.gds", "drain1")
    [found] = extract.read_spirals(cell)
    assert found.shape == shape
    assert found.nets == {"LA": "la", "LB": "lb", "LC": "lc"}


def test_least_outer_size_for_the_crossing():
    table = sizes.read(SIZES, ("stage1_drain",))["stage1_drain"]

    def fits(outer_um):
        try:
            layout.drain_spiral({"drain": table | {"outer_um": outer_um, "spread_um": 0}}, "drain")
        except LucidbandError as error:
            assert "too small for the crossing" in str(error)
            return False
        return True

    sizes_um = [round(50 + index * 0.01, 2) for index in range(25000)]
    least = next(outer for outer in sizes_um if fits(outer))
    assert 50 < least < table["outer_um"]
    assert not fits(round(least - 0.01, 2))


@pytest.mark.parametrize("change, message", [
    ({"width_um": "12.005"}, "multiple of 10 nm"),
    ({"space_um": "-5.0"}, "space_um must be a positive number"),
    ({"lead_um": "'twenty'"}, "lead_um must be a positive number"),
])
def test_bad_drain_geometry_stops(tmp_path, change, message):
    path = tmp_path / "sizes.toml"
    path.write_text(table_text(**change))
    with pytest.raises(LucidbandError, match=message):
        layout.main(["--sizes", str(path), "--out", str(tmp_path / "gds"), "drain1"])
    assert not (tmp_path / "gds" / "drain1.gds").exists()


def test_missing_drain_table_stops(tmp_path):
    text = SIZES.read_text()
    start, end = text.index("[stage1_drain]\n"), text.index("[stage2]\n")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LucidbandError, match=r"has no \[stage1_drain\] table"):
        layout.main(["--sizes", str(path), "--out", str(tmp_path / "gds"), "drain1"])
    with pytest.raises(LucidbandError, match=r"has no \[stage1_drain\] table"):
        schematic.write(path, tmp_path / "schematics")


# SCHEMATIC
def test_schematic_netlist_holds_the_table(tmp_path):
    table = sizes.read(SIZES, ("stage1_drain",))["stage1_drain"]
    written = schematic.write(SIZES, tmp_path / "schematics")
    drain = next(path for path in written if path.stem == "drain1")
    text = schematic.netlist(drain, tmp_path / "netlist").read_text()
    assert ".subckt drain1 la lb lc vss" in text
    [line] = extract.spiral_lines(tmp_path / "netlist" / "drain1.spice").values()
    assert line["w"] == pytest.approx(table["w_um"] * 1e-6)
    assert line["d"] == pytest.approx(table["d_um"] * 1e-6)
    assert line["nr_r"] == table["nr_r"]
    assert line["la"] == pytest.approx(table["model"]["la"], rel=1e-5)
    assert line["k"] == pytest.approx(table["model"]["k"], rel=1e-5)


def test_committed_schematic_is_the_generated_one(tmp_path):
    schematic.write(SIZES, tmp_path)
    for suffix in (".sch", ".sym"):
        assert (tmp_path / f"drain1{suffix}").read_text() == (ROOT / f"schematics/drain1{suffix}").read_text()


def test_missing_model_table_stops_the_schematic(tmp_path):
    text = SIZES.read_text()
    start, end = text.index("[stage1_drain.model]\n"), text.index("[stage2]\n")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LucidbandError, match=r"has no \[stage1_drain.model\] table"):
        schematic.write(path, tmp_path / "schematics")
