import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from grover import grover_bar, grover_parallel
from lucidband import primitives, routes, spiral
from lucidband.errors import LucidbandError
from lucidband.routes import Piece, Route

CASES = Path(__file__).parent / "cases"

TOP = Piece("TopMetal2", ((0, 0), (100000, 0)), 8000)
DOWN = Piece("TopMetal1", ((100000, 0), (100000, -40000)), 8000)
TAP = Route("tap_p", "xfmr_p", "LC", (TOP, DOWN))


def drawn(*drawings):
    layout = kdb.Layout()
    layout.dbu = 0.001
    canvas = primitives.Canvas(layout, "routes")
    for route in drawings:
        routes.draw(canvas, route)
    return canvas


def measured(route, *drawings):
    if not drawings:
        return routes.drawn(route)
    canvas = drawn(*drawings)       # holds the layout, which the cell needs
    return routes.measure(canvas.cell, route)


def single(piece, name="probe"):
    return Route(name, "", "", (piece,), bound_ph=500.0)


# INDUCTANCE
def test_straight_bar_matches_grover():
    bar = single(Piece("TopMetal2", ((0, 0), (60000, 0), (130000, 0), (200000, 0)), 8000))
    found = measured(bar)
    assert [segment.width for segment in found.segments] == [8000, 8000, 8000]
    assert found.length_um == pytest.approx(200)
    assert routes.inductance(found.segments) == pytest.approx(grover_bar(200, 8, 3), rel=0.02)


def test_two_bar_loop_matches_grover():
    # The end bar crosses both long bars at right angles, so it adds only its own self inductance.
    loop = single(Piece("TopMetal2", ((0, 0), (400000, 0), (400000, 40000), (0, 40000)), 4000))
    found = measured(loop)
    expected = 2 * (grover_bar(400, 4, 3) - grover_parallel(400, 40)) + grover_bar(40, 4, 3)
    assert routes.inductance(found.segments) == pytest.approx(expected, rel=0.02)


def test_broken_path_fails():
    segments = measured(TAP).segments
    with pytest.raises(LucidbandError, match="no single path"):
        routes.inductance(segments[::-1])


def test_frame_change_keeps_the_inductance():
    segments = measured(TAP).segments
    trans = kdb.Trans(5000, 7000) * kdb.Trans.R90
    moved = routes.in_frame(segments, trans, "route_c")
    assert (moved[0].start, moved[0].end, moved[0].part) == ((5000, 7000), (5000, 107000), "route_c")
    assert routes.in_frame(moved, trans.inverted(), "route") == segments
    assert routes.inductance(moved) == pytest.approx(routes.inductance(segments), rel=1e-9)


# RESISTANCE
def test_resistance_of_two_pieces():
    # The 8 um via stack leaves 7 um inside its 0.5 um enclosure, four 0.9 um TopVia2 cuts at
    # 1.06 um each way.
    found = measured(TAP)
    top, down, vias = 0.011 * 100 / 8, 0.018 * 40 / 8, 1.1 / 16
    assert found.joints[0].cuts == (("TopVia2", 16),)
    assert found.resistance == pytest.approx(top + down + vias, rel=1e-9)
    assert found.tc1 == pytest.approx((3800e-6 * top + 3700e-6 * (down + vias)) / (top + down + vias), rel=1e-9)


def test_width_change_on_one_metal_needs_no_cut():
    # a 3 um strap narrowing to a 0.4 um ring edge, as a route through a guard ring runs
    strap = Piece("Metal1", ((0, 0), (20000, 0)), 3000)
    edge = Piece("Metal1", ((20000, 0), (20000, 40000)), 400)
    found = measured(Route("ring", "", "", (strap, edge), bound_ph=500.0))
    assert found.joints == ()
    assert [segment.width for segment in found.segments] == [3000, 400]
    assert found.resistance == pytest.approx(0.110 * 20 / 3 + 0.110 * 40 / 0.4, rel=1e-9)
    assert found.tc1 == pytest.approx(3400e-6, rel=1e-9)


def test_joint_counts_every_cut_level():
    # A 4 um stack holds 8 by 8 cuts of 0.19 um at 0.29 um within 0.05 um on each Via level,
    # and 4 by 4 TopVia1 cuts of 0.42 um at 0.42 um within 0.42 um.
    bend = Piece("Metal2", ((0, 0), (20000, 0), (50000, 30000), (80000, 30000)), 4000)
    rise = Piece("TopMetal1", ((80000, 30000), (80000, 60000)), 4000)
    route = Route("bias", "", "", (bend, rise), bound_ph=200.0)
    found = measured(route)
    assert found.joints[0].cuts == (("Via2", 64), ("Via3", 64), ("Via4", 64), ("TopVia1", 16))
    assert found.joints[0].resistance == pytest.approx(3 * 9 / 64 + 2.2 / 16, rel=1e-9)
    assert found.segments[1].width == pytest.approx(4000, abs=5)
    metal = 0.088 * (50 + 30 * math.sqrt(2)) / 4 + 0.018 * 30 / 4
    assert found.resistance == pytest.approx(metal + found.joints[0].resistance, rel=1e-3)


def test_width_follows_the_layout():
    narrow = single(Piece("TopMetal2", TOP.points, 6000))
    found = measured(single(TOP), narrow)
    assert found.segments[0].width == 6000
    assert found.resistance == pytest.approx(0.011 * 100 / 6, rel=1e-9)


# FAILURES
def test_route_the_layout_lacks_fails():
    canvas = drawn(single(DOWN))
    message = "route tap_p: the layout holds no TopMetal2 along (0, 0) -> (100000, 0)"
    with pytest.raises(LucidbandError, match=re.escape(message)):
        routes.measure(canvas.cell, TAP)


def test_route_off_its_metal_fails():
    canvas = drawn(single(Piece("TopMetal2", ((0, 0), (60000, 0)), 8000)))
    with pytest.raises(LucidbandError, match=re.escape("stops short, with no metal from (60000, 0) -> (100000, 0)")):
        routes.measure(canvas.cell, single(TOP))


def test_joint_without_cuts_fails():
    canvas = drawn(single(TOP, "top"), single(DOWN, "down"))
    with pytest.raises(LucidbandError, match=re.escape("route tap_p: joint 1 at (100000, 0) has no TopVia2 cut")):
        routes.measure(canvas.cell, TAP)


# STACK
def test_stack_keeps_sheets_and_vias():
    stack = spiral.read_stack()
    assert (stack.sheet("Metal1"), stack.sheet("Metal4"), stack.sheet("TopMetal2")) == (0.110, 0.088, 0.011)
    assert stack.via("TopMetal1", "TopMetal2") == ("TopVia2", 1.1)
    assert stack.via("Metal5", "TopMetal1") == ("TopVia1", 2.2)


@pytest.mark.parametrize("name, message", [
    ("routes_stack_garbled.itf", "garbled line: CONDUCTOR TopMetal2"),
    ("routes_stack_unreadable.itf", "unreadable number in VIA TopVia2"),
    ("routes_stack_no_rpsq.itf", "conductor TopMetal1 has no RPSQ"),
    ("routes_stack_no_rpv.itf", "via TopVia2 has no RPV"),
])
def test_bad_stack_fails(name, message):
    with pytest.raises(LucidbandError, match=message):
        spiral.read_stack(str(CASES / name))
