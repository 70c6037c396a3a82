import random
from pathlib import Path

import klayout.db as kdb
import pytest

from lucidband import extract, geometry, layers, layout, schematic, primitives
from lucidband.errors import LucidbandError
from lucidband.gds import load

ROOT = Path(__file__).parents[1]
SIZES = ROOT / "design/ifamp.sizes.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xfmr1")
    layout.main(["--sizes", str(SIZES), "--out", str(folder), "xfmr1"])
    extract.main(["run", str(folder / "xfmr1.gds"), "--cell", "xfmr1", "--out", str(folder / "extracted.spice")])
    drawn = schematic.netlist(ROOT / "schematics/xfmr1.sch", folder / "netlist")
    return folder, folder / "extracted.spice", drawn


def spiral_cell(shape, folder, name="xfmr1"):
    canvas = primitives.Canvas(layout.new_layout(), name)
    marker, stubs = layout.draw_spiral(canvas, shape)
    for pin, (box, layer) in stubs.items():
        canvas.label(layer, box, pin.lower())
    ring = primitives.tie_ring(canvas, marker.grown(layout.RING_GAP))
    canvas.label(layers.METAL1, primitives.Box(ring.x1, ring.y1, ring.x1 + 400, ring.y1 + 400), "vss")
    path = folder / f"{name}.gds"
    canvas.layout.write(str(path))
    return path


# EXTRACTION AGAINST SCHEMATIC
def test_extraction_agrees_with_the_schematic(built):
    _, extracted, drawn = built
    assert extract.compare(extracted, drawn) == []


def test_extraction_holds_one_spiral_and_its_substrate_network(built):
    _, extracted, _ = built
    text = extracted.read_text()
    assert sum(" inductor3 " in line for line in text.splitlines()) == 1
    assert "rmetal={rmetal}" in text
    assert any(line.startswith("CL1_ox") for line in text.splitlines())


def test_tap_is_read_back_from_the_gds(tmp_path):
    shape = geometry.Spiral(outer=350000, width=12000, space=5000, quarters=12, tap_q=9, lead=29000)
    drawn, cell = load(spiral_cell(shape, tmp_path), "xfmr1")
    found = extract.read_spirals(cell)
    assert [spiral.shape for spiral in found] == [shape]
    assert found[0].nets == {"LA": "la", "LB": "lb", "LC": "lc"}


def test_metal_no_geometry_draws_is_refused(tmp_path):
    shape = geometry.Spiral(outer=350000, width=12000, space=5000, quarters=12, tap_q=8, lead=29000)
    path = spiral_cell(shape, tmp_path)
    drawn, cell = load(path, "xfmr1")
    cell.shapes(drawn.layer(*layers.TOPMETAL2)).insert(primitives.kdb.Box(-5000, -5000, 5000, 5000))
    with pytest.raises(LucidbandError, match="drawn by no spiral geometry"):
        extract.read_spirals(cell)


# BAD INPUT
def test_missing_gds_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out.spice"
    with pytest.raises(LucidbandError, match="does not exist"):
        extract.extract(tmp_path / "none.gds", "xfmr1", out)
    assert not out.exists()


def test_garbled_gds_fails_and_writes_nothing(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(random.Random(7).randrange(256) for _ in range(4096)))
    out = tmp_path / "out.spice"
    with pytest.raises(LucidbandError, match="not a GDS stream|garbled GDS"):
        extract.extract(garbled, "xfmr1", out)
    assert not out.exists()


def test_magic_missing_fails_and_writes_nothing(built, tmp_path, monkeypatch):
    folder, _, _ = built
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "out.spice"
    with pytest.raises(LucidbandError, match="'magic' is not on PATH"):
        extract.extract(folder / "xfmr1.gds", "xfmr1", out)
    assert not out.exists()


# THE COMPARISON ITSELF
def write_line(path, **values):
    words = " ".join(f"{key}={value}" for key, value in values.items())
    path.write_text(f".subckt x a b c s\nL1 a c b s inductor3 {words}\n.ends\n")
    return path


@pytest.mark.parametrize("factor, agree", [(1.0099, True), (1.0102, False), (0.9901, True), (0.9899, False)])
def test_one_percent_either_way_in_both_orders(tmp_path, factor, agree):
    schematic_side = write_line(tmp_path / "s.spice", w="12u", la=2.6e-9, k=-0.5)
    extracted_side = write_line(tmp_path / "e.spice", w="12u", la=2.6e-9 * factor, k=-0.5)
    assert (extract.compare(extracted_side, schematic_side) == []) is agree
    assert (extract.compare(schematic_side, extracted_side) == []) is agree


def test_swapped_windings_differ(tmp_path):
    first = write_line(tmp_path / "s.spice", la=2.6e-9, lb=0.7e-9)
    second = write_line(tmp_path / "e.spice", la=0.7e-9, lb=2.6e-9)
    assert len(extract.compare(first, second)) == 2
    assert len(extract.compare(second, first)) == 2


def test_missing_parameter_or_line_or_file_fails(tmp_path):
    full = write_line(tmp_path / "s.spice", la=2.6e-9, lb=0.7e-9)
    short = write_line(tmp_path / "e.spice", la=2.6e-9)
    assert extract.compare(short, full) == ["L1 lb is in only one of the netlists"]
    (tmp_path / "empty.spice").write_text(".subckt x a\n.ends\n")
    with pytest.raises(LucidbandError, match="no inductor3 line"):
        extract.compare(tmp_path / "empty.spice", full)
    with pytest.raises(LucidbandError, match="missing"):
        extract.compare(tmp_path / "none.spice", full)
    garbled = write_line(tmp_path / "g.spice", la="2.6x")
    with pytest.raises(LucidbandError, match="unreadable value"):
        extract.compare(garbled, full)


# KIT MOS AS EXTRACTED
MAGIC_LINES = [
    ".subckt cell a b vss",
    "X0 a b vss vss sg13_lv_nmos ad=0.57p pd=3.38u",
    "+ as=0.57p ps=3.38u w=3u l=0.13u",
    "X1 a b vss vss sg13_lv_nmos w=3u l=0.13u pre_layout=0",
    "X2 a b vss cap_cmim w=7u l=7u",
    "C0 a vss 1f",
    ".ends",
]


def test_kit_mos_lines_are_marked_as_extracted_once():
    found = extract.as_extracted(MAGIC_LINES)
    assert found[1].endswith("w=3u l=0.13u pre_layout=0")
    assert "as=0.57p" in found[1]
    assert found[2].count("pre_layout=") == 1
    assert "pre_layout" not in found[3] and "pre_layout" not in found[4]
    assert len(found) == len(MAGIC_LINES) - 1


# SPREAD LEADS
SPREAD = geometry.Symmetric(outer=500000, width=12000, space=5000, lead=100000, spread=238000)


@pytest.mark.parametrize("trans", [kdb.Trans(0, 0), kdb.Trans(kdb.Trans.M0, 1000, 2000),
                                   kdb.Trans(kdb.Trans.R180, 5000, 0)])
def test_spread_spiral_is_read_back_in_each_placement(trans):
    canvas = primitives.Canvas(layout.new_layout(), "top")
    stubs = layout._place_spiral(canvas, "drain", SPREAD, trans)
    for pin, (box, layer) in stubs.items():
        layout._text(canvas, layer, box, pin.lower())
    canvas.cell.flatten(True)
    found = extract.read_spirals(canvas.cell)
    assert [(spiral.shape, spiral.centre) for spiral in found] == [(SPREAD, (trans.disp.x, trans.disp.y))]
    assert found[0].nets == {"LA": "la", "LB": "lb", "LC": "lc"}


def test_marker_wider_than_its_spiral_is_refused(tmp_path):
    drawn, cell = load(spiral_cell(SPREAD, tmp_path), "xfmr1")
    index = drawn.layer(*layers.IND)
    cell.shapes(index).clear()
    left, bottom, right, top = SPREAD.marker()
    cell.shapes(index).insert(kdb.Box(left - 400000, bottom, right + 400000, top))
    with pytest.raises(LucidbandError, match="inductor marker"):
        extract.read_spirals(cell)
