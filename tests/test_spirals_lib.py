import math
import re
from pathlib import Path

import pytest

from lucidband import geometry, ngspice, spiral
from lucidband.errors import LucidbandError

LIBRARY = Path(__file__).resolve().parent.parent / "models" / "spirals.lib"
STAGE1 = geometry.Spiral(outer=350000, width=12000, space=5000, quarters=12, tap_q=8, lead=23000)
BAND = 5.5e9
SIZES = {"w": 12e-6, "s": 4.999e-6, "d": 292.002e-6, "nr_r": 2}

# Port A driven with LB open and port B with LA open, each on its own instance.
PORTS_DECK = """spirals.lib against the Python model
.include {library}
{globals}
.temp {temp}
Ia 0 na ac 1
{first}
Ib 0 mb ac 1
{second}
.control
ac lin 1 {band} {band}
let l_a = imag(v(na)) / (2 * pi * {band})
let q_a = imag(v(na)) / real(v(na))
let l_b = imag(v(mb)) / (2 * pi * {band})
let q_b = imag(v(mb)) / real(v(mb))
print l_a q_a l_b q_b
.endc
.end
"""


@pytest.fixture(scope="module")
def stage1():
    return spiral.build(STAGE1)


def ports_deck(parameters, temp, rmetal=None, globals_=""):
    first = spiral.instance_line("A", ("na", "0", "nb", "0"), parameters, rmetal=rmetal, **SIZES)
    second = spiral.instance_line("B", ("ma", "0", "mb", "0"), parameters, rmetal=rmetal, **SIZES)
    return PORTS_DECK.format(library=LIBRARY, globals=globals_, temp=temp, first=first, second=second, band=BAND)


def assert_ports_match(found, expected):
    for name in ("l_a", "q_a", "l_b", "q_b"):
        assert found[name] == pytest.approx(expected[name], rel=0.02), name


@pytest.mark.parametrize("temp, rmetal", [(27, 1.0), (85, 1.32)])
def test_ports_match_the_model(stage1, tmp_path, temp, rmetal):
    parameters = spiral.library_parameters(stage1)
    found = ngspice.run(ports_deck(parameters, temp, rmetal), tmp_path / "ports")
    assert_ports_match(found, stage1.inductance_and_q(BAND, temp, rmetal, parasitics=False))


def test_global_rmetal_reaches_an_instance_that_passes_it(stage1, tmp_path):
    line = ports_deck(spiral.library_parameters(stage1), 27, globals_=".param rmetal=1.32")
    line = line.replace("inductor3 w=", "inductor3 rmetal={rmetal} w=")
    found = ngspice.run(line, tmp_path / "global")
    assert_ports_match(found, stage1.inductance_and_q(BAND, 27, 1.32, parasitics=False))


def test_inductor2_matches_its_ladder(stage1, tmp_path):
    ladder = stage1.ladders["a"]
    deck = f"""inductor2 against its ladder
.include {LIBRARY}
.temp 85
Ia 0 na ac 1
XL na 0 0 inductor2 w=18e-6 s=6e-6 d=270e-6 nr_r=3 la={stage1.l_a:.8g} fa={ladder.share:.8g} rmetal=1.32
+ ra0={ladder.r0:.8g} ra1={ladder.r1:.8g} la1={ladder.l1:.8g} ra2={ladder.r2:.8g} la2={ladder.l2:.8g}
.control
ac lin 1 {BAND} {BAND}
let z_re = real(v(na))
let z_im = imag(v(na))
print z_re z_im
.endc
.end
"""
    found = ngspice.run(deck, tmp_path / "two")
    omega = 2 * math.pi * BAND
    expected = 1j * omega * stage1.l_a + ladder.at(85, 1.32).excess(omega)
    assert found["z_re"] == pytest.approx(expected.real, rel=0.02)
    assert found["z_im"] == pytest.approx(expected.imag, rel=0.02)


@pytest.mark.parametrize("name, value, check", [
    ("la", "-2.7e-09", "rcheck_inductance"),
    ("k", "-1.2", "rcheck_coupling"),
    ("rb1", "-3", "rcheck_ladder_b"),
    ("fc", "1.5", "rcheck_share"),
    ("la", None, "rcheck_inductance"),
    ("k", None, "rcheck_coupling"),
])
def test_garbled_parameters_fail(stage1, tmp_path, name, value, check):
    parameters = spiral.library_parameters(stage1)
    deck = ports_deck(parameters, 27)
    good = f" {name}={parameters[name]:.8g}"
    assert good in deck
    deck = deck.replace(good, "" if value is None else f" {name}={value}")
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(deck, tmp_path / "garbled")
    assert check in (tmp_path / "garbled" / "run.out").read_text().lower()


def test_library_temperature_coefficients_match_the_model():
    text = LIBRARY.read_text()
    found = re.findall(r"\.param tc\w=\{([0-9.e-]+) \* \(1 - f\w\) \+ ([0-9.e-]+) \* f\w\}", text)
    assert len(found) == 4
    for top2, top1 in found:
        assert float(top2) == spiral.METALS[geometry.TOP2].tc
        assert float(top1) == spiral.METALS[geometry.TOP1].tc
