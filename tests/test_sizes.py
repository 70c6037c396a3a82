import tomllib
from pathlib import Path

import pytest

from lucidband import geometry, layout, size, sizes
from lucidband.errors import LucidbandError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design/ifamp.sizes.toml"


# HELPERS
def edited(table, key, value, text=None):
    """The design sizes with one key of one table set to a TOML literal, or dropped when value is None."""
    lines = (text or DESIGN.read_text()).splitlines()
    start = lines.index(f"[{table}]")
    for index in range(start + 1, len(lines)):
        if lines[index].startswith("["):
            break
        if lines[index].split(" = ")[0] == key:
            if value is None:
                del lines[index]
            else:
                lines[index] = f"{key} = {value}"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no key {key} in [{table}]")


def without(table, text=None):
    """The design sizes with one table and its keys removed."""
    lines = (text or DESIGN.read_text()).splitlines()
    start = lines.index(f"[{table}]")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def saved(folder, text):
    path = folder / "ifamp.sizes.toml"
    path.write_text(text)
    return path


def design_value(table, key):
    values = tomllib.loads(DESIGN.read_text())
    for step in table.split("."):
        values = values[step]
    return values[key]


# FILE FAULTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(LucidbandError, match="sizes file .* is missing"):
        sizes.read(tmp_path / "ifamp.sizes.toml")


def test_garbled_toml_fails():
    with pytest.raises(LucidbandError, match="sizes file .* is garbled"):
        sizes.read(CASES / "size_sizes_garbled.toml")


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "ifamp.sizes.toml"
    path.write_bytes(b"[stage1_core]\nl_um = \xff\n")
    with pytest.raises(LucidbandError, match="is garbled"):
        sizes.read(path)


@pytest.mark.parametrize("table", ["stage1_core", "stage1_core.corner.tt", "xfmr1", "xfmr1.model",
                                   "xfmr1.corner.tt"])
def test_missing_table_fails(tmp_path, table):
    text = DESIGN.read_text()
    if table == "stage1_core":
        text = "[xfmr1]" + text.split("[xfmr1]", 1)[1]
    elif table == "xfmr1":
        text = text.split("[xfmr1]", 1)[0]
    else:
        text = without(table)
    with pytest.raises(LucidbandError, match=rf"has no \[{table}\] table"):
        sizes.read(saved(tmp_path, text))


def test_empty_model_table_fails(tmp_path):
    lines = DESIGN.read_text().splitlines()
    start, end = lines.index("[xfmr1.model]"), lines.index("[xfmr1.corner.tt]")
    text = "\n".join(lines[:start + 1] + [""] + lines[end:]) + "\n"
    with pytest.raises(LucidbandError, match=r"has no \[xfmr1.model\] table"):
        sizes.read(saved(tmp_path, text))


@pytest.mark.parametrize("table, key", [
    ("stage1_core", "m1_ng"), ("stage1_core", "vds_m1_v"), ("stage1_core.corner.tt", "gm_core_ms"),
    ("stage1_core.corner.ss_hot", "cgs_ff"), ("xfmr1", "quarters"), ("xfmr1", "lead_um"), ("xfmr1", "d_um"),
    ("xfmr1", "nr_r"), ("xfmr1.corner.ff_cold", "srf_ghz"),
])
def test_missing_key_fails(tmp_path, table, key):
    with pytest.raises(LucidbandError, match=rf"\[{table}\] has no key {key}$"):
        sizes.read(saved(tmp_path, edited(table, key, None)))


# VALUE LIMITS
@pytest.mark.parametrize("table, key", [
    ("stage1_core", "l_um"), ("stage1_core", "id_ma"), ("stage1_core.corner.tt", "cgs_ff"),
    ("stage1_core.corner.ss_hot", "vgs_v"), ("xfmr1", "outer_um"), ("xfmr1", "w_um"), ("xfmr1", "s_um"),
    ("xfmr1", "d_um"), ("xfmr1.corner.tt", "qa"),
])
@pytest.mark.parametrize("value", ["0.0", "0", "-1e-9", "inf", "nan", "true", '"1.0"'])
def test_positive_number_past_its_limit_fails(tmp_path, table, key, value):
    with pytest.raises(LucidbandError, match=rf"\[{table}\] {key} must be a positive number"):
        sizes.read(saved(tmp_path, edited(table, key, value)))


@pytest.mark.parametrize("table, key", [("stage1_core", "l_um"), ("xfmr1", "d_um"), ("xfmr1.corner.tt", "qa")])
def test_smallest_positive_number_passes(tmp_path, table, key):
    found = sizes.read(saved(tmp_path, edited(table, key, "1e-12")))
    for step in table.split("."):
        found = found[step]
    assert found[key] == 1e-12


@pytest.mark.parametrize("key", ["m1_ng", "m2_ng"])
@pytest.mark.parametrize("value", ["63", "0", "-64", "64.0", "true"])
def test_bad_finger_count_fails(tmp_path, key, value):
    with pytest.raises(LucidbandError, match=rf"{key} must be an even finger count above zero"):
        sizes.read(saved(tmp_path, edited("stage1_core", key, value)))


def test_two_fingers_pass(tmp_path):
    text = DESIGN.read_text()
    for device in ("m1", "m2"):
        text = edited("stage1_core", f"{device}_ng", "2", text)
        text = edited("stage1_core", f"{device}_w_um", "6.0", text)
    core = sizes.read(saved(tmp_path, text))["stage1_core"]
    assert (core["m1_ng"], core["m2_ng"]) == (2, 2)


@pytest.mark.parametrize("key", ["quarters", "tap_q", "nr_r"])
@pytest.mark.parametrize("value", ["0", "-1", "2.0", "true"])
def test_bad_count_fails(tmp_path, key, value):
    with pytest.raises(LucidbandError, match=rf"\[xfmr1\] {key} must be a positive integer"):
        sizes.read(saved(tmp_path, edited("xfmr1", key, value)))


def test_count_of_one_passes(tmp_path):
    assert sizes.read(saved(tmp_path, edited("xfmr1", "nr_r", "1")))["xfmr1"]["nr_r"] == 1


@pytest.mark.parametrize("value", ['"x"', "true", "nan", "inf"])
def test_model_value_that_is_no_number_fails(tmp_path, value):
    with pytest.raises(LucidbandError, match=r"\[xfmr1.model\] la must be a number"):
        sizes.read(saved(tmp_path, edited("xfmr1.model", "la", value)))


def test_negative_coupling_passes(tmp_path):
    text = edited("xfmr1.corner.tt", "k", "-0.9", edited("xfmr1.model", "k", "-0.9"))
    found = sizes.read(saved(tmp_path, text))["xfmr1"]
    assert found["model"]["k"] == found["corner"]["tt"]["k"] == -0.9


@pytest.mark.parametrize("device", ["m1", "m2"])
@pytest.mark.parametrize("offset, passes", [(2e-6, False), (-2e-6, False), (5e-7, True), (-5e-7, True)])
def test_width_must_be_fingers_times_finger_width(tmp_path, device, offset, passes):
    key = f"{device}_w_um"
    path = saved(tmp_path, edited("stage1_core", key, repr(design_value("stage1_core", key) + offset)))
    if passes:
        sizes.read(path)
    else:
        with pytest.raises(LucidbandError, match=rf"{key} = .* is not {device}_ng times finger_w_um"):
            sizes.read(path)


def test_finger_width_off_by_a_little_fails(tmp_path):
    finger = design_value("stage1_core", "finger_w_um")
    with pytest.raises(LucidbandError, match="m1_w_um = .* is not m1_ng times finger_w_um"):
        sizes.read(saved(tmp_path, edited("stage1_core", "finger_w_um", repr(finger * 1.001))))


# STAGE 1 INPUT AND DRAIN
@pytest.mark.parametrize("table, key", [("stage1_input", "cb_w_um"), ("stage1_input", "rs_ohm"),
                                        ("stage1_drain", "next_r_ohm"), ("stage1_drain", "nr_r")])
def test_stage1_parts_need_every_key(tmp_path, table, key):
    with pytest.raises(LucidbandError, match=rf"\[{table}\] has no key {key}"):
        sizes.read(saved(tmp_path, edited(table, key, None)))


@pytest.mark.parametrize("value", ["0.0", "-5.0", "nan", '"5"'])
def test_stage1_input_values_must_be_positive(tmp_path, value):
    with pytest.raises(LucidbandError, match="rs_ohm must be a positive number"):
        sizes.read(saved(tmp_path, edited("stage1_input", "rs_ohm", value)))


def test_smallest_stage1_input_value_passes(tmp_path):
    assert sizes.read(saved(tmp_path, edited("stage1_input", "rs_ohm", "1e-9")))["stage1_input"]["rs_ohm"] == 1e-9


def test_drain_model_table_is_needed(tmp_path):
    with pytest.raises(LucidbandError, match=r"has no \[stage1_drain.model\] table"):
        sizes.read(saved(tmp_path, without("stage1_drain.model")))


# SECTIONS
def test_reader_returns_only_the_sections_asked_for(tmp_path):
    assert set(sizes.read(DESIGN)) == set(sizes.SECTIONS)
    assert set(sizes.SECTIONS) == {"stage1_core", "xfmr1", "stage1_input", "stage1_drain", "stage1_wiring",
                                   "stage1_routes", "stage2", "stage2_drain", "output", "budget"}
    assert set(sizes.read(DESIGN, ("xfmr1",))) == {"xfmr1"}
    only_transformer = DESIGN.read_text().split("[xfmr1]", 1)[1]
    path = saved(tmp_path, "[xfmr1]" + only_transformer)
    assert sizes.read(path, ("xfmr1",))["xfmr1"]["nr_r"] == 2
    with pytest.raises(LucidbandError, match=r"has no \[stage1_core\] table"):
        sizes.read(path)


def test_unknown_section_fails():
    with pytest.raises(LucidbandError, match=r"no sizes table is declared for \[stage3\]"):
        sizes.read(DESIGN, ("stage3",))


# WRITING
def test_design_file_round_trips_byte_for_byte():
    assert sizes.render(sizes.read(DESIGN), size.HEADER) == DESIGN.read_text()


def test_render_then_read_gives_the_same_data(tmp_path):
    data = sizes.read(DESIGN)
    data["stage1_core"]["corner"]["ss_hot"]["ft_ghz"] = 19.5
    data["xfmr1"]["model"]["la"] = 2.5e-9
    written = sizes.write(data, tmp_path / "ifamp.sizes.toml", size.HEADER)
    assert sizes.read(written) == data
    assert written.read_text().startswith(size.HEADER)


def test_writer_refuses_bad_data_and_keeps_the_old_file(tmp_path):
    path = sizes.write(sizes.read(DESIGN), tmp_path / "ifamp.sizes.toml", size.HEADER)
    before = path.read_bytes()
    data = sizes.read(DESIGN)
    data["stage1_core"]["m2_ng"] += 1
    with pytest.raises(LucidbandError, match="sizes to write: .* m2_ng must be an even finger count"):
        sizes.write(data, path, size.HEADER)
    data["stage1_core"]["m2_ng"] -= 1
    del data["stage1_core"]["corner"]["tt"]
    with pytest.raises(LucidbandError, match=r"has no \[stage1_core.corner.tt\] table"):
        sizes.render(data, size.HEADER)
    assert path.read_bytes() == before
    assert sorted(item.name for item in tmp_path.iterdir()) == ["ifamp.sizes.toml"]


def test_geometry_part_of_the_transformer_table(tmp_path):
    shape = layout.transformer(sizes.read(DESIGN, ("xfmr1",)))
    text = sizes.render_table("xfmr1", sizes.transformer_geometry(shape), keys=sizes.XFMR1_GEOMETRY)
    written = tomllib.loads(text)["xfmr1"]
    assert list(written) == list(sizes.XFMR1_GEOMETRY)
    assert layout.transformer({"xfmr1": written}) == shape
    assert isinstance(shape, geometry.Spiral)

    part = sizes.transformer_geometry(shape)
    del part["tap_q"]
    with pytest.raises(LucidbandError, match=r"\[xfmr1\] has no key tap_q"):
        sizes.render_table("xfmr1", part, keys=sizes.XFMR1_GEOMETRY)
    with pytest.raises(LucidbandError, match=r"\[xfmr1\] has no key w_um"):
        sizes.render_table("xfmr1", sizes.transformer_geometry(shape))


# STAGE 1 WIRING
def with_wiring(text, lines):
    start = text.index("[stage1_wiring]")
    end = text.index("\n[", start + 1)
    return text[:start] + "[stage1_wiring]\n" + "\n".join(lines) + "\n" + text[end:]


def test_wiring_reads_back_as_entries():
    table = sizes.read(DESIGN, ("stage1_wiring",))["stage1_wiring"]
    entries = sizes.wiring_entries(table)
    assert ("gate", None, pytest.approx(table["gate_vss_ff"] * 1e-15)) in entries
    assert sizes.wiring_table(entries) == table


def test_wiring_table_leaves_out_empty_capacitors():
    assert sizes.wiring_table((("gate", "drain", 0.0), ("gate", None, 1e-15))) == {"gate_vss_ff": 1.0}


@pytest.mark.parametrize("line, message", [
    ("gate_source_ff = 1.0", "does not name two nodes"),
    ("vss_gate_ff = 1.0", "does not name two nodes"),
    ("gate_gate_ff = 1.0", "does not name two nodes"),
    ("gate_vss = 1.0", "does not name two nodes"),
    ("gate_vss_ff = 0.0", "must be a positive number"),
    ("gate_vss_ff = 'some'", "must be a positive number"),
])
def test_bad_wiring_key_or_value_fails(tmp_path, line, message):
    path = saved(tmp_path, with_wiring(DESIGN.read_text(), [line]))
    with pytest.raises(LucidbandError, match=message):
        sizes.read(path, ("stage1_wiring",))


def test_empty_wiring_fails(tmp_path):
    path = saved(tmp_path, with_wiring(DESIGN.read_text(), []))
    with pytest.raises(LucidbandError, match=r"has no \[stage1_wiring\] table"):
        sizes.read(path, ("stage1_wiring",))
