import json
import shutil
from pathlib import Path

import pytest

from lucidband import devices, ngspice, spec
from lucidband.errors import LucidbandError

CASES = Path(__file__).parent / "cases"


def corner(name):
    return next(row for row in spec.corners() if row.name == name)


@pytest.fixture(scope="module")
def typical():
    table, _ = devices.ensure_table("sg13_lv_nmos", corner("tt"))
    return table


# SEPARATE DECK
# Id from the drain current, gm from a 10 mV step of Vgs and Cgg from the gate current
# of a 1 MHz AC drive, so the check does not rest on the operating-point names.
CHECK_DECK = """* {device} check at |Vgs| 0.6 V and |Vds| 0.6 V
.lib cornerMOSlv.lib mos_tt
.temp 27
.options reltol=1e-6 abstol=1e-15
Vgate g 0 dc {gate} ac 1
Vdrain d 0 dc {gate}
XM1 d g 0 0 {device} w={w}u l=0.13u {layout}
.control
dc Vgate {low} {high} {step}
let drain = abs(i(Vdrain))
let check_id = drain[1]
let check_gm = abs(drain[2] - drain[0]) / 0.01
print check_id check_gm
ac lin 1 1e6 1e6
let check_cgg = -imag(i(Vgate)) / (2 * pi * 1e6)
print check_cgg
.endc
.end
"""


@pytest.mark.parametrize("device, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_table_point_matches_separate_deck(device, sign, tmp_path):
    table, _ = devices.ensure_table(device, corner("tt"))
    deck = CHECK_DECK.format(device=device, gate=f"{0.6 * sign:g}", low=f"{0.595 * sign:g}",
                             high=f"{0.605 * sign:g}", step=f"{0.005 * sign:g}",
                             w=f"{devices.REFERENCE_W_UM:g}", layout=devices.REFERENCE_LAYOUT)
    found = ngspice.run(deck, tmp_path / "check")
    point = table.at(0.6, 0.6)
    assert point["id"] == pytest.approx(found["check_id"], rel=0.02)
    assert point["gm"] == pytest.approx(found["check_gm"], rel=0.02)
    assert point["cgg"] == pytest.approx(found["check_cgg"], rel=0.02)


def test_table_matches_kit_figures(typical):
    point = typical.at_density(12.2e-6, 0.6)
    assert point["gm_id"] == pytest.approx(11.9, rel=0.03)
    assert point["ft"] == pytest.approx(19.3e9, rel=0.05)


# CACHE
def test_cache_is_reused_and_byte_equal(tmp_path):
    first, state = devices.ensure_table("sg13_lv_nmos", corner("tt"), tmp_path)
    assert state == "built"
    path = devices.table_path(tmp_path, "sg13_lv_nmos", corner("tt"))
    written = path.read_bytes()
    _, state = devices.ensure_table("sg13_lv_nmos", corner("tt"), tmp_path)
    assert state == "reused"
    _, state = devices.ensure_table("sg13_lv_nmos", corner("tt"), tmp_path, force=True)
    assert state == "built"
    assert path.read_bytes() == written


def test_garbled_cache_is_rebuilt(typical, tmp_path):
    path = devices.table_path(tmp_path, "sg13_lv_nmos", corner("tt"))
    shutil.copy(CASES / "devices_table_garbled.json", path)
    with pytest.raises(LucidbandError, match="garbled"):
        devices.read_table(path)
    table, state = devices.ensure_table("sg13_lv_nmos", corner("tt"), tmp_path)
    assert state.startswith("rebuilt")
    assert table.at(0.6, 0.6)["gm"] == typical.at(0.6, 0.6)["gm"]


def test_zeroed_table_is_refused(tmp_path):
    source = devices.table_path(devices.TABLES, "sg13_lv_nmos", corner("tt"))
    data = json.loads(source.read_text())
    data["columns"]["gm"] = [[0.0] * len(row) for row in data["columns"]["gm"]]
    path = tmp_path / "zeroed.json"
    path.write_text(json.dumps(data))
    with pytest.raises(LucidbandError, match="digest"):
        devices.read_table(path)

    data["digest"] = devices.columns_digest(data["columns"])
    path.write_text(json.dumps(data))
    with pytest.raises(LucidbandError, match="gm holds values at or below zero"):
        devices.read_table(path)


def test_changed_corner_is_not_read_from_cache(typical):
    kit = devices.kit_identity()
    warm = spec.Corner("tt", "tt", 1.2, 28.0)
    deck, _ = devices.deck("sg13_lv_nmos", warm)
    key = devices.table_key("sg13_lv_nmos", warm, deck, kit)
    with pytest.raises(LucidbandError, match="other inputs"):
        devices.read_table(devices.table_path(devices.TABLES, "sg13_lv_nmos", warm), key)


def test_garbled_sweep_file_is_refused(tmp_path):
    _, parameters = devices.deck("sg13_lv_nmos", corner("tt"))
    path = tmp_path / "table.txt"
    header = ["v-sweep", "v(g)", "v(d)"] + [f"@n.xm1.nsg13_lv_nmos[{part}]" for part in parameters]
    path.write_text(" ".join(header) + "\n 0.0 0.0 0.05 " + " ".join(["nan?"] * len(parameters)) + "\n")
    with pytest.raises(LucidbandError, match="rows"):
        devices.parse_sweep(path, "sg13_lv_nmos", parameters)


# KIT AND CORNER
def test_missing_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LucidbandError, match="PDK_ROOT is not set"):
        devices.ensure_table("sg13_lv_nmos", corner("tt"), tmp_path)


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LucidbandError, match="holds no ihp-sg13g2 kit"):
        devices.ensure_table("sg13_lv_nmos", corner("tt"), tmp_path)


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LucidbandError, match="ngspice"):
        devices.ensure_table("sg13_lv_nmos", corner("tt"), tmp_path)


def test_nokit_corner_is_refused(tmp_path):
    with pytest.raises(LucidbandError, match="process 'nokit'"):
        devices.ensure_table("sg13_lv_nmos", spec.Corner("nokit", "nokit", 1.2, 27.0), tmp_path)
    assert not (tmp_path / "run").exists()


def test_unknown_device_and_corner_option(tmp_path):
    with pytest.raises(LucidbandError, match="no table for device"):
        devices.ensure_table("sg13_hv_nmos", corner("tt"), tmp_path)
    with pytest.raises(LucidbandError, match="nokit is not in"):
        devices.main(["--corner", "nokit", "--folder", str(tmp_path)])


# LOOKUP
def test_lookup_inverts_density(typical):
    point = typical.at(0.55, 0.55)
    assert typical.vgs_for(point["density"], 0.55) == pytest.approx(0.55, abs=1e-6)
    wider = typical.at(0.55, 0.55, width_um=2 * typical.width_um)
    assert wider["gm"] == pytest.approx(2 * point["gm"])
    assert wider["gm_id"] == pytest.approx(point["gm_id"])


def test_gm_id_falls_with_density(typical):
    low = typical.density_for_gm_id(14.0, 0.55)
    high = typical.density_for_gm_id(10.0, 0.55)
    assert low < high
    assert typical.at_density(low, 0.55)["gm_id"] == pytest.approx(14.0, rel=1e-4)
    assert typical.at_density(high, 0.55)["gm_id"] == pytest.approx(10.0, rel=1e-4)


def test_lookup_outside_the_table(typical):
    with pytest.raises(LucidbandError, match="outside"):
        typical.at(0.6, 1.25)
    with pytest.raises(LucidbandError, match="outside"):
        typical.at(-0.01, 0.6)
    with pytest.raises(LucidbandError, match="outside"):
        typical.vgs_for(1.0, 0.55)
