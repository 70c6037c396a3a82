import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from lucidband import confirm, geometry, layout, passives, sizes, spec
from lucidband.amplifier import BOLTZMANN, T0, Design, Stage
from lucidband.errors import LucidbandError

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests/cases"
CORNERS = {corner.name: corner for corner in spec.corners(ROOT / spec.LIMITS)}
TONES = (5.45e9, 5.55e9, 5.35e9, 5.65e9)


# STUDY POINT
def study_point():
    drain = geometry.Symmetric(outer=500000, width=12000, space=5000, lead=20000)
    first = Stage(transformer=layout.transformer(sizes.read(ROOT / "design/ifamp.sizes.toml", ("xfmr1",))),
                  width_um=192.0, fingers=64, current_ma=2.373, input_pf=1.5, block_pf=5.0, series_ohm=5.0,
                  bias_ohm=5000.0, drain=drain, tune_pf=0.075)
    second = Stage(transformer=geometry.Spiral(outer=290000, width=10000, space=5000, quarters=16, tap_q=12,
                                               lead=20000),
                   width_um=180.0, fingers=60, current_ma=1.9, input_pf=2.0, block_pf=5.0, series_ohm=5.0,
                   bias_ohm=5000.0, drain=drain, tune_pf=0.1)
    return Design(first, second, output_pf=0.3)


@pytest.fixture(scope="module")
def design():
    return study_point()


@pytest.fixture(scope="module")
def typical_deck(design):
    return confirm.deck(design, CORNERS["tt"])


def instances(text, model):
    return [line.split() for line in text.splitlines() if f" {model} " in line]


# DECK TEXT
def test_deck_loads_the_corner(design):
    text = confirm.deck(design, CORNERS["ss_hot"])
    for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 85", ".param vdd=1.08", ".param rmetal=1.32"):
        assert line in text.splitlines(), line
    include = re.search(r"^\.include (\S+)$", text, re.M).group(1)
    assert Path(include).is_absolute() and Path(include) == ROOT / "models/spirals.lib"


def test_every_spiral_passes_rmetal_and_carries_its_capacitors(typical_deck):
    lines = instances(typical_deck, "inductor3")
    assert sorted(words[0] for words in lines) == ["XD1", "XD2", "XT1n", "XT1p", "XT2n", "XT2p"]
    for words in lines:
        assert words[-1] == "rmetal={rmetal}"
        name = words[0][1:]
        assert re.search(rf"^C{name}_ox0 {words[1]} ", typical_deck, re.M), name
        assert re.search(rf"^C{name}_la_lb {words[1]} {words[3]} ", typical_deck, re.M), name


def test_spiral_nets(typical_deck):
    nets = {words[0]: words[1:5] for words in instances(typical_deck, "inductor3")}
    assert nets["XT1p"] == ["la1p", "vss", "lb1p", "vss"]
    assert nets["XT2n"] == ["la2n", "vss", "lb2n", "vss"]
    assert nets["XD1"] == ["d1p", "tap1", "d1n", "vss"]
    assert nets["XD2"] == ["d2p", "tap2", "d2n", "vss"]


def test_transformer_values_follow_the_drawn_shape(design, typical_deck):
    expected = confirm.deck_values(design.stage2.transformer)
    line = next(words for words in instances(typical_deck, "inductor3") if words[0] == "XT2p")
    values = dict(word.split("=", 1) for word in line[6:])
    assert values["w"] == f"{expected['w']:.6g}u"
    assert values["nr_r"] == str(expected["nr_r"])
    assert float(values["la"]) == pytest.approx(3.83e-9, rel=0.01)


def test_deck_realises_the_passives_and_devices(design, typical_deck):
    lines = set(typical_deck.splitlines())
    assert passives.square_mim("CIN1p", 1.5).instance("g1p", "inp") in lines
    assert re.search(r"^CCIN1p_plate inp vss ", typical_deck, re.M)
    assert re.search(r"^CCIN2n_plate g2n vss ", typical_deck, re.M)
    assert passives.square_mim("CIN2n", 2.0).instance("d1n", "g2n") in lines
    assert passives.square_mim("CT1p", 0.075).instance("d1p", "vss") in lines
    assert passives.square_mim("COP", 0.3).instance("d2p", "outp") in lines
    assert passives.rppd_of_length("RS2p", 5.0, 0.5).instance("b2p", "la2p", "vss") in lines
    assert passives.rppd_of_width("RB1n", 5000.0, 1.0).instance("g1n", "bias1", "vss") in lines
    assert "XMA1p x1p g1p s1p vss sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=0.57p ps=3.38u pre_layout=0 m=64" in lines
    assert "XMC2n d2n vdd x2n vss sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=0.57p ps=3.38u pre_layout=0 m=60" in lines
    assert len(instances(typical_deck, "cap_cmim")) == 14


def test_untuned_stage_and_no_source_wiring(design):
    bare = dataclasses.replace(design, stage1=dataclasses.replace(design.stage1, tune_pf=0.0),
                               source_wiring_ohm=0.0)
    text = confirm.deck(bare, CORNERS["tt"])
    assert not re.search(r"^XCT1", text, re.M)
    assert re.search(r"^XCT2p ", text, re.M)
    assert not re.search(r"^RW", text, re.M)
    assert "XMA1p x1p g1p lb1p vss sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=0.57p ps=3.38u pre_layout=0 m=64" in text.splitlines()


def test_output_shunt(design, typical_deck):
    assert not re.search(r"^XRSH", typical_deck, re.M)
    text = confirm.deck(dataclasses.replace(design, shunt_ohm=400.0), CORNERS["tt"])
    for side in "pn":
        shunt = passives.rppd_of_width(f"RSH{side.upper()}", 400.0, 1.0)
        assert shunt.instance(f"out{side}", "vss", "vss") in text.splitlines()


def test_bias_search_aims_at_the_planned_current(typical_deck):
    assert "meas dc bias1_v find v(bias1) when side_ma=2.373" in typical_deck
    assert "meas dc bias2_v find v(bias2) when side_ma=1.9" in typical_deck
    assert typical_deck.index("alter vbias2") < typical_deck.index("\nac ")


def test_unknown_corner_libraries_fail(design):
    for change in ({"process": "nokit"}, {"res": "nokit"}, {"cap": "nokit"}):
        with pytest.raises(LucidbandError):
            confirm.deck(design, dataclasses.replace(CORNERS["tt"], **change))


def test_unknown_analysis_fails(design):
    with pytest.raises(LucidbandError, match="no analysis"):
        confirm.deck(design, CORNERS["tt"], ("ac", "hb"))


def test_tone_level():
    # -30 dBm available from 100 ohm: (2 e)^2 / (8 x 100) = 1 uW
    emf = confirm.tone_emf(-30.0, 50.0)
    assert (2 * emf) ** 2 / (8 * 100) == pytest.approx(1e-6, rel=1e-9)


# BAND FIGURES
BAND = np.linspace(5e9, 6e9, 11)


def test_band_figures_by_hand():
    gain = np.array([18.0, 18.5, 19.0, 19.2, 19.1, 18.9, 18.7, 18.6, 18.4, 18.3, 18.2])
    s11 = -15 + 0.1 * np.arange(11)
    found = confirm.band_figures(BAND, gain, s11)
    assert found == pytest.approx({"gain_min_db": 18.0, "ripple_db": 1.2, "s11_max_db": -14.0})


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(order):
    values = np.array([3.0, 1.0, 2.0, 5.0, 4.0] + [3.0] * 6)[::order]
    assert confirm.least_in(BAND, values, (5e9, 6e9)) == 1.0
    assert confirm.greatest_in(BAND, values, (5e9, 6e9)) == 5.0


def test_points_outside_the_band_are_left_out():
    frequencies = np.array([4.99e9, 5e9, 5.5e9, 6e9, 6.01e9])
    values = np.array([-9.0, 1.0, 2.0, 3.0, 9.0])
    assert confirm.least_in(frequencies, values, (5e9, 6e9)) == 1.0
    assert confirm.greatest_in(frequencies, values, (5e9, 6e9)) == 3.0


def test_sweep_just_short_of_a_band_edge_fails():
    assert confirm.within(np.array([5e9 * (1 + 0.5e-9), 6e9]), (5e9, 6e9)).all()
    with pytest.raises(LucidbandError, match="does not reach"):
        confirm.within(np.array([5e9 * (1 + 2e-9), 6e9]), (5e9, 6e9))
    with pytest.raises(LucidbandError, match="does not reach"):
        confirm.within(np.array([5e9, 6e9 * (1 - 2e-9)]), (5e9, 6e9))


# NOISE FIGURE
def test_noise_figure_by_hand():
    # 100 ohm source, half its EMF at the load: the source puts 4 k T0 100 / 4 there; the same
    # again from the amplifier is F = 2
    source = 4 * BOLTZMANN * T0 * 100 * 0.25
    found = confirm.noise_figure_db(np.sqrt([source, 3 * source]), np.array([0.5, -0.5j]), 100.0)
    assert found == pytest.approx([10 * math.log10(2), 10 * math.log10(4)])


def test_noiseless_amplifier_reads_zero_db():
    assert confirm.noise_figure_db(np.zeros(3), np.ones(3), 100.0) == pytest.approx(np.zeros(3))


@pytest.mark.parametrize("noise, transfer, source", [
    ([-1e-9], [1.0], 100.0), ([np.nan], [1.0], 100.0), ([1e-9], [0.0], 100.0), ([1e-9], [1.0], 0.0)])
def test_noise_figure_refuses_bad_input(noise, transfer, source):
    with pytest.raises(LucidbandError):
        confirm.noise_figure_db(np.array(noise), np.array(transfer), source)


# STABILITY
def test_mu_of_a_unilateral_two_port_is_one_over_s22():
    # S12 = 0: the denominator is |S22| (1 - |S11|^2), so mu = 1 / |S22|
    s = np.array([[[0.3, 0.0], [3.0, 0.5j]], [[-0.2j, 0.0], [10.0, 0.25]]])
    assert confirm.edwards_sinsky(s) == pytest.approx([2.0, 4.0])


def test_mu_of_a_matched_attenuator_is_its_loss():
    loss = 10 ** (6 / 10)
    s = np.array([[[0.0, 1 / math.sqrt(loss)], [1 / math.sqrt(loss), 0.0]]])
    assert confirm.edwards_sinsky(s) == pytest.approx([loss])


def test_mu_undefined_fails():
    with pytest.raises(LucidbandError, match="undefined"):
        confirm.edwards_sinsky(np.array([[[0.5, 0.0], [0.0, 0.0]]]))


def test_s_matrix_of_a_series_resistor():
    # R in series between two 50 ohm ports: S11 = R / (R + 100), S21 = 100 / (R + 100)
    resistance, z0 = 50.0, 50.0
    current = np.array([1 / (2 * z0 + resistance)])
    forward = ((1 - z0 * current, current), (z0 * current, -current))     # 1 V EMF behind port 1
    reverse = ((z0 * current, -current), (1 - z0 * current, current))
    s = confirm.s_matrix(forward, reverse, (z0, z0))
    assert s[0] == pytest.approx(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]]))


def test_s_matrix_needs_two_independent_runs():
    run = ((np.array([1.0]), np.array([0.01])), (np.array([0.5]), np.array([-0.01])))
    with pytest.raises(LucidbandError, match="independently"):
        confirm.s_matrix(run, run, (100.0, 200.0))


# TWO-TONE EXTRACTION
def test_intercept_by_hand():
    # 60 dB between fundamental and product at -30 dBm: IIP3 = -30 + 60 / 2
    assert confirm.intercept_dbm((1.0, 1.0), (1e-3, 1e-3), -30.0) == pytest.approx(0.0)


@pytest.mark.parametrize("third", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_intercept_takes_the_worse_side(third):
    assert confirm.intercept_dbm((1.0, 1.0), third, -30.0) == pytest.approx(-30 + 10 * math.log10(500))


@pytest.mark.parametrize("fundamental", [(1.0, 0.5), (0.5, 1.0)])
def test_intercept_pairs_each_product_with_its_neighbour(fundamental):
    expected = -30 + 10 * math.log10(0.5 / 1e-3)
    assert confirm.intercept_dbm(fundamental, (1e-3, 1e-3), -30.0) == pytest.approx(expected)


def test_product_just_above_the_floor_margin_passes_and_just_below_fails():
    floor = 1e-6
    limit = floor * 10 ** (confirm.FLOOR_MARGIN_DB / 20)
    confirm.intercept_dbm((1.0, 1.0), (limit * 1.001, limit * 1.001), -30.0, floor)
    with pytest.raises(LucidbandError, match="floor"):
        confirm.intercept_dbm((1.0, 1.0), (limit * 1.001, limit * 0.999), -30.0, floor)


def uneven_waveform(amplitudes, frequencies, stop=confirm.SETTLE + confirm.WINDOW):
    generator = np.random.default_rng(7)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(1.5e-12, 2.5e-12, 15000))])
    time = time[time <= stop + 3e-12]
    signal = sum(a * np.cos(2 * math.pi * f * time + 0.3 * k)
                 for k, (a, f) in enumerate(zip(amplitudes, frequencies)))
    return time, signal


def test_tone_amplitudes_from_uneven_points():
    amplitudes = (0.15, 0.14, 5e-4, 3e-4)
    time, signal = uneven_waveform(amplitudes, TONES)
    found, _, _ = confirm.tone_amplitudes(time, signal, TONES)
    assert found == pytest.approx(amplitudes, abs=1e-7)


def test_waveform_extraction_by_hand():
    time, signal = uneven_waveform((0.15, 0.15, 1.5e-4, 3e-4), TONES)
    iip3, _, floor = confirm.iip3_from_waveform(time, signal, -30.0)
    assert iip3 == pytest.approx(-30 + 10 * math.log10(500), abs=1e-3)
    assert floor < 1e-7


def test_window_off_whole_cycles_fails():
    time, signal = uneven_waveform((0.15,), (5.45e9,))
    cycles = 5.45e9 * confirm.WINDOW
    near = (cycles + 0.5 * confirm.CYCLE_TOLERANCE) / confirm.WINDOW
    past = (cycles + 2 * confirm.CYCLE_TOLERANCE) / confirm.WINDOW
    confirm.tone_amplitudes(time, signal, (near,))
    with pytest.raises(LucidbandError, match="whole"):
        confirm.tone_amplitudes(time, signal, (past,))


def test_waveform_short_of_the_window_fails():
    time, signal = uneven_waveform((0.15,), (5.45e9,), stop=confirm.SETTLE + confirm.WINDOW - 3 * confirm.STEP)
    with pytest.raises(LucidbandError, match="short of the window"):
        confirm.tone_amplitudes(time, signal, (5.45e9,))


# DATA FILES
def test_missing_data_file_fails(tmp_path):
    with pytest.raises(LucidbandError, match="wrote no band.dat"):
        confirm.collect(tmp_path, {}, ("noise",))


@pytest.mark.parametrize("case", ["confirm_noise_garbled.dat", "confirm_noise_short_row.dat"])
def test_garbled_data_file_fails(case):
    with pytest.raises(LucidbandError, match="garbled"):
        confirm.read_table(CASES / case, ["frequency", "onoise_spectrum"])


def test_data_file_with_other_columns_fails():
    with pytest.raises(LucidbandError, match="columns"):
        confirm.read_table(CASES / "confirm_noise_columns.dat", ["frequency", "onoise_spectrum"])


# HAND CASES IN NGSPICE
def test_cubic_intercept(tmp_path):
    # y = a1 x + a3 x^3 of the pin voltage x, into the load. With A per tone, each fundamental is
    # a1 A + 9/4 a3 A^3 and each product 3/4 |a3| A^3; the intercept is sqrt(4 a1 / (3 |a3|)).
    # A matched pin voltage of amplitude A is A^2 / 200 W available from 100 ohm.
    a1, a3 = 10.0, -200.0
    cubic = f"({a1:g}*v(inp,inn) + ({a3:g})*v(inp,inn)*v(inp,inn)*v(inp,inn))"
    circuit = ["Rtp inp 0 50", "Rtn inn 0 50", f"Bp outp 0 v = 0.5*{cubic}", f"Bn outn 0 v = -0.5*{cubic}"]
    text = confirm.compose("cubic two-port", [], circuit, [], ("ip3",))
    found = confirm.run_deck(text, tmp_path / "cubic", ("ip3",))

    amplitude = math.sqrt(200 * 1e-3 * 10 ** (confirm.TONE_DBM / 10))
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * abs(a3) * amplitude ** 3
    two_tone = confirm.TONE_DBM + 10 * math.log10(abs(fundamental) / product)
    intercept = 10 * math.log10(4 * a1 / (3 * abs(a3)) / 200 / 1e-3)
    assert found["iip3_dbm"] == pytest.approx(two_tone, abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(intercept, abs=0.05)


def test_matched_pad(tmp_path):
    # A 6 dB pi pad between 50 ohm ends on each side, at 290 K: its noise figure is its loss, and
    # with S11 = S22 = 0 and S21 = S12 = 1 / K, mu = K^2.
    k = 10 ** (6 / 20)
    shunt, series = 50 * (k + 1) / (k - 1), 50 * (k * k - 1) / (2 * k)
    circuit = []
    for side in "pn":
        circuit += [f"Ra{side} in{side} 0 {shunt:.6g}", f"Rb{side} in{side} out{side} {series:.6g}",
                    f"Rc{side} out{side} 0 {shunt:.6g}"]
    analyses = ("ac", "noise", "sparam")
    text = confirm.compose("matched pad", [".temp 16.85"], circuit, [], analyses, 50.0, 50.0)
    found = confirm.run_deck(text, tmp_path / "pad", analyses, 50.0, 50.0)
    assert found["nf_max_db"] == pytest.approx(6.0, abs=0.01)
    assert found["gain_min_db"] == pytest.approx(-6.0, abs=0.01)
    assert found["ripple_db"] == pytest.approx(0.0, abs=0.01)
    assert found["s11_max_db"] < -60
    assert found["mu_min"] == pytest.approx(k * k, rel=1e-3)


def test_current_out_of_the_bias_sweep_fails(design, tmp_path):
    greedy = dataclasses.replace(design, stage2=dataclasses.replace(design.stage2, current_ma=60.0))
    with pytest.raises(LucidbandError, match="bias2_v"):
        confirm.run(greedy, CORNERS["tt"], tmp_path / "greedy", ("ac",))


# STUDY POINT AT TT
@pytest.fixture(scope="module")
def typical(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("confirm") / "tt"
    return folder, confirm.run(design, CORNERS["tt"], folder)


def test_every_figure_is_printed_or_computed(typical):
    folder, found = typical
    printed = (folder / "run.out").read_text()
    for name in ("gain_min_db", "ripple_db", "s11_max_db", "idd_ma", "bias1_v", "bias2_v"):
        assert re.search(rf"^{name} = \S+$", printed, re.M), name
    for name in ("gain_min_db", "ripple_db", "s11_max_db", "nf_max_db", "idd_ma", "mu_min", "iip3_dbm"):
        assert math.isfinite(found[name]), name


def test_supply_current_is_the_plan(typical):
    _, found = typical
    assert found["idd_ma"] == pytest.approx(2 * (2.373 + 1.9), rel=0.005)
    assert found["stage1_ma"] == pytest.approx(2 * 2.373, rel=0.002)
    assert found["stage2_ma"] == pytest.approx(2 * 1.9, rel=0.002)


def test_figures_are_sane(typical):
    _, found = typical
    assert 10 < found["gain_min_db"] < 30
    assert 0 <= found["ripple_db"] < 3
    assert found["s11_max_db"] < -5
    assert 0 < found["nf_max_db"] < 6
    assert 1 <= found["mu_min"] < 2
    assert -15 < found["iip3_dbm"] < 5
    for name in ("cascode1_v", "cascode2_v"):
        assert 0.3 < found[name] < CORNERS["tt"].vdd - 0.3, name


def test_printed_figures_match_the_written_data(typical):
    _, found = typical
    for name, value in found["computed"].items():
        assert value == pytest.approx(found[name], abs=1e-3), name


def test_arrays_for_the_model(typical):
    _, found = typical
    band = found["band"]
    assert band[0] == pytest.approx(5e9) and band[-1] == pytest.approx(6e9)
    for name in ("gain_db", "s11_db", "nf_db", "yin", "yin_n"):
        assert found[name].shape == band.shape, name
    assert np.all(found["yin"].real > 0)
    assert np.max(np.abs(found["yin"] / found["yin_n"] - 1)) < 0.01
    assert found["wide"][0] == pytest.approx(0.1e9) and found["wide"][-1] == pytest.approx(20e9)
