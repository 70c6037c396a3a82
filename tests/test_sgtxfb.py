import math

import numpy as np
import pytest
import sympy

from lucidband import sgtxfb
from lucidband.errors import LucidbandError

# xfmr1 model at DC with the stage 1 device
L_A = 2.66e-9
L_B = 0.69e-9
K = -0.51
GM = 27e-3
CGS = 130e-15
F = 5.5e9


@pytest.fixture(scope="module")
def by_sympy():
    return sgtxfb.derive_sympy()


@pytest.fixture(scope="module")
def by_lcapy():
    return sgtxfb.derive_lcapy()


@pytest.fixture(params=["by_sympy", "by_lcapy"])
def derivation(request):
    return request.getfixturevalue(request.param)


def evaluate(derivation, s, l_a, l_b, k, cgs, gm):
    function = sympy.lambdify(derivation.symbols, derivation.admittance, "numpy")
    return complex(function(s, l_a, l_b, k, cgs, gm))


def solve_numeric(s, l_a, l_b, k, cgs, gm):
    mutual = k * math.sqrt(l_a * l_b)
    # unknowns i_a, i_b, v_s, i_in with v_g = 1
    matrix = np.array([[s * l_a, s * mutual, 0, 0],
                       [s * mutual, s * l_b, -1, 0],
                       [-1, 0, s * cgs, 1],
                       [0, 1, s * cgs + gm, 0]], dtype=complex)
    drive = np.array([1, 0, s * cgs, s * cgs + gm], dtype=complex)
    return np.linalg.solve(matrix, drive)[3]


# DERIVATIONS
def test_sympy_and_lcapy_agree(by_sympy, by_lcapy):
    assert by_sympy.symbols == by_lcapy.symbols
    assert sympy.simplify(by_sympy.admittance - by_lcapy.admittance) == 0


def test_unity_coupling_gives_eq1(derivation):
    s, l_a, l_b, k, cgs, gm = derivation.symbols
    n = sympy.Symbol("n", positive=True)
    unity = derivation.admittance.subs(k, -1).subs(l_a, n**2 * l_b)
    assert sympy.simplify(unity - sgtxfb.printed(s, l_b, n, cgs, gm)) == 0


def test_effective_ratio_form_is_exact(derivation):
    s, l_a, l_b, k, cgs, gm = derivation.symbols
    assert sympy.simplify(derivation.admittance - sgtxfb.lossless(s, l_a, l_b, k, cgs, gm)) == 0


def test_swapped_sense_moves_real_part(by_sympy):
    s = 2j * math.pi * F
    n = 2.0
    anti = evaluate(by_sympy, s, n**2 * L_B, L_B, -1.0, CGS, GM)
    aiding = evaluate(by_sympy, s, n**2 * L_B, L_B, 1.0, CGS, GM)

    assert anti.real == pytest.approx(sgtxfb.printed(s, L_B, n, CGS, GM).real, rel=1e-12)
    assert anti.real == pytest.approx(20.25e-3, rel=1e-12)
    assert aiding.real == pytest.approx(-(n - 1) * GM / n**2, rel=1e-12)
    assert anti.real - aiding.real == pytest.approx(2 * GM / n, rel=1e-12)


# XFMR1 POINT
def test_xfmr1_point_matches_numeric_solve(derivation):
    s = 2j * math.pi * F
    reference = solve_numeric(s, L_A, L_B, K, CGS, GM)
    assert evaluate(derivation, s, L_A, L_B, K, CGS, GM) == pytest.approx(reference, rel=1e-9)
    assert sgtxfb.lossless(s, L_A, L_B, K, CGS, GM) == pytest.approx(reference, rel=1e-9)
    assert reference == pytest.approx(10.7295e-3 - 8.6866e-3j, rel=1e-4)


def test_xfmr1_real_part_from_effective_ratio():
    omega = 2 * math.pi * F
    reference = solve_numeric(1j * omega, L_A, L_B, K, CGS, GM)

    ratio = sgtxfb.effective_ratio(L_A, L_B, K)
    leak = sgtxfb.leakage(L_B, K)
    assert ratio == pytest.approx(math.sqrt(L_A / L_B) / 0.51, rel=1e-12)
    assert leak == pytest.approx(L_B * (1 - 0.51**2), rel=1e-12)

    # Re{N / D} with N from eq. (1) at the effective ratio and D the leakage degeneration
    conductance = (ratio + 1) * GM / ratio**2
    susceptance = (ratio + 1) ** 2 * omega * CGS / ratio**2
    x = omega**2 * leak * CGS
    y = omega * leak * GM
    estimate = (conductance * (1 - x) + susceptance * y) / ((1 - x) ** 2 + y**2)
    assert reference.real == pytest.approx(estimate, rel=1e-9)

    # the ratio alone falls 18% short and sqrt(L_a / L_b) in eq. (1) nearly doubles it
    assert reference.real / conductance == pytest.approx(1.2144, rel=1e-4)
    naive = sgtxfb.printed(1j * omega, L_B, math.sqrt(L_A / L_B), CGS, GM).real
    assert naive / reference.real == pytest.approx(1.9344, rel=1e-4)


def test_first_order_degeneration_at_small_leakage():
    # 0.5 GHz keeps w L_leak gm near 0.04, so the expansion in the leakage applies
    omega = 2 * math.pi * 0.5e9
    real = solve_numeric(1j * omega, L_A, L_B, K, CGS, GM).real
    ratio = sgtxfb.effective_ratio(L_A, L_B, K)
    leak = sgtxfb.leakage(L_B, K)
    x = omega**2 * leak * CGS
    y = omega * leak * GM
    first = (ratio + 1) * GM / ratio**2 * (1 + (ratio + 2) * x)
    second = (2 * ratio + 3) * x**2 - y**2
    assert real / first - 1 == pytest.approx(second, rel=1e-2)


# INPUTS
GOOD = dict(s=2j * math.pi * F, inductance=L_B, ratio=2.0, cgs=CGS, gm=GM)


@pytest.mark.parametrize("name, value", [
    ("inductance", -L_B), ("inductance", 0.0), ("inductance", None), ("inductance", "0.69n"),
    ("inductance", float("nan")), ("ratio", 0.0), ("ratio", -2.0), ("cgs", -1e-18),
    ("gm", -1e-9), ("gm", None), ("inductance", np.array([L_B, -L_B])),
])
def test_printed_refuses(name, value):
    with pytest.raises(LucidbandError):
        sgtxfb.printed(**{**GOOD, name: value})


def test_printed_accepts_edges_and_arrays():
    assert np.isfinite(sgtxfb.printed(**{**GOOD, "inductance": 1e-18}))
    assert np.isfinite(sgtxfb.printed(**{**GOOD, "cgs": 0.0, "gm": 0.0}))
    values = sgtxfb.printed(2j * math.pi * np.array([5e9, 6e9]), np.array([L_B, 2 * L_B]), 2.0, CGS, GM)
    assert values.shape == (2,)


@pytest.mark.parametrize("k", [1.0 + 1e-9, -1.0 - 1e-9, 0.0, None, "-0.51"])
def test_effective_ratio_refuses(k):
    with pytest.raises(LucidbandError):
        sgtxfb.effective_ratio(L_A, L_B, k)


@pytest.mark.parametrize("k", [1.0, -1.0])
def test_effective_ratio_accepts_unity(k):
    assert sgtxfb.effective_ratio(4 * L_B, L_B, k) == pytest.approx(2.0)


@pytest.mark.parametrize("l_a, l_b, k", [(-L_A, L_B, K), (L_A, 0.0, K), (L_A, L_B, -1.0 - 1e-9)])
def test_lossless_and_leakage_refuse(l_a, l_b, k):
    with pytest.raises(LucidbandError):
        sgtxfb.lossless(2j * math.pi * F, l_a, l_b, k, CGS, GM)
    if l_b <= 0 or abs(k) > 1:
        with pytest.raises(LucidbandError):
            sgtxfb.leakage(l_b, k)


def test_lossless_refuses_negative_device():
    with pytest.raises(LucidbandError):
        sgtxfb.lossless(2j * math.pi * F, L_A, L_B, K, -CGS, GM)
    with pytest.raises(LucidbandError):
        sgtxfb.lossless(2j * math.pi * F, L_A, L_B, K, CGS, -GM)


# GENERAL FORM
FREQUENCIES = np.array([1e9, 5e9, 5.5e9, 6e9])
POINT = {"l_a": 2.66e-9, "l_b": 0.69e-9, "cgs": 130e-15, "gm": 27e-3}


def reduced(k, **parts):
    transformer = sgtxfb.Coupled(POINT["l_a"], POINT["l_b"], k)
    return sgtxfb.HalfCircuit(transformer=transformer, m1=sgtxfb.Device(gm=POINT["gm"], cgs=POINT["cgs"]), **parts)


@pytest.fixture(scope="module")
def derived():
    derivation = sgtxfb.derive_sympy()
    names = derivation.symbols
    return sympy.lambdify((names.s, names.l_a, names.l_b, names.k, names.cgs, names.gm), derivation.admittance)


@pytest.mark.parametrize("k", [-0.999, -0.51, -0.2, 0.51])
def test_general_form_reduces_to_the_derivation(derived, k):
    # every part beyond the windings, gm and Cgs left out
    expected = derived(2j * np.pi * FREQUENCIES, POINT["l_a"], POINT["l_b"], k, POINT["cgs"], POINT["gm"])
    assert sgtxfb.admittance(reduced(k), FREQUENCIES) == pytest.approx(expected, rel=1e-9)


def test_general_form_sees_each_part(derived):
    bare = sgtxfb.admittance(reduced(-0.51), FREQUENCIES)
    parts = {"input_capacitor": sgtxfb.Capacitor(1.5e-12), "block": sgtxfb.Capacitor(5e-12),
             "series": sgtxfb.Resistor(5.0), "bias": sgtxfb.Resistor(5e3), "source_wiring": sgtxfb.Resistor(0.5)}
    for name, part in parts.items():
        moved = sgtxfb.admittance(reduced(-0.51, **{name: part}), FREQUENCIES)
        assert np.max(np.abs(moved / bare - 1)) > 1e-3, name


def test_bias_resistor_adds_its_conductance():
    # a shunt at the gate with no input capacitor adds exactly 1 / R
    bare = sgtxfb.admittance(reduced(-0.51), FREQUENCIES)
    biased = sgtxfb.admittance(reduced(-0.51, bias=sgtxfb.Resistor(5e3)), FREQUENCIES)
    assert biased - bare == pytest.approx(np.full(len(FREQUENCIES), 2e-4), abs=1e-12)


def test_input_capacitor_adds_its_impedance_in_series():
    bare = sgtxfb.admittance(reduced(-0.51), FREQUENCIES)
    fed = sgtxfb.admittance(reduced(-0.51, input_capacitor=sgtxfb.Capacitor(1.5e-12, 0.05)), FREQUENCIES)
    expected = 1 / (1 / bare + 0.05 + 1 / (2j * np.pi * FREQUENCIES * 1.5e-12))
    assert fed == pytest.approx(expected, rel=1e-9)


def test_cascode_in_front_of_a_short_changes_little():
    # a cascode with a large gm into an AC short is close to M1's drain at ground
    strong = sgtxfb.Device(gm=10.0)
    short = sgtxfb.Resistor(1e-6)
    cascoded = sgtxfb.admittance(reduced(-0.51, cascode=strong, load=short), FREQUENCIES)
    grounded = sgtxfb.admittance(reduced(-0.51), FREQUENCIES)
    assert cascoded == pytest.approx(grounded, rel=1e-3)


def test_swapped_sense_moves_the_general_form():
    anti = sgtxfb.admittance(reduced(-0.51), FREQUENCIES)
    same = sgtxfb.admittance(reduced(0.51), FREQUENCIES)
    assert np.all(np.abs(anti.real - same.real) > 5e-3)


def test_reflection_of_a_match_and_of_an_open():
    assert sgtxfb.reflection(np.array([0.02])) == pytest.approx([0.0])
    assert sgtxfb.reflection(np.array([0.0])) == pytest.approx([1.0])
    assert sgtxfb.reflection(np.array([1.0]))[0].real < -0.9


@pytest.mark.parametrize("frequencies", [[0.0, 5e9], [-1e9], [np.nan]])
def test_general_form_refuses_frequencies_that_are_no_frequency(frequencies):
    with pytest.raises(LucidbandError, match="frequencies"):
        sgtxfb.admittance(reduced(-0.51), frequencies)


def test_cascode_without_a_load_is_refused():
    with pytest.raises(LucidbandError, match="drain load"):
        sgtxfb.admittance(reduced(-0.51, cascode=sgtxfb.Device(gm=0.03)), FREQUENCIES)


@pytest.mark.parametrize("k", [-1.0, 1.0, 1.2])
def test_coupled_windings_need_coupling_below_one(k):
    with pytest.raises(LucidbandError, match="k"):
        sgtxfb.admittance(reduced(k), FREQUENCIES)


def test_device_from_a_table_point_takes_every_value():
    point = {"gm": 1.0, "gmb": 2.0, "gds": 3.0, "cgs": 4.0, "cgd": 5.0, "csb": 6.0, "cdb": 7.0, "id": 8.0}
    assert sgtxfb.Device.from_point(point) == sgtxfb.Device(1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0)
    with pytest.raises(KeyError):
        sgtxfb.Device.from_point({"gm": 1.0})
