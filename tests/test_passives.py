import dataclasses
import math
import re
from pathlib import Path

import pytest

from lucidband import geometry, passives, size, spec
from lucidband.errors import LucidbandError

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/yin.sp"
COMMITTED_PARAMS = ROOT / "design/ifamp.params.sp"
DEFINED_ELSEWHERE = {"vdd", "rmetal", "iplan"}    # by the bench or by signoff

# KIT CAP_CMIM
# The cap_wcs and cap_bcs sections of the kit's cornerCAP.lib set the area density to 1.1 and 0.9
# times 1.5 fF/um2. The sidewall density (CJSW of cmim_core, 40 aF/um) and the 55 mohm series
# resistor are the same at every corner. The temperature terms of cmim_core stay below 0.03% at
# 85 and -40 C, so the hand figures leave them out.
KIT_AREA = 1.5e-15     # F/um2
KIT_EDGE = 40e-18      # F/um
CORNER_AREA = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in spec.corners()}


@pytest.fixture(scope="module")
def probe_parts():
    return [passives.Mim("C30", 30.0, 30.0), passives.Rppd("R40", 40.0, 0.5)]


@pytest.fixture(scope="module")
def read(corners, probe_parts, tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    return {name: passives.characterise(probe_parts, corners[name], folder / name) for name in corners}


@pytest.fixture(scope="module")
def stage_input(corners, tmp_path_factory):
    return size.size_input(corners["tt"], tmp_path_factory.mktemp("size_input"))


def hand_mim(w_um, l_um, cap_corner):
    return KIT_AREA * CORNER_AREA[cap_corner] * w_um * l_um + KIT_EDGE * 2 * (w_um + l_um)


# MIM AND RPPD AT THE CORNERS
def test_mim_at_tt_matches_the_hand_figure(read):
    mim = read["tt"]["C30"]
    assert mim.capacitance == pytest.approx(hand_mim(30, 30, "typ"), rel=0.005)
    assert mim.capacitance == pytest.approx(passives.mim_capacitance(30, 30) * 1e-12, rel=0.005)
    assert mim.resistance == pytest.approx(0.055, rel=0.005)


@pytest.mark.parametrize("name, cap_corner, ratio", [("ss_hot", "wcs", 1.1), ("ff_cold", "bcs", 0.9)])
def test_mim_follows_the_cap_corner(read, corners, name, cap_corner, ratio):
    assert corners[name].cap == cap_corner
    mim = read[name]["C30"]
    assert mim.capacitance == pytest.approx(hand_mim(30, 30, cap_corner), rel=0.005)
    assert mim.capacitance / read["tt"]["C30"].capacitance == pytest.approx(ratio, rel=0.005)


def test_rppd_at_tt_matches_the_typical_figure(read):
    assert read["tt"]["R40"].resistance == pytest.approx(passives.rppd_resistance(40, 0.5), rel=0.02)


# CORNERS THE KIT LACKS
@pytest.mark.parametrize("field", ["res", "cap"])
def test_library_corner_the_kit_lacks_is_refused(corners, probe_parts, field, tmp_path):
    garbled = dataclasses.replace(corners["tt"], **{field: "nokit"})
    with pytest.raises(LucidbandError, match="nokit"):
        passives.characterise(probe_parts, garbled, tmp_path / "run")


def test_process_corner_the_kit_lacks_is_refused(corners, probe_parts, tmp_path):
    garbled = dataclasses.replace(corners["tt"], process="nokit")
    with pytest.raises(LucidbandError, match="nokit"):
        passives.characterise(probe_parts, garbled, tmp_path / "run")


@pytest.mark.parametrize("second", ["C30", "c30"])
def test_repeated_part_names_are_refused(corners, second, tmp_path):
    parts = [passives.Mim("C30", 30.0, 30.0), passives.Rppd(second, 40.0, 0.5)]
    with pytest.raises(LucidbandError, match="repeat"):
        passives.characterise(parts, corners["tt"], tmp_path / "run")
    assert not (tmp_path / "run").exists()


# MIM SIZING LIMITS
@pytest.mark.parametrize("value", [0.0, -1.5, math.nan, math.inf])
def test_square_mim_refuses_a_value_that_is_no_capacitance(value):
    with pytest.raises(LucidbandError, match="positive"):
        passives.square_mim("CIN", value)


def grid_tolerance(side_um):
    return (2 * passives.MIM_AREA * side_um + 4 * passives.MIM_EDGE) * passives.GRID_UM / 2


@pytest.mark.parametrize("capacitance", [0.1, 5.0])
def test_square_mim_meets_its_target_within_the_grid(capacitance):
    mim = passives.square_mim("CB", capacitance)
    assert mim.w_um == mim.l_um
    assert passives.mim_capacitance(mim.w_um, mim.l_um) == pytest.approx(capacitance,
                                                                         abs=grid_tolerance(mim.w_um))


def test_square_mim_one_grid_step_under_the_area_limit():
    side = 75.0 - passives.GRID_UM
    mim = passives.square_mim("CB", passives.mim_capacitance(side, side))
    assert mim.w_um * mim.l_um <= passives.MIM_MAX_AREA


def test_square_mim_one_grid_step_over_the_area_limit():
    side = 75.0 + passives.GRID_UM
    with pytest.raises(LucidbandError, match="5625"):
        passives.square_mim("CB", passives.mim_capacitance(side, side))


def test_square_mim_at_the_side_limit():
    mim = passives.square_mim("CIN", passives.mim_capacitance(7.0, 7.0))
    assert mim.w_um >= passives.MIM_MIN_SIDE


def test_square_mim_one_grid_step_under_the_side_limit():
    side = 7.0 - passives.GRID_UM
    with pytest.raises(LucidbandError, match="side"):
        passives.square_mim("CIN", passives.mim_capacitance(side, side))


# RPPD SIZING LIMITS
def test_rppd_of_width_needs_more_than_its_ends():
    ends = 2 * passives.RPPD_END / 1.0
    assert passives.rppd_of_width("RBIAS", ends * 1.01, 1.0).l_um > 0
    for value in (ends, ends * 0.99, 0.0, -5000.0, math.nan):
        with pytest.raises(LucidbandError, match="ends"):
            passives.rppd_of_width("RBIAS", value, 1.0)


def test_rppd_sizes_meet_their_typical_figures():
    wide = passives.rppd_of_length("RS", 5.0, 0.5)
    long = passives.rppd_of_width("RBIAS", 5000.0, 1.0)
    assert passives.rppd_resistance(wide.w_um, wide.l_um) == pytest.approx(5.0, rel=0.001)
    assert passives.rppd_resistance(long.w_um, long.l_um) == pytest.approx(5000.0, rel=0.001)


@pytest.mark.parametrize("value", [0.0, -5.0, math.nan])
def test_rppd_of_length_refuses_a_value_that_is_no_resistance(value):
    with pytest.raises(LucidbandError, match="positive"):
        passives.rppd_of_length("RS", value, 0.5)


# STAGE 1 INPUT SIZES
def test_input_sizes_meet_their_targets_at_tt(stage_input, corners, tmp_path):
    parts = [passives.Mim(name, stage_input[f"{name.lower()}_w_um"], stage_input[f"{name.lower()}_l_um"])
             for name in ("CIN", "CB")]
    parts += [passives.Rppd(name, stage_input[f"{name.lower()}_w_um"], stage_input[f"{name.lower()}_l_um"])
              for name in ("RS", "RBIAS")]
    values = passives.characterise(parts, corners["tt"], tmp_path / "check")
    assert values["CIN"].capacitance == pytest.approx(size.CIN_PF * 1e-12, rel=0.01)
    assert values["CB"].capacitance == pytest.approx(size.CB_PF * 1e-12, rel=0.01)
    assert values["RS"].resistance == pytest.approx(size.RS_OHM, rel=0.01)
    assert values["RBIAS"].resistance == pytest.approx(size.RBIAS_OHM, rel=0.01)


def test_input_mims_fit_the_kit_area(stage_input):
    for name in ("cin", "cb"):
        assert stage_input[f"{name}_w_um"] * stage_input[f"{name}_l_um"] <= passives.MIM_MAX_AREA, name
        assert stage_input[f"{name}_w_um"] >= passives.MIM_MIN_SIDE, name


# DRAIN LOAD
@pytest.fixture(scope="module")
def drain():
    return size.spiral_table(geometry.Symmetric(outer=500000, width=12000, space=5000, lead=20000))


def test_drain_table_keys_and_deck_values(drain):
    for key in ("outer_um", "width_um", "space_um", "lead_um", "w_um", "s_um", "d_um", "nr_r", "model"):
        assert key in drain, key
    for key in ("w_um", "s_um", "d_um", "nr_r"):
        assert drain[key] > 0, key
    assert isinstance(drain["nr_r"], int) and not isinstance(drain["nr_r"], bool)


# BENCH PARAMETERS
def used_by_bench():
    text = BENCH.read_text()
    used = set()
    for expression in re.findall(r"\{([^}]*)\}", text):
        used.update(re.findall(r"\b[A-Za-z_]\w*", expression))
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for expression in re.findall(r"=\s*([^=\s]+)", line):
                used.update(re.findall(r"\b[A-Za-z_]\w*", expression))
    return {name.lower() for name in used} - DEFINED_ELSEWHERE


def defined_by(text):
    names = set()
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            names.update(name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", line))
    return names


def test_bench_parameters_are_parsed():
    used = used_by_bench()
    assert {"cin_w", "cin_l", "next_c", "next_r", "stage1_id"} <= used


def test_rendered_parameters_cover_the_bench(stage_input, drain):
    rendered = size.render_params({"id_ma": 2.373}, stage_input, drain | {"next_c_pf": 2.0, "next_r_ohm": 113.0, "tune_pf": 0.1})
    missing = used_by_bench() - defined_by(rendered)
    assert not missing, f"render_params leaves out {sorted(missing)}"


def test_committed_parameters_cover_the_bench():
    missing = used_by_bench() - defined_by(COMMITTED_PARAMS.read_text())
    assert not missing, f"design/ifamp.params.sp leaves out {sorted(missing)}"
