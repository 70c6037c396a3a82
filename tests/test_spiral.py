import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import dblquad

from cases import spiral_magic
from grover import grover_bar, grover_parallel
from lucidband import geometry, spiral
from lucidband.errors import LucidbandError
from lucidband.geometry import Segment
from lucidband.kit import kit_path

CASES = Path(__file__).parent / "cases"
MU0 = 4e-7 * math.pi
STAGE1 = geometry.Spiral(outer=350000, width=12000, space=5000, quarters=12, tap_q=8, lead=23000)


@pytest.fixture(scope="module")
def stage1():
    return spiral.build(STAGE1)


def bar(start, end, width=8000, layer=geometry.TOP2, part="a"):
    return Segment(start, end, width, layer, part)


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
    assert sum(overlaps.values()) <= sum(o.capacitance for o in stage1.overlaps + stage1.couplings)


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

    def renamed(capacitors):
        return tuple(replace(c, first=rename.get(c.first, c.first), second=rename.get(c.second, c.second))
                     for c in capacitors)

    swapped = replace(
        stage1, paths=stage1.paths[np.ix_(order, order)],
        ladders={"a": stage1.ladders["b"], "b": stage1.ladders["a"], "c": stage1.ladders["c"]},
        shunts=tuple(replace(s, node=rename.get(s.node, s.node)) for s in stage1.shunts),
        overlaps=renamed(stage1.overlaps), couplings=renamed(stage1.couplings))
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


# SIDEWALLS
WIDTH = spiral_magic.WIDTH


def within(expected, rel):
    # Capacitances are in farads, far below the default absolute tolerance of pytest.approx.
    return pytest.approx(expected, rel=rel, abs=0)


def exactly(expected):
    return within(expected, 1e-9)


def kit_rules():
    """Typical capacitance rules and the side halo of the kit's Magic extraction rules."""
    rules, active = {}, True
    for line in kit_path("libs.tech", "magic", "ihp-sg13g2-extract.tech").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "variants":
            active = words[1] == "*" or "()" in words[1].split(",")
        elif words[0] == "sidehalo":
            rules["sidehalo"] = float(words[1])
        elif active and words[0] in ("defaultsidewall", "defaultareacap", "defaultperimeter"):
            rules[(words[0], words[2])] = tuple(float(word) for word in words[3:])
    return rules


def test_sidewall_constants_are_the_kit_rules():
    rules = kit_rules()
    for layer, plane in ((geometry.TOP2, "metal7"), (geometry.TOP1, "metal6")):
        scale, offset = rules[("defaultsidewall", plane)]
        assert spiral.SIDEWALL[layer] == exactly((scale * 1e-18, offset * 1e-6))
        assert spiral.AREA_CAP[layer] == exactly(rules[("defaultareacap", plane)][0] * 1e-6)
        assert spiral.FRINGE[layer] == exactly(rules[("defaultperimeter", plane)][0] * 1e-12)
    assert spiral.SIDE_HALO == exactly(rules["sidehalo"] * 1e-6)


def facing(segments):
    return sorted((index, other, round(gap), round(start), round(end))
                  for index, other, gap, start, end in spiral.facing_runs(segments))


def test_facing_lines_in_either_drawing_direction():
    forward = spiral_magic.parallel_lines(5000, 2)
    backward = [forward[0], replace(forward[1], start=forward[1].end, end=forward[1].start)]
    whole = [(0, 1, 5000, 0, 1000000), (1, 0, 5000, 0, 1000000)]
    assert facing(forward) == whole
    assert facing(backward) == whole


def test_facing_run_is_the_overlap_of_the_edges():
    first, second = spiral_magic.parallel_lines(5000, 2)
    shifted = replace(second, start=(300000, second.start[1]), end=(1300000, second.end[1]))
    assert facing([first, shifted]) == [(0, 1, 5000, 300000, 1000000), (1, 0, 5000, 0, 700000)]


def test_side_halo_limit():
    assert facing(spiral_magic.parallel_lines(7995, 2)) == [(0, 1, 7995, 0, 1000000), (1, 0, 7995, 0, 1000000)]
    assert facing(spiral_magic.parallel_lines(8000, 2)) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_edge_hides_the_ones_behind(reverse):
    # Narrow lines 2 um apart: the far line lies 6 um from the first, inside the halo, and is
    # seen only where the middle line, half as long, leaves the first line open.
    near_line, middle, far_line = spiral_magic.parallel_lines(2000, 3, width=2000)
    middle = replace(middle, end=(500000, middle.end[1]))
    segments = [far_line, middle, near_line] if reverse else [near_line, middle, far_line]
    first, far = (2, 0) if reverse else (0, 2)
    seen = [run for run in facing(segments) if run[0] == first]
    assert seen == sorted([(first, 1, 2000, 0, 500000), (first, far, 6000, 500000, 1000000)])


def test_mitred_edges():
    def extents(turn_end):
        segments = [bar((0, 0), (100000, 0), WIDTH), bar((100000, 0), turn_end, WIDTH)]
        return {normal: (start, end) for index, normal, start, end in spiral.side_edges(segments) if index == 0}

    square = extents((100000, 100000))
    assert square[(0.0, 1.0)] == pytest.approx((0, 94000))
    assert square[(0.0, -1.0)] == pytest.approx((0, 106000))
    slanted = extents((200000, 100000))
    inset = 6000 * math.tan(math.pi / 8)
    assert slanted[(0.0, 1.0)] == pytest.approx((0, 100000 - inset))
    assert slanted[(0.0, -1.0)] == pytest.approx((0, 100000 + inset))


def test_edges_run_past_a_via():
    segments = [bar((0, 0), (100000, 0), WIDTH), bar((100000, 0), (100000, -50000), WIDTH, geometry.TOP1, "lead_a")]
    ends = {(index, normal): (start, end) for index, normal, start, end in spiral.side_edges(segments)}
    assert ends[(0, (0.0, 1.0))] == pytest.approx((0, 106000))
    assert ends[(1, (1.0, 0.0))] == pytest.approx((-6000, 50000))


def test_shielded_fringe_and_coupling_of_two_lines():
    to_substrate, sidewalls = spiral.segment_capacitances(spiral_magic.parallel_lines(5000, 2))
    alone, _ = spiral.segment_capacitances(spiral_magic.parallel_lines(5000, 1))
    kept = 2 / math.pi * math.atan(0.02 * 3.233 * 5)
    assert alone[0] - to_substrate[0] == exactly(1000 * 31.175e-18 * (1 - kept))
    assert sum(value for _, _, value, _, _ in sidewalls) == exactly(1000 * 227.323e-18 / (5 + 1.893))


def test_coupling_within_a_path_is_its_energy_across_the_ends():
    # A hairpin on path a: arms of 1000 um whose facing edges run 994 um, mitred at the bend.
    arm, pitch = 1000000, WIDTH + 5000
    hairpin = [bar((0, 0), (arm, 0), WIDTH), bar((arm, 0), (arm, pitch), WIDTH), bar((arm, pitch), (0, pitch), WIDTH)]
    _, _, couplings = spiral.capacitances(hairpin)
    total, middle = 2 * arm + pitch, 994000 / 2
    before, after = middle / total, (arm + pitch + arm - middle) / total
    expected = 994 * 227.323e-18 / (5 + 1.893) * (after - before) ** 2
    assert [(c.first, c.second) for c in couplings] == [("LA", "T")]
    assert couplings[0].capacitance == exactly(expected)


def test_coupling_between_paths_is_shared_among_their_ends():
    first, second = spiral_magic.parallel_lines(5000, 2)
    _, _, couplings = spiral.capacitances([first, replace(second, part="b")])
    whole = 1000 * 227.323e-18 / (5 + 1.893)
    found = {(c.first, c.second): c.capacitance for c in couplings}
    assert found == exactly({("LA", "LB"): whole / 4, ("LA", "T"): whole / 4, ("LB", "T"): whole / 4})


def test_sidewalls_of_a_bad_segment_fail():
    with pytest.raises(LucidbandError, match="'Metal5', not on TopMetal2 or TopMetal1"):
        spiral.segment_capacitances([bar((0, 0), (100000, 0), layer="Metal5")])


# MAGIC COMPARISONS
# Magic runs here on the kit's magicrc, each run under a second.
MAGIC_LINES = {"two_2um": (2000, 2), "two_5um": (5000, 2), "two_7p99um": (7990, 2), "two_8um": (8000, 2),
               "three_5um": (5000, 3)}


@pytest.fixture(scope="module")
def magic_lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic_lines")
    cases = {name: spiral_magic.parallel_lines(space, count) for name, (space, count) in MAGIC_LINES.items()}
    gds = spiral_magic.write_lines(folder / "lines.gds", "lines", cases)
    return cases, spiral_magic.capacitances(gds, "lines", folder)


@pytest.mark.parametrize("name", MAGIC_LINES)
def test_lines_match_magic(magic_lines, name):
    cases, (magic_substrate, magic_between) = magic_lines
    to_substrate, sidewalls = spiral.segment_capacitances(cases[name])
    for index, value in enumerate(to_substrate):
        assert value == within(magic_substrate[f"{name}_{index}"], 0.10)
    between = {}
    for index, other, value, _, _ in sidewalls:
        nets = tuple(sorted((f"{name}_{index}", f"{name}_{other}")))
        between[nets] = between.get(nets, 0.0) + value
    expected = {nets: value for nets, value in magic_between.items() if nets[0].startswith(name + "_")}
    assert between == within(expected, 0.10)


@pytest.fixture(scope="module")
def magic_spiral(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic_spiral")
    gds = spiral_magic.write_spiral_metal(folder / "coil.gds", "coil", STAGE1)
    to_substrate, _ = spiral_magic.capacitances(gds, "coil", folder)
    assert list(to_substrate) == ["coil"]
    return to_substrate["coil"]


def spiral_to_substrate(shape):
    return sum(shunt.cox for shunt in spiral.build(shape).shunts)


@pytest.mark.xfail(strict=False, reason="Magic 8.3 neither shields nor couples 45 degree edges and keeps their "
                   "whole fringe, while the model shields every facing edge; the model's 222 fF is 20% below "
                   "Magic's 279 fF")
def test_spiral_matches_magic(magic_spiral):
    assert spiral_to_substrate(STAGE1) == within(magic_spiral, 0.15)


def test_spiral_matches_magic_with_straight_edges_shielded_alone(magic_spiral, monkeypatch):
    every_run = spiral.facing_runs
    monkeypatch.setattr(spiral, "facing_runs", lambda segments: [
        run for run in every_run(segments) if 0 in segments[run[0]].direction])
    assert spiral_to_substrate(STAGE1) == within(magic_spiral, 0.05)


def test_magic_comparison_without_magic_fails(tmp_path, monkeypatch):
    gds = spiral_magic.write_lines(tmp_path / "lines.gds", "lines", {"one": spiral_magic.parallel_lines(5000, 1)})
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LucidbandError, match="tool 'magic' is not on PATH"):
        spiral_magic.capacitances(gds, "lines", tmp_path)


def test_garbled_magic_netlist_fails():
    with pytest.raises(LucidbandError, match="unreadable capacitor"):
        spiral_magic.read_capacitors("C0 n0 sub lots\n")
    with pytest.raises(LucidbandError, match="no capacitance to the substrate"):
        spiral_magic.read_capacitors("* empty\n")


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
    (bar((0, 0), (100000, 0), layer="GatPoly"), "'GatPoly', not on TopMetal2 or TopMetal1 or Metal5"),
    (bar((0, 0), (100000, 50000)), "not at 0, 45 or 90 degrees"),
    (bar((0, 0), (100000, 0), part="lead_d"), "part 'lead_d'"),
    (bar((0, 0), (100000, 0), width=0), "width 0 nm"),
])
def test_bad_segment_fails(segment, message):
    with pytest.raises(LucidbandError, match=message):
        spiral.partial_inductances([bar((0, 20000), (100000, 20000)), segment])


def test_spiral_segment_below_the_top_metals_fails():
    with pytest.raises(LucidbandError, match="'Metal5', not on TopMetal2 or TopMetal1"):
        spiral.check_segments([bar((0, 0), (100000, 0), layer="Metal5")])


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
    assert "L_a 2.6" in printed and "winding: Greenhouse" in printed and "sidewall LA-T" in printed


def test_command_without_a_geometry_fails():
    with pytest.raises(LucidbandError, match="give --width --space --quarters --tap"):
        spiral.main(["--outer", "400"])


# COUPLING BETWEEN SPIRALS
def three_bars(x0, sign=1):
    """A spiral cut down to one bar on each path: a and b side by side, c between them."""
    return [bar((x0, 0), (x0, sign * 200000), part="a"), bar((x0 + 30000, sign * 200000), (x0 + 30000, 0), part="b"),
            bar((x0 + 15000, 0), (x0 + 15000, -40000), part="lead_c")]


@pytest.mark.parametrize("sign", [1, -1])
def test_couplings_are_the_port_mutuals_over_the_port_inductances(sign):
    first, second = three_bars(0), three_bars(150000, sign)
    matrix = spiral.partial_inductances(first + second)
    signs = np.concatenate([spiral.path_signs(first), spiral.path_signs(second)])

    def port(offset, vector):
        weights = np.zeros(len(first) + len(second))
        for index in range(3):
            weights[offset + index] = signs[offset + index] @ np.array(vector)
        return weights

    a_first, b_second = port(0, (1, 0, 1)), port(3, (0, 1, 1))
    written = (a_first @ matrix @ b_second) / math.sqrt((a_first @ matrix @ a_first) * (b_second @ matrix @ b_second))
    found = spiral.couplings({"first": first, "second": second})
    assert found[("first", "a", "second", "b")] == pytest.approx(written, rel=1e-9)
    assert len(found) == 9


def test_couplings_follow_the_current_and_fall_with_distance():
    near = spiral.couplings({"first": three_bars(0), "second": three_bars(150000)})
    far = spiral.couplings({"first": three_bars(0), "second": three_bars(600000)})
    turned = spiral.couplings({"first": three_bars(0), "second": three_bars(150000, -1)})
    key = ("first", "a", "second", "a")
    assert near[key] > far[key] > 0 > turned[key]
