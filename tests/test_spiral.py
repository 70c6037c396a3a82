import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import dblquad

from lucidband import geometry, spiral
from lucidband.errors import LucidbandError
from lucidband.geometry import Segment

CASES = Path(__file__).parent / "cases"
MU0 = 4e-7 * math.pi
STAGE1 = geometry.Spiral(outer=350000, width=12000, space=5000, quarters=12, tap_q=8, lead=23000)


@pytest.fixture(scope="module")
def stage1():
    return spiral.build(STAGE1)


def bar(start, end, width=8000, layer=geometry.TOP2, part="a"):
    return Segment(start, end, width, layer, part)


# GROVER'S FORMULAS
# Lengths in cm and inductance in uH, as Grover writes them.
def grover_bar(length_um, width_um, thickness_um):
    l, size = length_um * 1e-4, (width_um + thickness_um) * 1e-4
    return 0.002 * l * (math.log(2 * l / size) + 0.5 + 0.2235 * size / l) * 1e-6


def grover_parallel(length_um, distance_um):
    l, d = length_um * 1e-4, distance_um * 1e-4
    shape = math.log(l / d + math.sqrt(1 + l ** 2 / d ** 2)) - math.sqrt(1 + d ** 2 / l ** 2) + d / l
    return 0.002 * l * shape * 1e-6


# PARTIAL INDUCTANCE
def test_bar_self_inductance_matches_grover():
    found = spiral.partial_inductances([bar((0, 0), (100000, 0))])[0, 0]
    assert found == pytest.approx(grover_bar(100, 8, 3), rel=0.01)


def test_parallel_mutual_matches_grover():
    found = spiral.partial_inductances([bar((0, 0), (200000, 0)), bar((0, 50000), (200000, 50000))])[0, 1]
    assert found == pytest.approx(grover_parallel(200, 50), rel=0.01)


def test_offset_parallel_mutual_matches_grover():
    # Filaments of 200 and 120 um, the second starting 30 um past the end of the first:
    # 2M = M(l + m + gap) + M(gap) - M(l + gap) - M(m + gap).
    found = spiral.partial_inductances([bar((0, 0), (200000, 0)), bar((230000, 60000), (350000, 60000))])[0, 1]
    expected = (grover_parallel(350, 60) + grover_parallel(30, 60) - grover_parallel(230, 60)
                - grover_parallel(150, 60)) / 2
    assert found == pytest.approx(expected, rel=0.01)


def test_opposed_bars_have_negative_mutual():
    forward = spiral.partial_inductances([bar((0, 0), (200000, 0)), bar((0, 50000), (200000, 50000))])[0, 1]
    backward = spiral.partial_inductances([bar((0, 0), (200000, 0)), bar((200000, 50000), (0, 50000))])[0, 1]
    assert backward == pytest.approx(-forward, rel=1e-12)


def test_slanted_mutual_matches_direct_integration():
    first, second = bar((0, 0), (100000, 0)), bar((100000, 0), (150000, 50000))
    found = spiral.partial_inductances([first, second])[0, 1]

    def inverse_distance(t, s):
        x1, y1 = 100e-6 * s, 0.0
        x2, y2 = 100e-6 + 50e-6 * t, 50e-6 * t
        return 1 / math.hypot(x1 - x2, y1 - y2)

    integral, _ = dblquad(inverse_distance, 0, 1, 0, 1, epsabs=1e-12, epsrel=1e-10)
    expected = MU0 / (4 * math.pi) * 100e-6 * 50e-6 * integral
    assert found == pytest.approx(expected, rel=1e-3)


def test_square_loop_matches_closed_form():
    # Round wire of radius r with uniform current: each side (mu0 a / 2 pi)(ln(2a/r) - 0.75),
    # opposite sides -(mu0 a / 2 pi)(asinh 1 - sqrt 2 + 1), which sums to (2 mu0 a / pi)(ln(a/r) - 0.524).
    # The often quoted 0.774 leaves out the wire's internal inductance, which the partial
    # inductances hold. A 3 um square bar has the geometric mean distance 0.2235 (w + t) of a
    # round wire of r = 0.2235 (w + t) exp(1/4).
    side, width = 200000, 3000
    corners = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    loop = [bar(corners[index], corners[index + 1], width) for index in range(4)]
    found = spiral.partial_inductances(loop).sum()
    radius = 0.2235 * (width + 3000) * 1e-9 * math.exp(0.25)
    a = side * 1e-9
    assert found == pytest.approx(2 * MU0 * a / math.pi * (math.log(a / radius) - 0.524), rel=0.02)
    assert found > 2 * MU0 * a / math.pi * (math.log(a / radius) - 0.774)


# RESISTANCE
def test_dc_resistance_of_a_simple_path():
    path = [bar((0, 0), (100000, 0)), bar((100000, 0), (100000, -40000), layer=geometry.TOP1, part="lead_a")]
    typical = 0.011 * 100 / 8 + 0.018 * 40 / 8
    assert spiral.dc_resistance(path) == pytest.approx(typical, rel=1e-12)
    hot = 1.32 * (0.011 * 100 / 8 * (1 + 3800e-6 * 58) + 0.018 * 40 / 8 * (1 + 3700e-6 * 58))
    assert spiral.dc_resistance(path, temp=85, rmetal=1.32) == pytest.approx(hot, rel=1e-12)


def test_via_resistance_counts_its_cuts():
    # 8 um square, 0.5 um enclosure: four 0.9 um cuts at 1.06 um fit each way.
    assert spiral.via_resistance(geometry.Via((0, 0), 8000)) == pytest.approx(1.1 / 16)
    with pytest.raises(LucidbandError, match="no TopVia2 fits"):
        spiral.via_resistance(geometry.Via((0, 0), 1500))


# SKIN EFFECT LADDER
def test_ladder_follows_the_slab():
    ladder = spiral.fit_ladder(1.0, 0.0, 0.0)
    omega = 2 * math.pi * spiral.FIT_FREQUENCIES
    metal = spiral.METALS[geometry.TOP2]
    resistance = ladder.excess(omega).real
    slab = spiral.slab_impedance(spiral.FIT_FREQUENCIES, metal).real
    assert np.max(np.abs(resistance / slab - 1)) < 0.02
    internal = MU0 * metal.thickness ** 2 / (3 * metal.resistivity)
    assert ladder.l1 + ladder.l2 < internal


def test_slab_resistance_is_near_yue_and_wong():
    metal = spiral.METALS[geometry.TOP2]
    slab = spiral.slab_impedance(np.array([5.5e9]), metal).real[0]
    assert slab == pytest.approx(spiral.skin_resistance(np.array([5.5e9]), metal)[0], rel=0.1)


def test_ladder_scales_with_temperature_and_rmetal():
    ladder = spiral.fit_ladder(1.0, 0.5, 0.1)
    hot = ladder.at(85, 1.32)
    share = 0.6 / 1.6
    scale = 1.32 * (1 + (3800e-6 * (1 - share) + 3700e-6 * share) * 58)
    assert hot.r0 == pytest.approx(1.6 * scale)
    assert hot.r1 / ladder.r1 == pytest.approx(scale)
    assert hot.l1 == ladder.l1


# STACK
def test_stack_gives_the_kit_overlap_capacitance():
    stack = spiral.read_stack()
    assert stack.bottom(geometry.TOP2) - stack.top(geometry.TOP1) == pytest.approx(2.8e-6)
    per_area = stack.per_area(stack.top(geometry.TOP1), stack.bottom(geometry.TOP2))
    assert per_area * 1e18 * 1e-12 == pytest.approx(13, rel=0.05)     # CATOPMET2, aF/um^2


def test_missing_stack_fails(tmp_path):
    with pytest.raises(LucidbandError, match="missing"):
        spiral.read_stack(str(tmp_path / "none.itf"))


def test_stack_without_topmetal2_fails():
    with pytest.raises(LucidbandError, match="no CONDUCTOR TopMetal2"):
        spiral.read_stack(str(CASES / "spiral_stack_no_topmetal2.itf"))


def test_garbled_stack_fails():
    with pytest.raises(LucidbandError, match="oxTopMetal1 has no thickness or permittivity"):
        spiral.read_stack(str(CASES / "spiral_stack_garbled.itf"))


# WHOLE SPIRAL
def test_mohan_matches_greenhouse(stage1):
    assert spiral.mohan(STAGE1) == pytest.approx(stage1.winding, rel=0.05)


def test_ports_couple_in_opposite_senses(stage1):
    assert stage1.mutual < 0
    assert -1 < stage1.k < 0
    assert stage1.n == pytest.approx(math.sqrt(stage1.l_a / stage1.l_b))


def test_low_frequency_impedance_is_the_dc_model(stage1):
    z_a, z_b = stage1.impedances([1e6], parasitics=False)
    omega = 2 * math.pi * 1e6
    ladders = stage1.ladders
    assert z_a[0].real == pytest.approx(ladders["a"].r0 + ladders["c"].r0, rel=1e-3)
    assert z_a[0].imag / omega == pytest.approx(stage1.l_a, rel=1e-3)
    assert z_b[0].imag / omega == pytest.approx(stage1.l_b, rel=1e-3)


def test_netlist_values_hold_every_element(stage1):
    values = spiral.netlist_values(STAGE1, temp=85, rmetal=1.32)
    assert values["self_resonance"] == min(values["self_resonance_a"], values["self_resonance_b"])
    assert list(values["library"]) == list(spiral.LIBRARY_ORDER)
    assert values["library"]["ra0"] == pytest.approx(stage1.ladders["a"].r0)
    assert values["ladders"]["a"].r0 == pytest.approx(stage1.ladders["a"].at(85, 1.32).r0)
    assert {shunt.node for shunt in values["shunts"]} == {"LA", "LB", "T", "LC"}
    line = spiral.instance_line("L1", ("la", "lc", "lb", "vss"), values["library"], 18e-6, 6e-6, 270e-6, 3)
    assert line.startswith("XL1 la lc lb vss inductor3 w=1.8e-05 s=6e-06 d=0.00027 nr_r=3 la=")
    assert "{" not in line and " l=" not in line


def test_terminal_capacitances(stage1):
    assert spiral.instance_values(STAGE1) == spiral.library_parameters(stage1)
    found = spiral.shunt_capacitances(STAGE1)
    assert set(found) == {"LA", "LB", "LC"}
    for shunt in stage1.shunts:
        if shunt.node == "LA":
            series = shunt.cox * shunt.csi / (shunt.cox + shunt.csi)
            assert series < found["LA"] < shunt.cox
    overlaps = spiral.overlap_capacitances(STAGE1)
    assert all(a != b and value > 0 for (a, b), value in overlaps.items())
    assert sum(overlaps.values()) <= sum(o.capacitance for o in stage1.overlaps)


# LIMITS
def test_winding_just_above_the_limit_fails():
    with pytest.raises(LucidbandError, match="port A winding of 4.004 nH"):
        spiral.check_limits(4.004e-9, 1e-9, 20e9, 20e9)
    with pytest.raises(LucidbandError, match="port B winding of 4.004 nH"):
        spiral.check_limits(1e-9, 4.004e-9, 20e9, 20e9)


def test_winding_just_below_the_limit_passes():
    assert spiral.check_limits(3.996e-9, 3.996e-9, 20e9, 20e9) == 20e9


def test_self_resonance_just_below_the_limit_fails():
    with pytest.raises(LucidbandError, match="below the 12 GHz limit"):
        spiral.check_limits(2e-9, 1e-9, 11.99e9, 30e9)


def test_self_resonance_just_above_the_limit_passes():
    assert spiral.check_limits(2e-9, 1e-9, 12.01e9, 30e9) == 12.01e9


def test_lowest_self_resonance_in_both_orders():
    with pytest.raises(LucidbandError, match="port A self-resonates at 11.90 GHz"):
        spiral.check_limits(2e-9, 1e-9, 11.9e9, 13e9)
    with pytest.raises(LucidbandError, match="port B self-resonates at 11.90 GHz"):
        spiral.check_limits(2e-9, 1e-9, 13e9, 11.9e9)


def test_lowest_q_in_both_orders():
    assert spiral.lowest_q(9.0, 12.0) == 9.0
    assert spiral.lowest_q(12.0, 9.0) == 9.0


def test_swapped_ports_swap_their_resonances(stage1):
    order = [1, 0, 2]
    rename = {"LA": "LB", "LB": "LA"}
    swapped = replace(
        stage1, paths=stage1.paths[np.ix_(order, order)],
        ladders={"a": stage1.ladders["b"], "b": stage1.ladders["a"], "c": stage1.ladders["c"]},
        shunts=tuple(replace(s, node=rename.get(s.node, s.node)) for s in stage1.shunts),
        overlaps=tuple(replace(o, first=rename.get(o.first, o.first), second=rename.get(o.second, o.second))
                       for o in stage1.overlaps))
    straight, crossed = stage1.self_resonance(), swapped.self_resonance()
    assert crossed["a"] == pytest.approx(straight["b"], rel=1e-6)
    assert crossed["b"] == pytest.approx(straight["a"], rel=1e-6)
    assert straight["a"] != pytest.approx(straight["b"], rel=1e-4)
    lowest = spiral.check_limits(stage1.l_a, stage1.l_b, straight["a"], straight["b"])
    assert spiral.check_limits(swapped.l_a, swapped.l_b, crossed["a"], crossed["b"]) == pytest.approx(lowest)


def test_spirals_either_side_of_the_winding_limit():
    # Outer sizes 1 um apart either side of L_a = 4 nH, found by bisection.
    def shape(outer_um):
        return geometry.Spiral(outer=outer_um * 1000, width=10000, space=5000, quarters=12, tap_q=8)

    low, high = 400, 500
    while high - low > 1:
        middle = (low + high) // 2
        if spiral.build(shape(middle)).l_a > spiral.MAX_WINDING:
            high = middle
        else:
            low = middle
    assert spiral.netlist_values(shape(low))["la"] <= spiral.MAX_WINDING
    with pytest.raises(LucidbandError, match="port A winding of 4.0"):
        spiral.netlist_values(shape(high))


# BAD GEOMETRY
@pytest.mark.parametrize("fields, message", [
    ({"quarters": 10}, "quarter turns"),
    ({"width": 8005}, "multiple of 10 nm"),
    ({"width": 8000, "space": 3000}, "TM2.bR"),
    ({"tap_q": 12}, "outside the ends"),
    ({"outer": 60000}, "inner turn"),
])
def test_bad_geometry_fails(fields, message):
    shape = replace(STAGE1, **{"width": 8000, "space": 5000, **fields})
    with pytest.raises(LucidbandError, match=message):
        spiral.build(shape)


@pytest.mark.parametrize("segment, message", [
    (bar((0, 0), (0, 0)), "zero length"),
    (bar((0, 0), (100000, 0), layer="Metal5"), "'Metal5', not on TopMetal2 or TopMetal1"),
    (bar((0, 0), (100000, 50000)), "not at 0, 45 or 90 degrees"),
    (bar((0, 0), (100000, 0), part="lead_d"), "part 'lead_d'"),
    (bar((0, 0), (100000, 0), width=0), "width 0 nm"),
])
def test_bad_segment_fails(segment, message):
    with pytest.raises(LucidbandError, match=message):
        spiral.partial_inductances([bar((0, 20000), (100000, 20000)), segment])


def test_no_segments_fail():
    with pytest.raises(LucidbandError, match="no segments"):
        spiral.check_segments([])


# LIBRARY PARAMETERS
def test_garbled_library_parameters_fail(stage1):
    good = spiral.library_parameters(stage1)
    assert spiral.check_library(good) < 0
    for name, value, message in (("la", -2e-9, "la = -2e-09 must be positive"), ("k", -1.2, "outside"),
                                 ("fb", 1.5, "outside 0 to 1"), ("rc1", float("nan"), "not a number")):
        with pytest.raises(LucidbandError, match=message):
            spiral.check_library({**good, name: value})
    with pytest.raises(LucidbandError, match="lack lb"):
        spiral.check_library({key: value for key, value in good.items() if key != "lb"})


# SEARCH
def test_search_is_bounded_and_deterministic():
    options = {"widths": (12000,), "extra_space": (0,), "quarters": (12,), "budget": 30, "max_outer": 350000}
    first, candidates, used = spiral.choose_transformer(**options)
    second, _, again = spiral.choose_transformer(**options)
    assert first == second and used == again and used <= 30
    assert abs(first.n / 2 - 1) <= 0.05 and abs(first.l_b / 0.7e-9 - 1) <= 0.05
    assert first.straight_tap and first.resonance >= spiral.MIN_SELF_RESONANCE
    assert first.q == max(c.q for c in candidates if c.straight_tap)


def test_search_with_no_fit_fails():
    with pytest.raises(LucidbandError, match="no stage 1 transformer"):
        spiral.choose_transformer(widths=(16000,), extra_space=(0,), quarters=(12,), budget=1)


def test_best_candidate_in_both_orders():
    def candidate(q_a, q_b, straight=True):
        return spiral.Candidate(STAGE1, 2.8e-9, 0.7e-9, -0.5, 2.0, q_a, q_b, 20e9, straight)

    higher, lower, bent = candidate(14, 11), candidate(15, 9), candidate(20, 18, straight=False)
    assert spiral.pick([higher, lower, bent]) == higher
    assert spiral.pick([bent, lower, higher]) == higher


# COMMAND
def test_command_prints_the_model(capsys):
    assert spiral.main(["--outer", "350", "--width", "12", "--space", "5", "--quarters", "12", "--tap", "8", "--lead", "23"]) == 0
    printed = capsys.readouterr().out
    assert "L_a 2.6" in printed and "winding: Greenhouse" in printed


def test_command_without_a_geometry_fails():
    with pytest.raises(LucidbandError, match="give --width --space --quarters --tap"):
        spiral.main(["--outer", "400"])
