import dataclasses
import os
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from grover import grover_bar
from lucidband import extract, geometry, layers, layout, primitives, routes, schematic, spiral
from lucidband.errors import LucidbandError
from lucidband.gds import load
from lucidband.sizes import read as read_sizes

ROOT = Path(__file__).parents[1]
SIZES = ROOT / "design/ifamp.sizes.toml"
SHAPE = geometry.Spiral(outer=350000, width=12000, space=5000, quarters=12, tap_q=8, lead=23000)


@pytest.fixture(scope="module")
def sizes():
    return read_sizes(SIZES, layout.STAGE1_SECTIONS)


@pytest.fixture(scope="module")
def full_sizes():
    return read_sizes(SIZES)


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


def test_model_values_as_drawn_equal_the_schematic(built, drawn_spirals, sizes):
    _, _, cell = built
    spirals = extract.attach_routes(cell, extract.read_spirals(cell), layout.stage1_routes(sizes))
    for found in spirals:
        carried = model_values(drawn_spirals[found.name]["model"])
        for key, value in spiral.instance_values(found.shape).items():
            assert carried[key] == pytest.approx(value, rel=1e-5), (found.name, key)


def test_schematic_states_the_leads_and_routes_as_drawn(built, sizes):
    _, _, cell = built
    stated = {name: (lead, routes) for name, lead, routes in re.findall(
        r"T \{(L\d) \(\w+\): leads (\S+) um to the pins((?:, \S+ um route on path \w)*)\}",
        schematic.render_stage1(sizes))}
    spirals = extract.attach_routes(cell, extract.read_spirals(cell), layout.stage1_routes(sizes))
    expected = {}
    for found in spirals:
        lengths = {}
        for segment in found.shape.routes:
            path = segment.part.removeprefix("route_")
            lengths[path] = lengths.get(path, 0) + segment.length / 1000
        expected[found.name] = (f"{found.shape.lead / 1000:g}",
                                "".join(f", {length:.1f} um route on path {path}"
                                        for path, length in sorted(lengths.items())))
    assert stated == expected


def test_spirals_are_those_of_their_own_cells(built, sizes):
    _, _, cell = built
    shapes = [found.shape for found in extract.read_spirals(cell)]
    xfmr, load_spiral = layout.transformer(sizes), layout.drain_spiral(sizes)
    tap_lead = geometry.Spiral.least_lead(xfmr.width, xfmr.space)
    assert xfmr.lead == tap_lead
    assert shapes == [xfmr, load_spiral, xfmr]


# ROUTES
def test_drain_routes_land_on_the_drain_pads(built, sizes):
    _, _, cell = built
    pads = [polygon.bbox() for polygon in region(cell, layers.TOPMETAL2).merged().each()
            if polygon.bbox().height() < 10000]
    drains = [route for route in layout.stage1_routes(sizes) if route.name.startswith("drain")]
    assert len(drains) == 2
    for route in drains:
        x, y = route.pieces[-1].points[-1]
        assert any(pad.contains(kdb.Point(x, y)) for pad in pads), route.name


def test_taps_meet_at_one_point_on_the_centre_line(sizes):
    taps = [route for route in layout.stage1_routes(sizes) if route.pin == "LC"]
    assert [route.spiral for route in taps] == ["xfmr_p", "xfmr_n"]
    ends = {route.pieces[-1].points[-1] for route in taps}
    assert len(ends) == 1 and next(iter(ends))[1] == 0


def test_every_route_leaves_a_spiral_pin(built, sizes):
    _, _, cell = built
    spirals = extract.read_spirals(cell)
    pins = {point for found in spirals for point in extract.pin_points(found).values()}
    for route in layout.stage1_routes(sizes):
        assert route.pieces[0].points[0] in pins, route.name


@pytest.mark.parametrize("outer", [400000, 530000, 600000])
def test_drain_router_routes_every_drain_size(sizes, outer):
    shape = geometry.Symmetric(outer=outer, width=12000, space=5000)
    routed = layout.drain_router(sizes)(shape)
    assert routed.shape == layout.drain_spiral_of(shape)
    assert sorted({segment.part for segment in routed.routes}) == ["route_a", "route_b"]
    assert [path for path, _, _ in routed.resistances] == ["a", "b"]


def copied(data):
    return {name: dict(table) if isinstance(table, dict) else table for name, table in data.items()}


@pytest.mark.parametrize("key", ["tap_p_ph", "drain_n_ohm", "drain_p_length_um"])
@pytest.mark.parametrize("scale, fails", [(1.009, False), (1.011, True), (0.989, True)])
def test_sizes_that_the_floorplan_does_not_draw_fail(full_sizes, key, scale, fails):
    data = copied(full_sizes)
    data["stage1_routes"][key] *= scale
    if fails:
        with pytest.raises(LucidbandError, match="floorplan draws"):
            layout.stage1_spirals(data)
    else:
        layout.stage1_spirals(data)


def test_a_missing_route_value_fails(full_sizes):
    data = copied(full_sizes)
    del data["stage1_routes"]["tap_n_ohm"]
    with pytest.raises(LucidbandError, match="no tap_n_ohm"):
        layout.stage1_spirals(data)


def test_a_tuning_mim_is_refused(tmp_path):
    text = re.sub(r"(\[stage1_drain\][^\[]*?)tune_pf = 0\.0", r"\1tune_pf = 0.1", SIZES.read_text(), count=1)
    assert "tune_pf = 0.1" in text
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(LucidbandError, match="no place for a tuning MIM"):
        layout.main(["--sizes", str(tmp_path / "sizes.toml"), "--out", str(tmp_path), "stage1"])
    assert not (tmp_path / "stage1.gds").exists()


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
            elif pin_box.left == box.left:
                stubs.append(kdb.Box(box.left - layout.PORT_STUB, pin_box.bottom, box.left, pin_box.top))
            elif pin_box.right == box.right:
                stubs.append(kdb.Box(box.right, pin_box.bottom, box.right + layout.PORT_STUB, pin_box.top))
            else:
                raise LucidbandError(f"inductor pin at {pin_box} lies on no marker edge")
    return stubs


def test_each_pin_lands_on_a_terminal(built, sizes):
    """Every stub stands on a via stack or a MIM plate, or starts a named route, but the vdd port."""
    _, _, cell = built
    landing = region(cell, layers.TOPVIA1) + region(cell, layers.TOPVIA2)
    ports = region(cell, layers.pin(layers.TOPMETAL2))
    starts = [kdb.Point(*route.pieces[0].points[0]) for route in layout.stage1_routes(sizes)]
    stubs = stub_boxes(cell)
    assert len(stubs) == 9
    bare = [stub for stub in stubs if (kdb.Region(stub) & landing).is_empty()
            and not any(stub.enlarged(1, 1).contains(point) for point in starts)]
    assert len(bare) == 1 and not ports.interacting(kdb.Region(bare[0])).is_empty()


# COUPLING
def test_transformers_couple_below_the_limit(full_sizes):
    found = layout.stage1_couplings(full_sizes)
    assert len(found) == 8
    between = [value for (_, _, second, _), value in found.items() if second == "xfmr_n"]
    assert len(between) == 4 and max(abs(value) for value in between) < layout.COUPLING_LIMIT
    layout.check_couplings(full_sizes)


@pytest.mark.parametrize("value, fails", [(0.0199, False), (0.0201, True), (-0.0201, True)])
def test_coupling_just_past_the_limit_fails(monkeypatch, full_sizes, value, fails):
    monkeypatch.setattr(layout, "stage1_couplings", lambda sizes: {("xfmr_p", "a", "xfmr_n", "b"): value,
                                                                    ("xfmr_p", "b", "drain", "d"): 0.03})
    if fails:
        with pytest.raises(LucidbandError, match="couple by"):
            layout.check_couplings(full_sizes)
    else:
        layout.check_couplings(full_sizes)


def test_the_halves_mirror_each_other(full_sizes):
    found = layout.stage1_couplings(full_sizes)
    assert found[("xfmr_p", "a", "xfmr_n", "b")] == pytest.approx(found[("xfmr_p", "b", "xfmr_n", "a")], rel=1e-6)
    assert found[("xfmr_p", "a", "drain", "d")] == pytest.approx(-found[("xfmr_n", "a", "drain", "d")], rel=1e-6)


def test_the_transformer_tap_lead_is_the_least_the_deck_allows(built):
    _, _, cell = built
    transformers = [found for found in extract.read_spirals(cell) if isinstance(found.shape, geometry.Spiral)]
    assert len(transformers) == 2
    for found in transformers:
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


@pytest.mark.parametrize("rotation", [kdb.Trans.R90, kdb.Trans.R270, kdb.Trans.M45, kdb.Trans.M135])
@pytest.mark.parametrize("shape", [SHAPE, geometry.Symmetric(outer=500000, width=12000, space=5000)])
def test_a_spiral_turned_on_its_side_is_read_back(rotation, shape):
    canvas = placed(kdb.Trans(rotation, 300000, -200000), shape)
    found = extract.read_spirals(canvas.cell)
    assert [each.shape for each in found] == [shape]
    assert found[0].nets == {"LA": "la", "LC": "lc", "LB": "lb"}


def test_pins_on_two_edges_are_refused():
    canvas = placed(kdb.Trans(0, 0))
    box = region(canvas.cell, layers.IND).bbox()
    extra = kdb.Box(box.left, box.center().y, box.left + 1000, box.center().y + 1000)
    canvas.cell.shapes(canvas.index(layers.IND_PIN)).insert(extra)
    with pytest.raises(LucidbandError, match="do not stand on one edge"):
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


# ROUTE EXTRACTION
def test_tap_path_matches_a_bar_calculation(built, sizes):
    # Grover's bar of the drawn length and width, TopMetal2 being 3 um thick
    _, _, cell = built
    route = next(route for route in layout.stage1_routes(sizes) if route.name == "tap_p")
    (start, end), width = route.pieces[0].points, route.pieces[0].width
    written = grover_bar(abs(end[1] - start[1]) / 1000, width / 1000, 3.0)
    measured = routes.measure(cell, route)
    assert routes.inductance(measured.segments) == pytest.approx(written, rel=0.10)
    assert measured.resistance == pytest.approx(0.011 * abs(end[1] - start[1]) / width, rel=0.01)


def test_a_named_route_the_layout_lacks_fails(built, sizes):
    _, _, cell = built
    route = next(route for route in layout.stage1_routes(sizes) if route.name == "tap_n")
    moved = dataclasses.replace(route, pieces=tuple(dataclasses.replace(piece, points=tuple(
        (x - 300000, y) for x, y in piece.points)) for piece in route.pieces))
    with pytest.raises(LucidbandError, match="route tap_n: the layout holds no TopMetal2"):
        routes.measure(cell, moved)


def test_extraction_carries_each_route_in_its_spiral_and_a_resistor(built, sizes, tmp_path):
    folder, _, _ = built
    extracted = tmp_path / "stage1.spice"
    extract.extract(folder / "stage1.gds", "stage1", extracted, named=layout.stage1_routes(sizes))
    text = extracted.read_text()
    resistors = re.findall(r"^(RL\d_l[abc]) (\S+) (\S+) (\S+) tc1=\S+$", text, re.M)
    assert sorted(name for name, *_ in resistors) == ["RL1_lc", "RL2_la", "RL2_lb", "RL3_lc"]
    lines = {line.split()[0]: line.split() for line in text.splitlines() if " inductor3 " in line}
    assert lines["L1"][2] == "vss_l1lc" and lines["L2"][1] == "dp_l2la" and lines["L2"][3] == "dn_l2lb"
