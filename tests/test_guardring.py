import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lucidband import guardring, layers
from lucidband.errors import LucidbandError
from cases import guard_ring_cases as cases

ROOT = Path(__file__).parents[1]


def run(layout, tmp_path, **options):
    return guardring.check(cases.write(layout, tmp_path / "case.gds"), **options)


def coordinates(finding):
    return [float(value) for value in re.findall(r"-?\d+\.\d{3}", finding)]


# GENERATOR
def test_cases_stay_on_grid():
    for layout in (cases.clean(), cases.gapped(5), cases.gapped(-500), cases.stray(19995), cases.metal2_label(), cases.hierarchy(),
                   cases.spiral(shift=5), cases.spiral(underpass=True), cases.mim(cut=-415), cases.mim("plus", cut=1000)):
        for cell in layout.each_cell():
            for index in layout.layer_indexes():
                for shape in cell.shapes(index).each():
                    points = [shape.text_pos] if shape.is_text() else list(shape.polygon.each_point_hull())
                    assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in points)


# CLEAN RINGS
@pytest.mark.parametrize("fingers", [1, 4, 8])
def test_clean_ring_passes(tmp_path, fingers):
    assert run(cases.clean(fingers=fingers), tmp_path) == []


def test_net_name_ignores_case(tmp_path):
    assert run(cases.clean(label="VSS"), tmp_path) == []


def test_label_through_metal2_passes(tmp_path):
    assert run(cases.metal2_label(), tmp_path) == []


def test_hierarchy_is_flattened(tmp_path):
    assert run(cases.hierarchy(), tmp_path, cell="top") == []


# RING CLOSURE
@pytest.mark.parametrize("gap", [0, -500])
def test_abutting_or_overlapping_pieces_close_the_ring(tmp_path, gap):
    assert run(cases.gapped(gap), tmp_path) == []


@pytest.mark.parametrize("gap", [5, 500])
def test_gap_in_ring_fails(tmp_path, gap):
    findings = run(cases.gapped(gap), tmp_path)
    assert any("no closed substrate-tie ring" in finding for finding in findings)


def test_missing_ring_fails(tmp_path):
    findings = run(cases.no_ring(), tmp_path)
    assert len(findings) == 1
    assert findings[0].startswith("nmos at (1.235, 1.000) um")


# RING NET
def test_ring_on_other_net_fails(tmp_path):
    findings = run(cases.clean(label="gnd2"), tmp_path)
    assert len(findings) == 1 and "is on gnd2, not on vss" in findings[0]


def test_other_net_passes_when_asked_for(tmp_path):
    assert run(cases.clean(label="gnd2"), tmp_path, net="gnd2") == []


def test_ring_shorted_to_other_net_fails(tmp_path):
    findings = run(cases.shorted(), tmp_path)
    assert len(findings) == 1 and "shorts vss to gnd2" in findings[0]


def test_unlabelled_ring_fails(tmp_path):
    findings = run(cases.unlabelled(), tmp_path)
    assert len(findings) == 1 and "reaches no net label" in findings[0]


def test_ring_without_contacts_fails(tmp_path):
    findings = run(cases.uncontacted(), tmp_path)
    assert len(findings) == 1 and "reaches no net label" in findings[0]


# DEVICES BESIDE THE RING
SPIRAL_METALS = [pytest.param(layers.TOPMETAL1, id="topmetal1"), pytest.param(layers.TOPMETAL2, id="topmetal2")]


@pytest.mark.parametrize("metal", SPIRAL_METALS)
def test_spiral_inside_marker_is_no_short(tmp_path, metal):
    assert run(cases.spiral(metal), tmp_path) == []


@pytest.mark.parametrize("metal", SPIRAL_METALS)
def test_spiral_without_marker_is_a_short(tmp_path, metal):
    findings = run(cases.spiral(metal, marker=False), tmp_path)
    assert len(findings) == 1 and findings[0].endswith("shorts vss to out")


def test_spiral_metal_left_outside_marker_is_a_short(tmp_path):
    findings = run(cases.spiral(shift=5), tmp_path)
    assert len(findings) == 1 and findings[0].endswith("shorts vss to out")


@pytest.mark.parametrize("metal", SPIRAL_METALS)
def test_metal5_under_spiral_is_a_short(tmp_path, metal):
    # Only the two top metals are cut inside the marker, as in the kit's LVS deck.
    findings = run(cases.spiral(metal, underpass=True), tmp_path)
    assert len(findings) == 1 and findings[0].endswith("shorts vss to out")


@pytest.mark.parametrize("plate", ["minus", "plus"])
def test_mim_plates_are_not_joined(tmp_path, plate):
    assert run(cases.mim(plate), tmp_path) == []


@pytest.mark.parametrize("plate", ["minus", "plus"])
@pytest.mark.parametrize("cut, short", [(-420, False), (-415, True), (1000, True)])
def test_mim_plates_joined_by_metal(tmp_path, plate, cut, short):
    # A TopVia1 wholly over the dielectric is part of the top plate, any part of it off the
    # dielectric joins Metal5 to TopMetal1.
    findings = run(cases.mim(plate, cut=cut), tmp_path)
    if short:
        assert len(findings) == 1 and findings[0].endswith("shorts vss to out")
    else:
        assert findings == []


@pytest.fixture(scope="module")
def stage1_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage1")
    result = subprocess.run([sys.executable, "-m", "lucidband.layout", "--out", str(folder), "stage1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "stage1.gds"


def test_stage1_rings_are_clean(stage1_gds):
    assert guardring.check(stage1_gds, cell="stage1") == []


# OTHER TIES NEAR A GATE
@pytest.mark.parametrize("distance, near", [
    (10000, True),
    (19900, True),
    (19995, True),
    (20000, False),
    (20100, False),
    (25000, False),
])
def test_stray_tie_distance(tmp_path, distance, near):
    findings = run(cases.stray(distance), tmp_path)
    if near:
        assert len(findings) == 1 and f"is {distance / 1000:.3f} um from the gate" in findings[0]
    else:
        assert findings == []


@pytest.mark.parametrize("offset, near", [(14000, True), (14500, False)])
def test_stray_tie_distance_is_euclidean(tmp_path, offset, near):
    # 14.0 um on each axis is 19.799 um away, 14.5 um is 20.506 um away.
    findings = run(cases.stray(offset, offset), tmp_path)
    assert bool(findings) == near


# TWO DEVICES
@pytest.mark.parametrize("ringed_first", [True, False])
@pytest.mark.parametrize("ringed_left", [True, False])
def test_one_of_two_devices_without_ring_fails(tmp_path, ringed_first, ringed_left):
    findings = run(cases.two_devices(ringed_first, ringed_left), tmp_path)
    assert len(findings) == 1
    bare_x = 1.235 if not ringed_left else 61.235
    assert findings[0].startswith("nmos at") and coordinates(findings[0])[0] == pytest.approx(bare_x)


# BAD INPUT
def test_no_mos_fails(tmp_path):
    findings = run(cases.no_mos(), tmp_path)
    assert len(findings) == 1 and "no MOS gate" in findings[0]


def test_missing_file_raises(tmp_path):
    with pytest.raises(LucidbandError, match="does not exist"):
        guardring.check(tmp_path / "absent.gds")


def test_garbled_file_raises(tmp_path):
    with pytest.raises(LucidbandError, match="not a GDS stream"):
        guardring.check(cases.garbled(tmp_path / "garbled.gds"))


def test_truncated_file_raises(tmp_path):
    with pytest.raises(LucidbandError, match="garbled GDS"):
        guardring.check(cases.truncated(tmp_path / "truncated.gds"))


def test_folder_raises(tmp_path):
    with pytest.raises(LucidbandError, match="does not exist"):
        guardring.check(tmp_path)


def test_unknown_cell_raises(tmp_path):
    with pytest.raises(LucidbandError, match="no cell named nocell"):
        run(cases.clean(), tmp_path, cell="nocell")


def test_empty_layout_raises(tmp_path):
    layout = db.Layout()
    layout.dbu = layers.DBU_UM
    with pytest.raises(LucidbandError, match="no top cell"):
        run(layout, tmp_path)


def test_two_top_cells_need_a_name(tmp_path):
    path = cases.write(cases.two_tops(), tmp_path / "tops.gds")
    with pytest.raises(LucidbandError, match="2 top cells"):
        guardring.check(path)
    assert guardring.check(path, cell="second") == []


# COMMAND LINE
def test_main_exit_codes(tmp_path, capsys):
    good = cases.write(cases.clean(), tmp_path / "good.gds")
    bad = cases.write(cases.no_ring(), tmp_path / "bad.gds")
    assert guardring.main([str(good), "--cell", "top"]) == 0
    assert guardring.main([str(bad)]) == 1
    assert "no closed substrate-tie ring" in capsys.readouterr().out
    assert guardring.main([str(tmp_path / "absent.gds")]) == 2
    assert "does not exist" in capsys.readouterr().err
