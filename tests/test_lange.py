import math
import re
from pathlib import Path

import pytest
import sympy

from lucidband import lange, ngspice
from lucidband.errors import LucidbandError

BENCH = Path(__file__).parents[1] / "benches/lange.sp"
Z0, FREQUENCY, COUPLING = 50.0, 12e9, 0.707
REPORTED = 940e-12

# An ideal coupler with K = 0.707 in place of 1/sqrt(2) splits 0.003 dB unequally, and the bench
# reads at a point of its sweep, so 0.1 dB and 1 degree leave room only for rounding.
BALANCE_DB = 0.1
PHASE_DEG = 1.0


def printed_form(z0, frequency, coupling):
    return z0 / (frequency * math.sqrt(1 - coupling ** 2))


def deck(winding, coupling=COUPLING):
    ground, mutual = lange.capacitors(winding, FREQUENCY, coupling)
    text = BENCH.read_text()
    for name, value in dict(lwind=winding, cground=ground, cmutual=mutual, kwind=coupling).items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value:.9e}", text, flags=re.M)
        assert count == 1, f"bench has no single .param {name}"
    return text


def in_quadrature(values):
    return (abs(values["through_db"] - values["coupled_db"]) <= BALANCE_DB
            and abs(values["phase_difference_deg"] - 90) <= PHASE_DEG)


# DESIGN EQUATIONS
def test_mode_sections_give_the_design_equations():
    omega, winding, capacitance, z0, k = sympy.symbols("omega L C Z0 K", positive=True)
    shunt = sympy.Matrix([[1, 0], [sympy.I * omega * capacitance, 1]])
    series = sympy.Matrix([[1, sympy.I * omega * winding], [0, 1]])
    section = (shunt * series * shunt).subs(capacitance, 1 / (omega ** 2 * winding))
    quarter_wave = sympy.Matrix([[0, sympy.I * omega * winding], [sympy.I / (omega * winding), 0]])
    assert sympy.simplify(section - quarter_wave) == sympy.zeros(2, 2)

    even, odd = omega * winding * (1 + k), omega * winding * (1 - k)
    design = z0 / (omega * sympy.sqrt(1 - k ** 2))
    assert sympy.simplify((even * odd).subs(winding, design) - z0 ** 2) == 0

    ground = 1 / (omega ** 2 * winding * (1 + k))
    mutual = (1 / (omega ** 2 * winding * (1 - k)) - ground) / 2
    assert sympy.simplify(mutual - k / (omega ** 2 * winding * (1 - k ** 2))) == 0

    values = {omega: 2 * math.pi * FREQUENCY, z0: Z0, k: COUPLING}
    assert lange.inductance(Z0, FREQUENCY, COUPLING) == pytest.approx(float(design.subs(values)), rel=1e-12, abs=0)
    found = lange.capacitors(1e-9, FREQUENCY, COUPLING)
    values[winding] = 1e-9
    assert found == pytest.approx((float(ground.subs(values)), float(mutual.subs(values))), rel=1e-12, abs=0)


def test_restored_inductance_matches_the_reported_value():
    winding = lange.inductance(Z0, FREQUENCY, COUPLING)
    assert round(winding * 1e9, 3) == 0.938
    assert abs(winding - REPORTED) / REPORTED < 0.01


def test_printed_form_disagrees_with_the_reported_value():
    winding = printed_form(Z0, FREQUENCY, COUPLING)
    assert round(winding * 1e9, 2) == 5.89
    assert abs(winding - REPORTED) / REPORTED > 1


# LIMITS
@pytest.mark.parametrize("z0, frequency, coupling", [
    (Z0, FREQUENCY, 0), (Z0, FREQUENCY, -0.5), (Z0, FREQUENCY, 1), (Z0, FREQUENCY, 1.2),
    (0, FREQUENCY, COUPLING), (-50, FREQUENCY, COUPLING),
    (Z0, 0, COUPLING), (Z0, -12e9, COUPLING),
    (math.nan, FREQUENCY, COUPLING), (Z0, math.nan, COUPLING), (Z0, FREQUENCY, math.nan),
    (Z0, math.inf, COUPLING), (Z0, FREQUENCY, "strong"),
])
def test_refused_inputs(z0, frequency, coupling):
    with pytest.raises(LucidbandError, match="lumped Lange coupler"):
        lange.inductance(z0, frequency, coupling)


@pytest.mark.parametrize("winding, frequency, coupling", [
    (0, FREQUENCY, COUPLING), (math.nan, FREQUENCY, COUPLING), (1e-9, 0, COUPLING), (1e-9, FREQUENCY, 1),
])
def test_refused_capacitor_inputs(winding, frequency, coupling):
    with pytest.raises(LucidbandError, match="lumped Lange coupler"):
        lange.capacitors(winding, frequency, coupling)


@pytest.mark.parametrize("coupling", [1e-3, 0.999])
def test_coupling_just_inside_the_limits(coupling):
    winding = lange.inductance(Z0, FREQUENCY, coupling)
    ground, mutual = lange.capacitors(winding, FREQUENCY, coupling)
    assert winding > 0 and ground > 0 and mutual > 0


# TESTBENCH
@pytest.fixture(scope="module")
def restored(tmp_path_factory):
    return ngspice.run(deck(lange.inductance(Z0, FREQUENCY, COUPLING)), tmp_path_factory.mktemp("restored") / "run")


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return ngspice.run(deck(printed_form(Z0, FREQUENCY, COUPLING)), tmp_path_factory.mktemp("printed") / "run")


def test_restored_inductance_splits_in_quadrature(restored):
    assert in_quadrature(restored)
    assert restored["through_db"] == pytest.approx(-3.01, abs=0.05)
    assert restored["isolated_db"] < -40
    assert restored["return_loss_db"] > 40


def test_printed_inductance_cannot_split_in_quadrature(printed):
    assert not in_quadrature(printed)
    assert abs(printed["through_db"] - printed["coupled_db"]) > 3


def test_bench_with_a_garbled_element_fails(tmp_path):
    text = deck(lange.inductance(Z0, FREQUENCY, COUPLING)).replace("L2 p4 p3 {lwind}", "L2 p4 {lwind}")
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(text, tmp_path / "run")


def test_bench_with_a_missing_parameter_fails(tmp_path):
    text = re.sub(r"^\.param cmutual=.*\n", "", BENCH.read_text(), flags=re.M)
    with pytest.raises(LucidbandError, match="ngspice failed"):
        ngspice.run(text, tmp_path / "run")
