from pathlib import Path

import klayout.db as kdb
import pytest

from lucidband import guardring, layers, layout, primitives, sizes
from lucidband.errors import LucidbandError
from lucidband.primitives import Box, Canvas

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
PORTS = {"gp", "gn", "sp", "sn", "dp", "dn", "vcas", "vss"}


@pytest.fixture(scope="module")
def core_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    layout.main(["--out", str(folder), "stage1_core"])
    return folder / "stage1_core.gds"


def read(path):
    drawn = kdb.Layout()
    drawn.read(str(path))
    return drawn, drawn.top_cell()


def region(drawn, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(drawn.layer(*layer)))


def canvas():
    drawn = kdb.Layout()
    drawn.dbu = layers.DBU_UM
    return Canvas(drawn, "probe")


# GRID AND PORTS
def test_every_vertex_is_on_the_grid(core_gds):
    drawn, top = read(core_gds)
    for index in drawn.layer_indexes():
        for shape in top.each_shape(index):
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, (drawn.get_info(index), point)


def test_ports_are_labelled_on_metal_in_the_top_cell(core_gds):
    drawn, top = read(core_gds)
    found = {}
    for metal in layers.METALS:
        metal_region = region(drawn, top, metal) + region(drawn, top, layers.pin(metal))
        for shape in top.each_shape(drawn.layer(*layers.text(metal))):
            spot = kdb.Box(shape.text.trans.disp.x - 1, shape.text.trans.disp.y - 1,
                           shape.text.trans.disp.x + 1, shape.text.trans.disp.y + 1)
            assert not (metal_region & kdb.Region(spot)).is_empty(), shape.text.string
            found[shape.text.string] = metal
    assert set(found) == PORTS


def test_core_passes_the_guard_ring_rule(core_gds):
    assert guardring.check(core_gds, cell="stage1_core") == []


# DEVICES
def test_core_fingers_match_the_sizes(core_gds):
    core = sizes.read(ROOT / "design/ifamp.sizes.toml", ("stage1_core",))["stage1_core"]
    drawn, top = read(core_gds)
    channels = region(drawn, top, layers.GATPOLY) & region(drawn, top, layers.ACTIV)
    widths = sorted(polygon.bbox().height() for polygon in channels.each())
    lengths = {polygon.bbox().width() for polygon in channels.each()}
    assert len(widths) == 2 * (core["m1_ng"] + core["m2_ng"])
    assert lengths == {round(core["l_um"] * 1000)}
    assert set(widths) == {round(core["finger_w_um"] * 1000)}


def test_mos_has_a_channel_per_finger():
    probe = canvas()
    device = primitives.mos(probe, "nmos", 6, 2000, 130, 0, 0)
    activ = region(probe.layout, probe.cell, layers.ACTIV)
    channels = region(probe.layout, probe.cell, layers.GATPOLY) & activ
    assert channels.count() == 6
    assert device["source_bus"].y2 < device["drain_bus"].y1


def test_pmos_sits_in_its_well_with_p_implant():
    probe = canvas()
    primitives.mos(probe, "pmos", 4, 2000, 130, 0, 0)
    activ = region(probe.layout, probe.cell, layers.ACTIV)
    well = region(probe.layout, probe.cell, layers.NWELL)
    implant = region(probe.layout, probe.cell, layers.PSD)
    assert (activ - well.sized(-310)).is_empty()
    assert (activ - implant.sized(-180)).is_empty()


@pytest.mark.parametrize("fingers, width, length", [(0, 2000, 130), (4, 250, 130), (4, 2000, 120)])
def test_undrawable_mos_is_refused(fingers, width, length):
    with pytest.raises(LucidbandError, match="not drawable"):
        primitives.mos(canvas(), "nmos", fingers, width, length, 0, 0)


def test_unknown_mos_kind_is_refused():
    with pytest.raises(LucidbandError, match="unknown MOS kind"):
        primitives.mos(canvas(), "nokit", 2, 2000, 130, 0, 0)


# VIAS AND TIES
def test_via_stack_reaches_every_layer():
    probe = canvas()
    primitives.via_stack(probe, Box(0, 0, 4000, 4000))
    for layer in layers.METALS + layers.VIAS:
        assert not region(probe.layout, probe.cell, layer).is_empty(), layer


def test_via_stack_narrower_than_top_metal_is_refused():
    with pytest.raises(LucidbandError, match="narrower"):
        primitives.via_stack(canvas(), Box(0, 0, 1995, 4000))
    primitives.via_stack(canvas(), Box(0, 0, 2000, 4000))


def test_tie_ring_is_closed_around_its_inside():
    probe = canvas()
    inner = Box(0, 0, 10000, 8000)
    primitives.tie_ring(probe, inner, kind="ptap")
    ring = region(probe.layout, probe.cell, layers.ACTIV).merged()
    assert ring.count() == 1
    assert next(ring.each()).holes() == 1
    assert not region(probe.layout, probe.cell, layers.PSD).is_empty()


def test_ntap_ring_sits_in_a_well():
    probe = canvas()
    primitives.tie_ring(probe, Box(0, 0, 10000, 8000), kind="ntap")
    activ = region(probe.layout, probe.cell, layers.ACTIV)
    well = region(probe.layout, probe.cell, layers.NWELL)
    assert (activ - well.sized(-240)).is_empty()
    assert region(probe.layout, probe.cell, layers.PSD).is_empty()


def test_off_grid_shape_is_refused():
    with pytest.raises(LucidbandError, match="off-grid"):
        canvas().rect(layers.METAL1, Box(0, 0, 1002, 1000))


# BAD INPUT
@pytest.mark.parametrize("name, message", [
    ("size_sizes_garbled.toml", "is garbled"),
    ("schematic_garbled.sizes.toml", "is garbled"),
    ("no_such_sizes.toml", "is missing"),
])
def test_bad_sizes_leave_no_gds(name, message, tmp_path):
    with pytest.raises(LucidbandError, match=message):
        layout.main(["--sizes", str(CASES / name), "--out", str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(LucidbandError, match="no layout code"):
        layout.main(["--out", str(tmp_path), "nokit_cell"])


def test_layout_is_deterministic(core_gds, tmp_path):
    layout.main(["--out", str(tmp_path), "stage1_core"])
    assert (tmp_path / "stage1_core.gds").read_bytes() == core_gds.read_bytes()
