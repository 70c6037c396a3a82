import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lucidband import amplifier, budget, devices, geometry, layout, passives, sizes, spec
from lucidband.errors import LucidbandError

ROOT = Path(__file__).parents[1]
SIZES = ROOT / "design/ifamp.sizes.toml"
OMEGA = 2 * math.pi * np.array([1e9, 5.5e9])
T0 = amplifier.T0
K = amplifier.BOLTZMANN


# NETWORK
def test_resistor_noise_at_its_node_is_4ktr():
    network = amplifier.Network(OMEGA)
    network.admittance("a", None, 1 / 200.0, T0)
    impedance = network.impedance()
    assert network.output_noise(impedance, "a") == pytest.approx(4 * K * T0 * 200.0, rel=1e-12)


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_pad_has_a_noise_figure_equal_to_its_loss(loss_db):
    # a 50 ohm pi attenuator between a 50 ohm source and a noiseless 50 ohm load
    ratio = 10 ** (loss_db / 20)
    shunt = 50 * (ratio + 1) / (ratio - 1)
    series = 50 * (ratio ** 2 - 1) / (2 * ratio)
    network = amplifier.Network(OMEGA)
    network.admittance("pin", None, 1 / shunt, T0)
    network.admittance("pin", "out", 1 / series, T0)
    network.admittance("out", None, 1 / shunt, T0)
    driven = network.impedance([("pin", np.full(2, 1 / 50)), ("out", np.full(2, 1 / 50))])
    pin, out = network.names.index("pin"), network.names.index("out")
    own = network.output_noise(driven, "out")
    from_source = np.abs(driven[:, out, pin]) ** 2 * 4 * K * T0 / 50
    assert 10 * np.log10(1 + own / from_source) == pytest.approx([loss_db, loss_db], abs=1e-9)


def test_transconductance_draws_its_current_from_the_right_node():
    # g v(a) out of node b into ground, node b held by 1 kohm: v(b) = -g R v(a)
    network = amplifier.Network(OMEGA)
    network.admittance("a", None, 1e-3)
    network.admittance("b", None, 1e-3)
    network.transconductance(None, "b", "a", None, 0.01)
    impedance = network.impedance()
    gain = impedance[:, 1, 0] / impedance[:, 0, 0]
    assert gain == pytest.approx([-10.0, -10.0])


def test_unknown_node_in_a_shunt_is_refused():
    network = amplifier.Network(OMEGA)
    network.admittance("a", None, 1e-3)
    with pytest.raises(ValueError):
        network.impedance([("b", np.ones(2))])


# TWO-PORT
def test_series_resistor_s_parameters():
    resistance = 30.0
    impedance = np.array([[[resistance + 1e6, 1e6], [1e6, 1e6]]], dtype=complex)   # 1 Mohm shunt behind it
    s = amplifier.two_port_s(impedance, np.array([50.0, 50.0]))
    assert s[0, 0, 0].real == pytest.approx(resistance / (resistance + 100), rel=1e-3)
    assert s[0, 1, 0] == pytest.approx(s[0, 0, 1])


def test_mu_of_a_unilateral_two_port_is_one_over_s22():
    for s11, s22 in ((0.3, 0.6), (0.6, 0.3)):
        s = np.array([[[s11, 0.0], [2.0, s22]]], dtype=complex)
        assert amplifier.edwards_sinsky(s)[0] == pytest.approx(1 / s22)


def test_mu_falls_below_one_past_a_reflection_of_one():
    s = np.array([[[0.2, 0.0], [2.0, 1.01]]], dtype=complex)
    assert amplifier.edwards_sinsky(s)[0] < 1


# DEVICE INTERCEPT
def cubic_table(first, third):
    """A stand-in table of a device with Id = first v + third v^3 about v = 0."""
    def at(voltage, vds, width):
        return {"gm": first + 3 * third * voltage ** 2}
    return SimpleNamespace(at=at)


@pytest.mark.parametrize("first, third", [(0.03, -0.05), (0.03, 0.05), (0.01, -0.2)])
def test_intercept_of_a_cubic_device(first, third):
    found = amplifier.intercept(cubic_table(first, third), 0.0, 0.6, 1.0)
    assert found == pytest.approx(math.sqrt(4 * first / (3 * abs(third))), rel=1e-9)


def test_intercept_of_a_linear_device_is_infinite():
    assert amplifier.intercept(cubic_table(0.03, 0.0), 0.0, 0.6, 1.0) == math.inf


# MARGINS
def figures(corner, gain=18.0, ripple=1.0, s11=-15.0, nf=3.0, iip3=-6.0, mu=1.05, supply=9.0):
    band = np.array([5e9, 6e9])
    return amplifier.Figures(corner, band, np.array([gain, gain + ripple]), np.array([s11, s11 - 1]),
                             np.array([nf, nf - 0.5]), np.zeros(2), np.array([1e8, 2e10]), np.array([mu, mu + 1]),
                             iip3, supply)


@pytest.mark.parametrize("row, just_met, just_missed", [
    ("gain", {"gain": budget.GAIN_MIN_DB}, {"gain": budget.GAIN_MIN_DB - 0.01}),
    ("ripple", {"ripple": budget.RIPPLE_MAX_DB}, {"ripple": budget.RIPPLE_MAX_DB + 0.01}),
    ("s11", {"s11": budget.S11_MAX_DB}, {"s11": budget.S11_MAX_DB + 0.01}),
    ("nf", {"nf": budget.NF_MAX_DB}, {"nf": budget.NF_MAX_DB + 0.01}),
    ("iip3", {"iip3": budget.IIP3_MIN_DBM}, {"iip3": budget.IIP3_MIN_DBM - 0.01}),
    ("mu", {"mu": budget.MU_MIN}, {"mu": budget.MU_MIN - 0.001}),
    ("supply", {"supply": budget.SUPPLY_MAX_MA}, {"supply": budget.SUPPLY_MAX_MA + 0.01}),
])
def test_each_margin_at_and_just_past_its_limit(row, just_met, just_missed):
    assert budget.margins([figures("tt", **just_met)]).values[row] == pytest.approx(0, abs=1e-12)
    assert budget.margins([figures("tt", **just_met)]).met
    missed = budget.margins([figures("tt", **just_missed)])
    assert missed.values[row] < 0
    assert not missed.met


def test_worst_corner_is_picked_in_either_order():
    good, bad = figures("tt", gain=19.0, nf=2.0), figures("ss_hot", gain=16.0, nf=5.0)
    for order in ((good, bad), (bad, good)):
        found = budget.margins(list(order)).values
        assert found["gain"] == pytest.approx(16.0 - budget.GAIN_MIN_DB)
        assert found["nf"] == pytest.approx(budget.NF_MAX_DB - 5.0)


def test_score_is_the_least_scaled_margin():
    found = budget.margins([figures("tt", gain=17.0, mu=1.03)])
    assert found.score == pytest.approx(min(0.5 / budget.SCALES["gain"], 0.01 / budget.SCALES["mu"],
                                            *(value / budget.SCALES[row] for row, value in found.values.items())))


# THE CHOSEN DESIGN
@pytest.fixture(scope="module")
def chosen():
    return budget.design_from_sizes(sizes.read(SIZES))


@pytest.fixture(scope="module")
def corners(chosen, tmp_path_factory):
    built = devices.ensure_tables(spec.corners(), ("sg13_lv_nmos",))
    tables = {corner.name: table for _, corner, table, _ in built}
    return budget.corner_set(spec.corners(), tables, tmp_path_factory.mktemp("corners"), chosen)


def test_design_reads_back_from_the_sizes(chosen):
    data = sizes.read(SIZES)
    assert chosen.stage2.transformer.tap_q == data["stage2"]["tap_q"]
    assert chosen.stage2.current_ma == data["stage2"]["id_ma"]
    assert chosen.output_pf == data["output"]["output_pf"]
    assert chosen.supply_ma == pytest.approx(data["budget"]["corner"]["tt"]["supply_ma"], abs=1e-3)


def test_model_repeats_the_figures_in_the_sizes(chosen, corners):
    written = sizes.read(SIZES)["budget"]["corner"]
    for name, data in corners.items():
        found = amplifier.evaluate(chosen, data)
        assert found.gain_min_db == pytest.approx(written[name]["gain_min_db"], abs=2e-3)
        assert found.s11_max_db == pytest.approx(written[name]["s11_max_db"], abs=2e-3)
        assert found.mu_min == pytest.approx(written[name]["mu_min"], abs=2e-5)


def test_chosen_design_meets_every_margin(chosen, corners):
    found = budget.margins([amplifier.evaluate(chosen, data) for data in corners.values()])
    assert found.met, found.values


def test_search_keeps_to_its_count_and_repeats(chosen, corners):
    first = budget.search(chosen, corners, budget=4)
    second = budget.search(chosen, corners, budget=4)
    assert first.evaluations <= 4
    assert first.design == second.design
    assert first.margins.values == second.margins.values


def test_search_refuses_a_start_that_breaks_a_spiral_limit(chosen, corners):
    import dataclasses
    tiny = dataclasses.replace(chosen.stage2.transformer, outer=40000)
    start = dataclasses.replace(chosen, stage2=dataclasses.replace(chosen.stage2, transformer=tiny))
    with pytest.raises(LucidbandError, match="starting design"):
        budget.search(start, corners, budget=2)


def test_rppd_that_was_not_characterised_is_refused(chosen, corners):
    import dataclasses
    other = dataclasses.replace(chosen, shunt_ohm=3000.0)
    with pytest.raises(LucidbandError, match="no rppd"):
        amplifier.evaluate(other, corners["tt"])


def test_speed_needs_a_candidate():
    with pytest.raises(LucidbandError, match="at least one candidate"):
        budget.main(["--speed", "0"])


def test_winding_rule_holds_at_the_band_as_well():
    from lucidband import geometry
    # 290 um reads 3.83 nH at DC and 4.15 nH at 5.5 GHz, 280 um 3.62 and 3.88 nH
    study = geometry.Spiral(outer=290000, width=10000, space=5000, quarters=16, tap_q=12, lead=20000)
    chosen = geometry.Spiral(outer=280000, width=10000, space=5000, quarters=16, tap_q=12, lead=20000)
    assert not budget.spiral_fits(study)
    assert budget.spiral_fits(chosen)


def diagonal_at(stage, data, names, plate_on_feed=True):
    omega = np.array([2 * math.pi * 5.5e9])
    network = amplifier.Network(omega)
    amplifier.add_stage(network, data, stage, "1", "pin", 0.5, plate_on_feed=plate_on_feed)
    return {name: sum(y[0] for row, column, y in network.stamps if row == column == network.names.index(name))
            for name in names}, omega[0]


def test_stage1_input_plate_sits_on_the_pin(chosen, corners):
    bare = dataclasses.replace(chosen.stage1, wiring=())
    on_pin, omega = diagonal_at(bare, corners["tt"], ("pin", "g1"))
    on_gate, _ = diagonal_at(bare, corners["tt"], ("pin", "g1"), plate_on_feed=False)
    plate = passives.plate_capacitance(passives.square_mim("C", chosen.stage1.input_pf)) * 1e-12
    assert on_pin["pin"] - on_gate["pin"] == pytest.approx(1j * omega * plate)
    assert on_gate["g1"] - on_pin["g1"] == pytest.approx(1j * omega * plate)


def test_drawn_wiring_replaces_the_plates(chosen, corners):
    # the extraction holds the plates of the input MIM and Cb, so the wiring takes their place
    wired, omega = diagonal_at(chosen.stage1, corners["tt"], ("pin", "b1", "d1"))
    bare, _ = diagonal_at(dataclasses.replace(chosen.stage1, wiring=()), corners["tt"], ("pin", "b1", "d1"))
    touching = {name: sum(value for first, second, value in chosen.stage1.wiring if name in (first, second))
                for name in ("pin", "block", "drain")}
    plates = {name: passives.plate_capacitance(passives.square_mim("C", value)) * 1e-12
              for name, value in (("pin", chosen.stage1.input_pf), ("block", chosen.stage1.block_pf))}
    assert wired["pin"] - bare["pin"] == pytest.approx(1j * omega * (touching["pin"] - plates["pin"]))
    assert wired["b1"] - bare["b1"] == pytest.approx(1j * omega * (touching["block"] - plates["block"]))
    assert wired["d1"] - bare["d1"] == pytest.approx(1j * omega * touching["drain"])
    assert touching["drain"] > 50e-15


@pytest.fixture(scope="module")
def router():
    return layout.drain_router(sizes.read(SIZES, layout.STAGE1_SECTIONS))


def test_moves_route_stage1_drain_only(chosen, corners, router):
    typical = corners["tt"].table
    for move in budget.moves(chosen, typical, router):
        assert move.stage1.drain == router(geometry.base(move.stage1.drain))
        assert not isinstance(move.stage2.drain, geometry.Routed)
    widened = [move for move in budget.moves(chosen, typical, router)
               if move.stage1.drain.outer == chosen.stage1.drain.outer + budget.OUTER_STEP]
    assert len(widened) == 1 and widened[0].stage1.drain.resistances


@pytest.mark.parametrize("room, widens", [(0, True), (-budget.OUTER_STEP, False)])
def test_moves_leave_out_a_drain_spiral_the_route_refuses(chosen, corners, router, room, widens):
    largest = chosen.stage1.drain.outer + budget.OUTER_STEP + room

    def route(shape):
        return None if shape.outer > largest else router(shape)

    outers = {move.stage1.drain.outer for move in budget.moves(chosen, corners["tt"].table, route)}
    assert (chosen.stage1.drain.outer + budget.OUTER_STEP in outers) is widens


DERIVED = {"stage1.drain.routes", "stage1.drain.resistances", "stage2.width_um", "stage2.fingers"}


def flat(value, prefix=""):
    if isinstance(value, geometry.Routed):
        return {**flat(value.shape, prefix), f"{prefix}routes": value.routes, f"{prefix}resistances": value.resistances}
    if dataclasses.is_dataclass(value):
        found = {}
        for field in dataclasses.fields(value):
            found.update(flat(getattr(value, field.name), f"{prefix}{field.name}."))
        return found
    return {prefix.rstrip("."): value}


def changed_knobs(design, move):
    before, after = flat(design), flat(move)
    return {key for key in before if before[key] != after[key] and key not in DERIVED}


def test_pair_moves_step_two_knobs_once_each(chosen, corners):
    typical = corners["tt"].table
    route = layout.drain_router(sizes.read(SIZES, layout.STAGE1_SECTIONS))
    knobs = {knob for knob, _ in budget.steps(typical, route)}
    singles = budget.moves(chosen, typical, route)
    pairs = budget.pair_moves(chosen, typical, route)
    assert all(len(changed_knobs(chosen, move)) == 1 for move in singles)
    assert len(pairs) == len(set(pairs)) and not set(pairs) & set(singles)
    assert all(len(changed_knobs(chosen, move)) == 2 for move in pairs)
    assert {knob for move in pairs for knob in changed_knobs(chosen, move)} == knobs
    for move in pairs:
        if "stage1.drain.outer" in changed_knobs(chosen, move):
            assert move.stage1.drain == route(move.stage1.drain)


@pytest.mark.parametrize("value, delta, stepped", [(0.0, 0.025, budget.TUNE_MIN_PF), (0.0, -0.025, 0.0),
                                                  (0.075, -0.025, 0.0), (0.1, -0.025, 0.075), (0.075, 0.025, 0.1)])
def test_tuning_steps_between_no_mim_and_the_least_mim(value, delta, stepped):
    assert budget._tune(value, delta) == pytest.approx(stepped)
