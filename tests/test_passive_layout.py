import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as kdb
import pytest

from lucidband import layers, layout, primitives
from lucidband.errors import LucidbandError
from lucidband.geometry import snap
from lucidband.kit import kit_path
from lucidband.primitives import Box, Canvas

from decks import kit_lvs

MIMS = {"mim_5p": (57.68, 57.68), "mim_small": (9.4, 8.6)}
RPPDS = {"rppd_wide": (39.99, 0.5), "rppd_long": (1.0, 19.185)}
TIE_GAP = 3000      # rppd implant to its substrate tie, nm

# Rules that the DRC report must list, so that a deck which skipped them cannot pass.
RULES_RUN = {"MIM.a", "MIM.b", "MIM.c", "MIM.d", "MIM.e", "MIM.f", "MIM.g", "MIM.h",
             "TV1.a", "TV1.b", "TV1.c", "TV1.d", "Rppd.a", "Rppd.b", "Rppd.c", "Rppd.d", "Rppd.e",
             "Sal.a", "Sal.c", "Sal.e", "pSD.n", "EXTB.c", "Cnt.g", "M1.c1", "M1.d"}


# TEST CELLS
def mim_cell(name, w_um, l_um):
    canvas = Canvas(layout.new_layout(), name)
    plates = primitives.mim(canvas, w_um, l_um, 0, 0)
    plus, minus = plates["plus"], plates["minus"]
    tab = canvas.rect(layers.METAL5, Box(minus.x1 - 2000, minus.y1, minus.x1, minus.y1 + 2000))
    canvas.label(layers.METAL5, tab, "minus")
    x, y = snap(plus.center[0]), snap(plus.center[1])
    canvas.label(layers.TOPMETAL1, Box(x - 1000, y - 1000, x + 1000, y + 1000), "plus")
    return canvas


def rppd_cell(name, w_um, l_um):
    canvas = Canvas(layout.new_layout(), name)
    resistor = primitives.rppd(canvas, w_um, l_um, 0, 0)
    low, high = resistor["ends"]
    canvas.label(layers.METAL1, low, "a")
    canvas.label(layers.METAL1, high, "b")
    outline = resistor["outline"]
    middle = snap((outline.y1 + outline.y2) / 2)
    tie = Box(outline.x1 - TIE_GAP - 500, middle - 1000, outline.x1 - TIE_GAP, middle + 1000)
    primitives.tie_row(canvas, tie, kind="ptap")
    canvas.label(layers.METAL1, tie, "sub")
    return canvas


def written(canvas, folder):
    path = folder / f"{canvas.cell.name}.gds"
    canvas.layout.write(str(path))
    return path


# KIT DECKS
def run_lvs(gds, cell, model, device_line, ports, folder):
    """The kit's LVS deck on one cell: whether it matched, and the parameters of its one device line."""
    log, extracted = kit_lvs(gds, cell, f".subckt {cell} {ports}\n{device_line}\n.ends\n", folder)
    return "netlists match" in log, extracted_values(extracted, model)


UNITS = {"w": "u", "l": "u", "A": "p", "P": "u", "ps": "u", "b": "", "m": ""}


def extracted_values(text, model):
    """Parameters of the single device line of the model in an extracted netlist, in um and um2."""
    lines = [line for line in text.splitlines() if not line.startswith("*") and f" {model} " in f"{line} "]
    if len(lines) != 1:
        raise LucidbandError(f"the extracted netlist holds {len(lines)} {model} lines, not one")
    words = lines[0].split()
    values = {}
    for word in words[words.index(model) + 1:]:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)([a-z]?)", word)
        if match is None or match[1] not in UNITS or match[3] != UNITS[match[1]]:
            raise LucidbandError(f"unread parameter {word!r} in {lines[0]!r}")
        values[match[1]] = float(match[2])
    return values


def run_drc(gds, cell, folder):
    """The kit's DRC deck, main and extra rules without density, read back as rule: marker count."""
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    done = subprocess.run([sys.executable, str(deck), f"--path={gds}", f"--topcell={cell}",
                           f"--run_dir={folder / 'drc'}", "--no_density"],
                          capture_output=True, text=True, timeout=300, env=dict(os.environ))
    reports = list((folder / "drc").glob("*.lyrdb"))
    assert len(reports) == 1, (done.stdout + done.stderr)[-3000:]
    return drc_markers(reports[0])


def drc_markers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LucidbandError(f"DRC report {path.name} is garbled: {error}") from None
    names = {category.findtext("name") for category in root.iterfind("./categories/category")}
    missing = RULES_RUN - names
    if missing:
        raise LucidbandError(f"DRC report {path.name} lacks the rules {sorted(missing)}")
    markers = {}
    for item in root.iterfind("./items/item"):
        rule = (item.findtext("category") or "").strip("'")
        markers[rule] = markers.get(rule, 0) + 1
    return markers


# DECK READINGS
@pytest.mark.parametrize("name", sorted(MIMS))
def test_mim_values_match_the_kits_lvs_deck(name, tmp_path):
    w_um, l_um = MIMS[name]
    gds = written(mim_cell(name, w_um, l_um), tmp_path)
    matched, read = run_lvs(gds, name, "cap_cmim", f"C1 plus minus cap_cmim w={w_um:g}u l={l_um:g}u", "plus minus", tmp_path)
    assert matched
    for key, value in primitives.mim_values(w_um, l_um).items():
        assert read[key] == pytest.approx(value, rel=0.01), key


@pytest.mark.parametrize("name", sorted(RPPDS))
def test_rppd_values_match_the_kits_lvs_deck(name, tmp_path):
    w_um, l_um = RPPDS[name]
    gds = written(rppd_cell(name, w_um, l_um), tmp_path)
    matched, read = run_lvs(gds, name, "rppd", f"R1 a b sub rppd w={w_um:g}u l={l_um:g}u", "a b sub", tmp_path)
    assert matched
    predicted = primitives.rppd_values(w_um, l_um)
    for key in ("w", "l"):
        assert read[key] == pytest.approx(predicted[key], rel=0.01), key
    assert read["ps"] == predicted["ps"]
    assert read["b"] == predicted["b"]


# KIT DRC
# One run holds every test size and the limit sizes, because each run of the deck takes 15 to 30 s.
def test_every_size_and_the_limits_pass_the_kits_drc(tmp_path):
    canvas = Canvas(layout.new_layout(), "passives")
    x = 0
    for w_um, l_um in [*MIMS.values(), (75, 75), (7, 7)]:
        primitives.mim(canvas, w_um, l_um, x, 0)
        x += primitives.um(w_um) + 20000
    for w_um, l_um in [*RPPDS.values(), (0.5, 0.5)]:
        primitives.rppd(canvas, w_um, l_um, x, 0)
        x += primitives.um(w_um) + 20000
    markers = run_drc(written(canvas, tmp_path), "passives", tmp_path)
    assert markers == {}, markers


def test_drc_finds_a_plate_and_a_contact_5_nm_off(tmp_path, monkeypatch):
    monkeypatch.setattr(primitives, "METAL5_OVER_MIM", 595)
    monkeypatch.setattr(primitives, "SALBLOCK_TO_CONTACT", 205)
    canvas = Canvas(layout.new_layout(), "off")
    primitives.mim(canvas, 9.4, 8.6, 0, 0)
    primitives.rppd(canvas, 1, 5, 20000, 0)
    markers = run_drc(written(canvas, tmp_path), "off", tmp_path)
    assert set(markers) == {"MIM.c", "Rppd.c"}, markers


# GEOMETRY
def region(canvas, layer):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.index(layer))).merged()


@pytest.mark.parametrize("w_um, l_um", [(9.4, 8.6), (8.6, 9.4)])
def test_mim_w_runs_along_x(w_um, l_um):
    canvas = Canvas(layout.new_layout(), "probe")
    plates = primitives.mim(canvas, w_um, l_um, 1000, 2000)
    box = region(canvas, primitives.MIM).bbox()
    assert (box.width(), box.height()) == (round(w_um * 1000), round(l_um * 1000))
    assert plates["plus"].width == box.width() and plates["minus"].width == box.width() + 1200
    assert region(canvas, layers.TOPVIA1).inside(region(canvas, primitives.MIM).sized(-360)).count() > 0
    assert region(canvas, layers.TOPVIA1).outside(region(canvas, primitives.MIM).sized(-360)).is_empty()


@pytest.mark.parametrize("w_um, l_um", [(39.99, 0.5), (1.0, 19.185)])
def test_rppd_body_and_heads(w_um, l_um):
    canvas = Canvas(layout.new_layout(), "probe")
    resistor = primitives.rppd(canvas, w_um, l_um, 0, 0)
    body = region(canvas, primitives.POLYRES) & region(canvas, primitives.SALBLOCK)
    box = body.bbox()
    assert body.count() == 1 and (box.width(), box.height()) == (round(w_um * 1000), round(l_um * 1000))
    low, high = resistor["ends"]
    assert low.y2 < box.bottom and high.y1 > box.top
    contacts = region(canvas, layers.CONT)
    assert contacts.count() == 2 * math.floor((w_um * 1000 - 140 + 180) / 340)
    spaces = contacts.separation_check(region(canvas, primitives.SALBLOCK), 1000)
    assert {pair.distance() for pair in spaces.each()} == {200}


# REFUSED SIZES
@pytest.mark.parametrize("w_um, l_um, message", [
    (6.995, 9.0, "below the least 7 um"),
    (9.0, 6.995, "below the least 7 um"),
    (75, 75.005, "MIM.g"),
    (75.005, 75, "MIM.g"),
    (9.002, 9.0, "grid"),
    (float("nan"), 9.0, "not a number"),
    ("nine", 9.0, "not a number"),
    (None, 9.0, "not a number"),
])
def test_mim_size_is_refused(w_um, l_um, message):
    with pytest.raises(LucidbandError, match=message):
        primitives.mim_values(w_um, l_um)
    with pytest.raises(LucidbandError, match=message):
        primitives.mim(Canvas(layout.new_layout(), "probe"), w_um, l_um, 0, 0)


@pytest.mark.parametrize("w_um, l_um", [(7, 7), (75, 75), (7, 803.57)])
def test_mim_size_just_inside_is_drawn(w_um, l_um):
    plates = primitives.mim(Canvas(layout.new_layout(), "probe"), w_um, l_um, 0, 0)
    assert plates["mim"].width == round(w_um * 1000)
    assert primitives.mim_values(w_um, l_um)["A"] == pytest.approx(w_um * l_um)


@pytest.mark.parametrize("w_um, l_um, message", [
    (0.495, 2.0, "below the least 0.5 um"),
    (2.0, 0.495, "below the least 0.5 um"),
    (1.001, 2.0, "grid"),
    (float("inf"), 2.0, "not a number"),
    ("1u", 2.0, "not a number"),
])
def test_rppd_size_is_refused(w_um, l_um, message):
    with pytest.raises(LucidbandError, match=message):
        primitives.rppd_values(w_um, l_um)
    with pytest.raises(LucidbandError, match=message):
        primitives.rppd(Canvas(layout.new_layout(), "probe"), w_um, l_um, 0, 0)


def test_rppd_size_just_inside_is_drawn():
    resistor = primitives.rppd(Canvas(layout.new_layout(), "probe"), 0.5, 0.5, 0, 0)
    assert resistor["body"].width == resistor["body"].height == 500
    assert primitives.rppd_values(0.5, 0.5) == {"w": 0.5, "l": 0.5, "ps": 0.0, "b": 0}


# REPORT READERS
def test_extracted_line_with_an_unknown_unit_is_refused():
    with pytest.raises(LucidbandError, match="unread parameter"):
        extracted_values("C$1 plus minus cap_cmim w=9.4m l=8.6u A=80.84p P=36u m=1\n", "cap_cmim")
    with pytest.raises(LucidbandError, match="not one"):
        extracted_values(".SUBCKT x a b\n.ENDS x\n", "cap_cmim")


def test_drc_report_is_read_and_a_garbled_one_refused(tmp_path):
    categories = "".join(f"<category><name>{name}</name></category>" for name in sorted(RULES_RUN))
    item = "<item><category>'MIM.c'</category><cell>x</cell></item>"
    good = tmp_path / "good.lyrdb"
    good.write_text(f"<report-database><categories>{categories}</categories>"
                    f"<items>{item}{item}</items></report-database>")
    assert drc_markers(good) == {"MIM.c": 2}
    short = tmp_path / "short.lyrdb"
    short.write_text("<report-database><categories><category><name>MIM.c</name></category>"
                     "</categories><items/></report-database>")
    with pytest.raises(LucidbandError, match="lacks the rules"):
        drc_markers(short)
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories>")
    with pytest.raises(LucidbandError, match="garbled"):
        drc_markers(garbled)
