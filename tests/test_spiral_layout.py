import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from lucidband import geometry, layers, layout, primitives
from lucidband.errors import LucidbandError

from decks import kit_lvs

TAPPED = geometry.Spiral(outer=170000, width=8000, space=5000, quarters=12, tap_q=8)
SHAPES = {
    "tapped": TAPPED,
    "tapped_small": geometry.Spiral(outer=150000, width=5000, space=3000, quarters=16, tap_q=12, lead=15000),
    "symmetric": geometry.Symmetric(outer=170000, width=8000, space=5000),
}


def drawn(shape, name="probe"):
    canvas = primitives.Canvas(layout.new_layout(), name)
    marker, stubs = layout.draw_spiral(canvas, shape)
    for pin, (box, layer) in stubs.items():
        canvas.label(layer, box, pin.lower())
    return canvas


def build(shape):
    return geometry.symmetric(shape) if isinstance(shape, geometry.Symmetric) else geometry.tapped(shape)


# GEOMETRY
@pytest.mark.parametrize("name", sorted(SHAPES))
def test_every_vertex_on_grid_and_every_edge_at_45_degree_steps(name):
    canvas = drawn(SHAPES[name])
    for layer in (layers.TOPMETAL1, layers.TOPMETAL2, layers.TOPVIA2):
        for polygon in kdb.Region(canvas.cell.begin_shapes_rec(canvas.index(layer))).each():
            for edge in polygon.each_edge():
                assert edge.p1.x % 5 == 0 and edge.p1.y % 5 == 0
                dx, dy = abs(edge.dx()), abs(edge.dy())
                assert dx == 0 or dy == 0 or dx == dy, edge


@pytest.mark.parametrize("name", sorted(SHAPES))
def test_tap_pin_lies_between_the_ends(name):
    _, _, _, pins = build(SHAPES[name])
    assert pins["LA"][0] < pins["LC"][0] < pins["LB"][0]
    assert pins["LA"][1] == pins["LC"][1] == pins["LB"][1]


@pytest.mark.parametrize("name", sorted(SHAPES))
def test_segments_run_at_45_degree_steps(name):
    segments, _, _, _ = build(SHAPES[name])
    for segment in segments:
        dx, dy = segment.end[0] - segment.start[0], segment.end[1] - segment.start[1]
        assert dx == 0 or dy == 0 or abs(dx) == abs(dy)
    assert {segment.part for segment in segments} == {"a", "b", "lead_a", "lead_b", "lead_c"}


def test_windings_join_at_the_tap():
    segments, _, _, _ = geometry.tapped(TAPPED)
    a = [segment for segment in segments if segment.part == "a"]
    b = [segment for segment in segments if segment.part == "b"]
    lead = [segment for segment in segments if segment.part == "lead_c"]
    assert a[-1].end == b[0].start == lead[0].start


def test_tap_a_quarter_turn_on_moves_the_tap_along_the_winding():
    moved = geometry.Spiral(outer=170000, width=8000, space=5000, quarters=12, tap_q=9)
    before = sum(segment.length for segment in geometry.tapped(TAPPED)[0] if segment.part == "a")
    after = sum(segment.length for segment in geometry.tapped(moved)[0] if segment.part == "a")
    assert after > before


@pytest.mark.parametrize("change, message", [
    (dict(outer=170002), "grid"),
    (dict(width=8005), "multiple of 10"),
    (dict(space=4000), "TM2.bR"),
    (dict(tap_q=0), "outside the ends"),
    (dict(tap_q=12), "outside the ends"),
    (dict(quarters=10), "does not end on the bottom flat"),
    (dict(outer=90000), "no flat left"),
])
def test_bad_tapped_geometry_is_refused(change, message):
    values = dict(outer=170000, width=8000, space=5000, quarters=12, tap_q=8)
    values.update(change)
    with pytest.raises(LucidbandError, match=message):
        geometry.tapped(geometry.Spiral(**values))


def test_bad_symmetric_geometry_is_refused():
    with pytest.raises(LucidbandError, match="too small"):
        geometry.symmetric(geometry.Symmetric(outer=60000, width=8000, space=5000))
    with pytest.raises(LucidbandError, match="TM2.bR"):
        geometry.symmetric(geometry.Symmetric(outer=170000, width=8000, space=3000))


def test_path_off_45_degrees_is_refused():
    with pytest.raises(LucidbandError, match="45"):
        primitives.path_polygon([(0, 0), (10000, 5000)], 2000)


# DECK VALUES
def run_deck(gds, cell, folder):
    netlist = f".subckt {cell} la lb lc\nL1 la lc lb sub! inductor3 w=1u s=1u d=1u nr_r=1\n.ends\n"
    _, extracted = kit_lvs(gds, cell, netlist, folder)
    line = next(line for line in extracted.splitlines() if "inductor3" in line)
    read = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u?", line))
    return {name: float(read[name]) for name in ("w", "s", "d", "nr_r")}


@pytest.mark.parametrize("name", sorted(SHAPES))
def test_predicted_values_match_the_kits_deck(name, tmp_path):
    canvas = drawn(SHAPES[name], f"spiral_{name}")
    gds = tmp_path / f"{name}.gds"
    canvas.layout.write(str(gds))
    predicted = layout.deck_values(canvas.cell)
    read = run_deck(gds, canvas.cell.name, tmp_path)
    for key in ("w", "s", "d"):
        assert read[key] == pytest.approx(predicted[key], rel=0.01), key
    assert read["nr_r"] == predicted["nr_r"]


def test_geometry_read_with_no_space_is_refused():
    # one straight TopMetal2 bar has no space anywhere, which the deck reads as s = 0
    canvas = primitives.Canvas(layout.new_layout(), "bar")
    edge = 60000
    canvas.rect(layers.IND, primitives.Box(-edge, -edge, edge, edge))
    canvas.rect(layers.TOPMETAL2, primitives.Box(-40000, 0, 40000, 8000))
    for x in (-36000, 0, 36000):
        canvas.rect(layers.TOPMETAL1, primitives.Box(x - 4000, -edge, x + 4000, 8000))
        canvas.rect(layers.IND_PIN, primitives.Box(x - 4000, -edge, x + 4000, -edge + 8000))
    with pytest.raises(LucidbandError, match="no space"):
        layout.deck_values(canvas.cell)


def test_marker_without_three_pins_is_refused():
    canvas = primitives.Canvas(layout.new_layout(), "pinless")
    canvas.rect(layers.IND, primitives.Box(-50000, -50000, 50000, 50000))
    canvas.rect(layers.TOPMETAL2, primitives.Box(-40000, -40000, 40000, -32000))
    with pytest.raises(LucidbandError, match="not 3"):
        layout.deck_values(canvas.cell)


# SPREAD LEADS
WIDE = geometry.Symmetric(outer=500000, width=12000, space=5000, lead=100000, spread=238000)


def test_spread_leads_run_out_to_their_pins():
    segments, _, _, pins = geometry.symmetric(WIDE)
    lead_a = [segment for segment in segments if segment.part == "lead_a"]
    assert [segment.start for segment in lead_a] == [(-WIDE.gap, -WIDE.half(0)), (-WIDE.gap, WIDE.jog_y),
                                                     (-WIDE.spread, WIDE.jog_y)]
    assert lead_a[-1].end == pins["LA"] == (-WIDE.spread, -WIDE.edge)
    assert pins["LB"] == (WIDE.spread, -WIDE.edge)


def test_spread_leads_leave_the_deck_values_alone():
    straight = geometry.Symmetric(outer=WIDE.outer, width=WIDE.width, space=WIDE.space, lead=WIDE.lead)
    assert layout.deck_values(drawn(WIDE).cell) == layout.deck_values(drawn(straight).cell)


def test_marker_of_a_spread_spiral():
    assert geometry.Symmetric(outer=500000, width=12000, space=5000).marker() == (-270000, -270000, 270000, 270000)
    side = WIDE.outer // 2 + geometry.SPREAD_MARGIN
    assert WIDE.marker() == (-side, -WIDE.edge, side, side)


@pytest.mark.parametrize("spread, fits", [
    (500000 // 2 - 12000, True), (500000 // 2 - 12000 + 10, False),     # the turns' outer edge
    (23000 + 12000 + 1650, True), (23000 + 12000 + 1640, False),        # the ends and the TM1 space
])
def test_spread_just_inside_and_past_each_bound(spread, fits):
    shape = geometry.Symmetric(outer=500000, width=12000, space=5000, lead=100000, spread=spread)
    if fits:
        shape.check()
    else:
        with pytest.raises(LucidbandError):
            shape.check()


@pytest.mark.parametrize("lead, fits", [(2 * 12000 + 6000 + 5000, True), (2 * 12000 + 6000 + 5000 - 5, False)])
def test_spread_needs_room_under_the_turns(lead, fits):
    shape = geometry.Symmetric(outer=500000, width=12000, space=5000, lead=lead, spread=238000)
    if fits:
        shape.check()
    else:
        with pytest.raises(LucidbandError, match="no room"):
            shape.check()


def test_spread_run_adds_less_than_its_own_inductance():
    """The run under the turns carries the current against the outer turn's bottom flat, so the
    inductance it adds to path a lies below its own partial inductance, and well above half of it."""
    from lucidband import spiral

    straight = geometry.Symmetric(outer=WIDE.outer, width=WIDE.width, space=WIDE.space, lead=WIDE.lead)
    added = spiral.build(WIDE).l_a - spiral.build(straight).l_a
    run = (WIDE.spread - WIDE.gap) * 1e-9
    thickness = 3e-6
    own = 2e-7 * run * (math.log(2 * run / (WIDE.width * 1e-9 + thickness)) + 0.5)
    assert 0.5 * own < added < own
