import dataclasses
import os
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from lucidband import extract, geometry, layers, layout, primitives, schematic, spiral
from lucidband.errors import LucidbandError
from lucidband.gds import load
from lucidband.sizes import read as read_sizes

ROOT = Path(__file__).parents[1]
SIZES = ROOT / "design/ifamp.sizes.toml"
LEAST_GAP = 0.4     # space between the turns of two spirals over the smaller outer size
SHAPE = geometry.Spiral(outer=350000, width=12000, space=5000, quarters=12, tap_q=8, lead=23000)


@pytest.fixture(scope="module")
def sizes():
    return read_sizes(SIZES, layout.STAGE1_SECTIONS)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage1")
    layout.main(["--sizes", str(SIZES), "--out", str(folder), "stage1"])
    drawn, cell = load(folder / "stage1.gds", "stage1")
    return folder, drawn, cell


@pytest.fixture(scope="module")
def drawn_spirals(sizes):
    """Instance name to its values in the schematic text: w, s, d, nr_r and the model string."""
    text = schematic.render_stage1(sizes)
    found = {}
    for match in re.finditer(r"C \{inductor3\.sym\} \S+ \S+ 0 0 \{name=(\w+)\n(.*?)\n\}", text, re.S):
        values = dict(line.split("=", 1) for line in match.group(2).splitlines())
        found[match.group(1)] = values
    return found


def region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def micron(text):
    return float(text.rstrip("u"))


def model_values(text):
    return {key: float(value) for key, value in (word.split("=") for word in text.strip('"').split())}


# SPIRALS AGAINST THE SCHEMATIC
def test_deck_values_as_drawn_equal_the_schematic(built, drawn_spirals):
    _, drawn, cell = built
    markers = sorted(region(cell, layers.IND).merged().each(), key=lambda marker: (marker.bbox().center().y,
                                                                                   marker.bbox().center().x))
    assert len(markers) == 3
    for index, marker in enumerate(markers):
        clipped = drawn.cell(drawn.clip(cell.cell_index(), marker.bbox()))
        deck = layout.deck_values(clipped)
        values = drawn_spirals[f"L{index + 1}"]
        assert (micron(values["w"]), micron(values["s"]), micron(values["d"]), int(values["nr_r"])) == \
            (deck["w"], deck["s"], deck["d"], deck["nr_r"])


def test_model_values_as_drawn_equal_the_schematic(built, drawn_spirals):
    _, _, cell = built
    for found in extract.read_spirals(cell):
        carried = model_values(drawn_spirals[found.name]["model"])
        for key, value in spiral.instance_values(found.shape).items():
            assert carried[key] == pytest.approx(value, rel=1e-5), (found.name, key)


def test_schematic_states_the_leads_as_drawn(built, sizes):
    _, _, cell = built
    stated = {name: (lead, spread or "0") for name, lead, spread in re.findall(
        r"T \{(L\d) \(\w+\): leads (\S+) um to the pins(?:, LA and LB (\S+) um either side)?\}",
        schematic.render_stage1(sizes))}
    assert stated == {found.name: (f"{found.shape.lead / 1000:g}", f"{getattr(found.shape, 'spread', 0) / 1000:g}")
                      for found in extract.read_spirals(cell)}


def test_spirals_are_those_of_their_own_cells(built, sizes):
    _, _, cell = built
    shapes = [found.shape for found in extract.read_spirals(cell)]
    xfmr, load_spiral = layout.transformer(sizes), layout.drain_spiral(sizes)
    tap_lead = geometry.Spiral.least_lead(xfmr.width, xfmr.space)
    assert xfmr.lead == tap_lead
    assert shapes == [xfmr, xfmr, load_spiral]


# DRAIN ROUTE
def pad_at(x1, x2, top=23920):
    return primitives.Box(x1, top - 4000, x2, top)


def test_drain_pins_land_on_the_drain_pads(built):
    _, _, cell = built
    drain = extract.read_spirals(cell)[2]
    pads = [box for box in region(cell, layers.TOPMETAL2).merged().each()]
    for pin in ("LA", "LB"):
        x = drain.centre[0] + (-1 if pin == "LA" else 1) * drain.shape.spread
        y = drain.centre[1] - drain.shape.edge - layout.PORT_STUB // 2
        assert any(pad.bbox().contains(kdb.Point(x, y)) and pad.bbox().height() < 10000 for pad in pads), pin


@pytest.mark.parametrize("pad, spread", [
    (pad_at(236560, 269500), 238000),       # the turns stop the pin short of the pad's middle
    (pad_at(200000, 230000), 215000),       # the pad's middle lies inside the turns
])
def test_drain_route_takes_the_nearer_of_pad_and_turns(pad, spread):
    routed = layout.drain_route(DRAIN, pad)
    assert (routed.spread, routed.lead) == (spread, layout.DRAIN_TURNS_Y - pad.y2)
    routed.check()


@pytest.mark.parametrize("outer, fits", [(500000, True), (490000, False)])
def test_drain_route_that_misses_the_pad_fails(outer, fits):
    routed = layout.drain_route(dataclasses.replace(DRAIN, outer=outer), pad_at(236560, 269500))
    if fits:
        routed.check()
    else:
        with pytest.raises(LucidbandError, match="within a width of the turns"):
            routed.check()


@pytest.mark.parametrize("change", [{"spread_um": 237.99}, {"lead_um": 60.0}])
def test_sizes_that_the_floorplan_does_not_draw_fail(sizes, change):
    data = {name: dict(table) for name, table in sizes.items()}
    data["stage1_drain"].update(change)
    with pytest.raises(LucidbandError, match="floorplan draws"):
        layout.stage1_spirals(data)


def test_spiral_pins_meet_the_schematic_nets(built):
    _, _, cell = built
    nets = {found.name: (found.nets["LA"], found.nets["LC"], found.nets["LB"])
            for found in extract.read_spirals(cell)}
    assert nets == {name: tuple(pins) for name, *pins in schematic.STAGE1_SPIRALS.values()}


def stub_boxes(cell):
    """The stub outside the marker beyond every inductor pin."""
    stubs = []
    for marker in region(cell, layers.IND).merged().each():
        box = marker.bbox()
        for pin in (region(cell, layers.IND_PIN) & kdb.Region(marker)).each():
            pin_box = pin.bbox()
            if pin_box.bottom == box.bottom:
                stubs.append(kdb.Box(pin_box.left, box.bottom - layout.PORT_STUB, pin_box.right, box.bottom))
            elif pin_box.top == box.top:
                stubs.append(kdb.Box(pin_box.left, box.top, pin_box.right, box.top + layout.PORT_STUB))
            else:
                raise LucidbandError(f"inductor pin at {pin_box} lies on no horizontal marker edge")
    return stubs


def test_each_pin_lands_on_a_terminal(built):
    """Every stub but the vdd port stands on a via stack or a MIM plate, so no wire joins them."""
    _, _, cell = built
    landing = region(cell, layers.TOPVIA1) + region(cell, layers.TOPVIA2)
    ports = region(cell, layers.pin(layers.TOPMETAL2))
    stubs = stub_boxes(cell)
    assert len(stubs) == 9
    bare = [stub for stub in stubs if (kdb.Region(stub) & landing).is_empty()]
    assert len(bare) == 1 and not ports.interacting(kdb.Region(bare[0])).is_empty()


def too_close(cell):
    """Pairs of spirals whose turns are nearer than LEAST_GAP of the smaller outer size."""
    turns = []
    for found in extract.read_spirals(cell):
        half = found.shape.outer // 2
        turns.append((found.name, kdb.Box(-half, -half, half, half).moved(*found.centre)))
    close = []
    for first in range(len(turns)):
        for second in range(first + 1, len(turns)):
            (name_a, a), (name_b, b) = turns[first], turns[second]
            gap = max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)
            if gap < LEAST_GAP * min(a.width(), b.width()):
                close.append((name_a, name_b))
    return close


def test_spirals_are_apart(built):
    _, _, cell = built
    assert too_close(cell) == []


DRAIN = geometry.Symmetric(outer=500000, width=12000, space=5000, lead=20000)


@pytest.mark.parametrize("shapes", [(SHAPE, DRAIN), (DRAIN, SHAPE)])
@pytest.mark.parametrize("shortfall, flagged", [(0, False), (geometry.GRID, True)])
def test_spirals_just_too_close_are_seen(shapes, shortfall, flagged):
    canvas = primitives.Canvas(layout.new_layout(), "top")
    first, second = shapes
    pitch = (first.outer + second.outer) // 2 + int(LEAST_GAP * SHAPE.outer) - shortfall
    for index, (shape, x) in enumerate(((first, 0), (second, pitch))):
        stubs = layout._place_spiral(canvas, f"spiral{index}", shape, kdb.Trans(x, 0))
        for pin, (box, layer) in stubs.items():
            layout._text(canvas, layer, box, f"{pin.lower()}{index}")
    canvas.cell.flatten(True)
    assert too_close(canvas.cell) == ([("L1", "L2")] if flagged else [])


def test_the_transformer_tap_lead_is_the_least_the_deck_allows(built):
    _, _, cell = built
    for found in extract.read_spirals(cell)[:2]:
        assert found.shape.lead == geometry.Spiral.least_lead(found.shape.width, found.shape.space)
        with pytest.raises(LucidbandError):
            dataclasses.replace(found.shape, lead=found.shape.lead - geometry.GRID).check()


# PORTS
def pinned_labels(cell):
    found = []
    for metal in layers.METALS:
        pins = region(cell, layers.pin(metal))
        for name, x, y in extract.texts(cell, layers.text(metal)):
            if not pins.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
                found.append(name)
    return sorted(found)


def test_every_port_is_labelled_once(built):
    _, _, cell = built
    assert pinned_labels(cell) == sorted(schematic.STAGE1_PORTS)


def test_signoff_names_the_ports_in_the_schematic_order():
    config = tomllib.loads((ROOT / "signoff/ifamp.toml").read_text())
    cells = {entry["name"]: entry for entry in config["cell"]}
    assert cells["stage1"]["ports"].split() == list(schematic.STAGE1_PORTS)
    assert cells["stage1"]["extracted"] == "build/extracted/stage1.spice"


def test_a_port_labelled_twice_is_seen(built):
    _, drawn, cell = built
    copy = kdb.Layout()
    copy.dbu = drawn.dbu
    top = copy.create_cell("stage1")
    top.copy_tree(cell)
    canvas = primitives.Canvas(copy, "spare")
    canvas.cell = top
    canvas.label(layers.TOPMETAL2, primitives.Box(0, -2000000, 1000, -1999000), "vdd")
    assert pinned_labels(top).count("vdd") == 2


# NO KIT CELLS
def kit_names():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    pcells = kit / "libs.tech/klayout/python/sg13g2_pycell_lib/ihp"
    libraries = sorted((kit / "libs.ref").glob("sg13g2_[ips]*/gds/*.gds"))
    if not pcells.is_dir() or not libraries:
        raise LucidbandError(f"the kit's cell libraries are missing under {kit}")
    names = {path.name.removesuffix("_code.py") for path in pcells.glob("*_code.py")}
    for library in libraries:
        if "sram" in library.parent.parent.name:
            continue
        read = kdb.Layout()
        read.read(str(library))
        names |= {each.name for each in read.each_cell()}
    return names


def kit_cells(drawn):
    names = kit_names()
    return sorted(each.name for each in drawn.each_cell() if each.name in names)


def test_no_kit_cell_is_placed(built):
    folder, _, _ = built
    drawn = kdb.Layout()
    drawn.read(str(folder / "stage1.gds"))
    assert [each.name for each in drawn.each_cell()] == ["stage1"]
    assert kit_cells(drawn) == []


def test_a_kit_cell_name_is_seen():
    drawn = kdb.Layout()
    drawn.create_cell("stage1")
    drawn.create_cell("cmim")
    assert kit_cells(drawn) == ["cmim"]


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LucidbandError):
        kit_names()


# PLACED SPIRALS READ BACK


def placed(trans, shape=SHAPE, unnamed=()):
    canvas = primitives.Canvas(layout.new_layout(), "top")
    stubs = layout._place_spiral(canvas, "spiral", shape, trans)
    for pin, (box, layer) in stubs.items():
        if pin not in unnamed:
            layout._text(canvas, layer, box, pin.lower())
    canvas.cell.flatten(True)
    return canvas


@pytest.mark.parametrize("trans", [kdb.Trans(kdb.Trans.M0, 1000000, 0), kdb.Trans(kdb.Trans.R180, 0, -500000),
                                   kdb.Trans(0, 0)])
def test_a_spiral_with_its_pins_up_or_down_is_read_back(trans):
    canvas = placed(trans)
    found = extract.read_spirals(canvas.cell)
    assert [each.shape for each in found] == [SHAPE]
    assert found[0].nets == {"LA": "la", "LC": "lc", "LB": "lb"}


def test_a_spiral_turned_on_its_side_is_refused():
    canvas = placed(kdb.Trans(kdb.Trans.R90, 0, 0))
    with pytest.raises(LucidbandError):
        extract.read_spirals(canvas.cell)


def test_a_stub_without_a_net_name_is_refused():
    canvas = placed(kdb.Trans(kdb.Trans.M0, 0, 0), unnamed=("LB",))
    with pytest.raises(LucidbandError, match="not one net name"):
        extract.read_spirals(canvas.cell)


def test_spirals_are_named_from_the_lowest_then_leftmost():
    canvas = primitives.Canvas(layout.new_layout(), "top")
    for index, trans in enumerate([kdb.Trans(600000, 0), kdb.Trans(0, 0), kdb.Trans(0, -600000)]):
        stubs = layout._place_spiral(canvas, f"spiral{index}", SHAPE, trans)
        for pin, (box, layer) in stubs.items():
            layout._text(canvas, layer, box, f"{pin.lower()}{index}")
    canvas.cell.flatten(True)
    found = extract.read_spirals(canvas.cell)
    assert [(each.name, each.nets["LA"]) for each in found] == [("L1", "la2"), ("L2", "la1"), ("L3", "la0")]


# EXTRACTION AGAINST SCHEMATIC
def test_extraction_agrees_with_the_schematic(built, tmp_path):
    folder, _, _ = built
    extracted = tmp_path / "stage1.spice"
    extract.main(["run", str(folder / "stage1.gds"), "--cell", "stage1", "--out", str(extracted)])
    drawn = schematic.netlist(ROOT / "schematics/stage1.sch", tmp_path / "netlist")
    assert extract.compare(extracted, drawn) == []
    text = extracted.read_text()
    assert sum(" inductor3 " in line for line in text.splitlines()) == 3


def test_committed_schematic_is_the_generated_one(sizes):
    assert (ROOT / "schematics/stage1.sch").read_text() == schematic.render_stage1(sizes)
    assert (ROOT / "schematics/stage1.sym").read_text() == schematic.render_stage1_symbol()


# RINGS
def test_every_transistor_sits_inside_a_ring(built):
    _, _, cell = built
    activ = region(cell, layers.ACTIV)
    rings = [polygon for polygon in (activ & region(cell, layers.PSD)).each() if polygon.holes() > 0]
    assert len(rings) == 2
    holes = [kdb.Region(polygon.bbox()) - kdb.Region(polygon) for polygon in rings]
    transistors = activ.interacting(region(cell, layers.GATPOLY))
    assert transistors.count() == 4
    for transistor in transistors.each():
        inside = [hole for hole in holes if (kdb.Region(transistor) - hole).is_empty()]
        assert len(inside) == 1, transistor.bbox()


# SIZES
@pytest.mark.parametrize("section", ["stage1_input", "stage1_drain"])
def test_a_missing_section_leaves_no_cell(section, tmp_path):
    text = SIZES.read_text()
    start = text.index(f"[{section}]")
    following = text.find("\n[", start + 1)
    trimmed = tmp_path / "sizes.toml"
    trimmed.write_text(text[:start] + (text[following + 1:] if following > 0 else ""))
    with pytest.raises(LucidbandError):
        layout.main(["--sizes", str(trimmed), "--out", str(tmp_path), "stage1"])
    assert not (tmp_path / "stage1.gds").exists()


@pytest.mark.parametrize("tune_pf, side_um", [(0.0, 0.0), (0.075, None)])
def test_tune_reach_is_the_tuning_mim_and_its_plate_margin(tune_pf, side_um):
    from lucidband import passives

    reach = layout.tune_reach({"stage1_drain": {"tune_pf": tune_pf}})
    if side_um is None:
        tune = passives.square_mim("CTUNE", tune_pf)
        side_um = primitives.mim_size(tune.w_um, tune.l_um)[0] / 1000 + 0.6
    assert reach == pytest.approx(side_um * 1000)
