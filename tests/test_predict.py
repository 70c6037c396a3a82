from pathlib import Path

import numpy as np
import pytest

from lucidband import confirm, predict
from lucidband.errors import LucidbandError

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "predict_wiring.spice"
STAGE1 = CASES / "predict_wiring_stage1.spice"
ADMITTANCE = CASES / "predict_yin.dat"
FEMTO = 1e-15


def as_table(capacitors):
    table = {}
    for first, second, value in capacitors:
        assert (first, second) not in table, f"{first}, {second} listed twice"
        table[first, second] = value
    return table


def before_ends(line):
    return NETLIST.read_text().replace(".ends stage1_core", f"{line}\n.ends stage1_core")


def core_wiring(text, side):
    return predict.wiring(text, side, cell="stage1_core")


# VALUES
@pytest.mark.parametrize("text, value", [("2f", 2e-15), ("0.02p", 2e-14), ("3e-15", 3e-15), ("50a", 5e-17),
                                         ("1.1F", 1.1e-15), ("4.7n", 4.7e-9), ("12", 12.0)])
def test_number_reads_units(text, value):
    assert predict.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2ff", "1meg", "abc", "", "1.5x"])
def test_number_refuses_garbled_values(text):
    with pytest.raises(LucidbandError, match="unreadable"):
        predict.number(text)


# WIRING
def test_p_side_sums():
    capacitors, skipped = core_wiring(NETLIST.read_text(), "p")
    expected = {
        ("gate", None): (2 + 3 + 2 * 0.3) * FEMTO,     # Cw0, Cw1, Cw12 to the mirror gate twice
        ("gate", "lb"): 1.5 * FEMTO,
        ("lb", "cascode"): 0.7 * FEMTO,
        ("cascode", "drain"): 0.4 * FEMTO,              # Cw4 written drain first
        ("drain", None): 20 * FEMTO,                    # Cw5 to vcas
        ("lb", None): 2 * 0.05 * FEMTO,                 # Cw13 to the mirror source twice
    }
    assert as_table(capacitors) == pytest.approx(expected, rel=1e-12)
    assert skipped == pytest.approx((0.25 + 0.125) * FEMTO, rel=1e-12)    # Cw14 and Cw15


def test_n_side_sums():
    capacitors, skipped = core_wiring(NETLIST.read_text(), "n")
    expected = {
        ("gate", None): (4 + 2 * 0.3) * FEMTO,
        ("gate", "lb"): 2.5 * FEMTO,
        ("cascode", "drain"): 0.9 * FEMTO,
        ("drain", None): (11 + 1.1) * FEMTO,            # Cw11 on a continuation line
        ("lb", None): 2 * 0.05 * FEMTO,
    }
    assert as_table(capacitors) == pytest.approx(expected, rel=1e-12)
    assert skipped == pytest.approx((0.25 + 0.125) * FEMTO, rel=1e-12)


def test_sides_differ():
    p_side = as_table(core_wiring(NETLIST.read_text(), "p")[0])
    n_side = as_table(core_wiring(NETLIST.read_text(), "n")[0])
    assert p_side[("gate", None)] > n_side[("gate", None)]
    assert p_side[("drain", None)] > n_side[("drain", None)]
    assert p_side[("gate", "lb")] < n_side[("gate", "lb")]


def test_capacitor_on_a_foreign_net_is_refused():
    with pytest.raises(LucidbandError, match="m1_body"):
        core_wiring(before_ends("Cw99 gp__a m1_body__3 1f"), "p")


def test_capacitor_to_a_cascode_mim_plate_counts_to_vss():
    base = as_table(core_wiring(NETLIST.read_text(), "p")[0])
    added = as_table(core_wiring(before_ends("Cw98 gp__a vmp 0.5f\nCw99 vmn dp 0.25f"), "p")[0])
    # the p gate takes the capacitor to its own side's plate once; the n side's plate to the p drain
    # is also to vss, once, not twice as a capacitor to the p drain's own mirror would count
    assert added[("gate", None)] - base[("gate", None)] == pytest.approx(0.5 * FEMTO, rel=1e-9)
    assert added[("drain", None)] - base[("drain", None)] == pytest.approx(0.25 * FEMTO, rel=1e-9)


def test_capacitor_line_without_value_is_refused():
    with pytest.raises(LucidbandError, match="garbled"):
        core_wiring(before_ends("Cw99 gp__a vss"), "p")


def test_capacitor_with_garbled_value_is_refused():
    with pytest.raises(LucidbandError, match="unreadable"):
        core_wiring(before_ends("Cw99 gp__a vss 1.2x"), "p")


def test_netlist_without_the_core_is_refused():
    text = NETLIST.read_text().replace("stage1_core", "stage2_core")
    with pytest.raises(LucidbandError, match="no subcircuit stage1_core"):
        core_wiring(text, "p")


def test_core_without_ends_at_the_end_of_the_file_is_refused():
    text = NETLIST.read_text().split(".ends stage1_core")[0]
    with pytest.raises(LucidbandError, match="no .ends"):
        core_wiring(text, "p")


def test_core_without_ends_before_another_subcircuit_is_refused():
    text = NETLIST.read_text().replace(".ends stage1_core\n", "")
    with pytest.raises(LucidbandError, match="no .ends"):
        predict.subcircuit(text, "stage1_core")


# WIRING OF THE STAGE1 CELL
def test_stage1_p_side_sums():
    capacitors, skipped = predict.wiring(STAGE1.read_text(), "p")
    expected = {
        ("pin", None): 12 * FEMTO,                      # the input MIM's bottom plate sits on the pin
        ("pin", "gate"): 3.5 * FEMTO,
        ("block", None): (46 + 2 * 4 / 8) * FEMTO,      # a_n100_200# folded in
        ("block", "la"): 6 * FEMTO,
        ("gate", "block"): 2 * 2 / 8 * FEMTO,
        ("gate", None): (0.4 + 2 * 4 / 8) * FEMTO,      # biasp is AC ground
        ("gate", "lb"): 9 * FEMTO,
        ("lb", "cascode"): 31 * FEMTO,
        ("cascode", None): 9 * FEMTO,
        ("drain", None): (40 + 2 * 1.5) * FEMTO,        # dp to dn twice
        ("la", None): 8 * FEMTO,                        # the spiral's own CL1 lines left to its model
    }
    assert as_table(capacitors) == pytest.approx(expected, rel=1e-12)
    assert skipped == pytest.approx(0.5 * FEMTO, rel=1e-12)


def test_stage1_n_side_sums():
    capacitors, skipped = predict.wiring(STAGE1.read_text(), "n")
    expected = {
        ("pin", None): 11 * FEMTO,
        ("pin", "gate"): 3 * FEMTO,
        ("block", None): (47 + 2 * 2 / 8) * FEMTO,
        ("gate", "block"): 4 * 2 / 8 * FEMTO,
        ("gate", None): 4 * 2 / 8 * FEMTO,
        ("gate", "lb"): 10 * FEMTO,
        ("drain", None): (2 + 2 * 1.5) * FEMTO,         # vdd is AC ground
    }
    assert as_table(capacitors) == pytest.approx(expected, rel=1e-12)
    assert skipped == pytest.approx(0.5 * FEMTO, rel=1e-12)


def test_unlabelled_net_on_a_device_is_refused():
    text = STAGE1.read_text().replace(".ends", "X99 a_5_6# gp vss rppd l=1u w=1u\n.ends")
    with pytest.raises(LucidbandError, match="without a label: a_5_6#"):
        predict.wiring(text, "p")


def test_spiral_capacitors_without_their_spiral_are_refused():
    text = "\n".join(line for line in STAGE1.read_text().splitlines() if not line.startswith("XL1 "))
    with pytest.raises(LucidbandError, match="l1_sub0"):
        predict.wiring(text, "p")


def test_floating_net_between_two_others_becomes_their_series_capacitance():
    found = predict.without_floating([("C1", "gp", "a_1_2#", 3e-15), ("C2", "a_1_2#", "vss", 6e-15)], set())
    assert [(first, second) for _, first, second, _ in found] == [("gp", "vss")]
    assert found[0][3] == pytest.approx(2e-15, rel=1e-12)


# TWO-PORT
def port_files(folder, matrices, impedance=100.0):
    """forward.dat and reverse.dat as the bench writes them, for S-parameters given per frequency."""
    frequencies = np.linspace(0.1e9, 20e9, len(matrices))
    drives = {"forward": np.array([1.0, 0.2 + 0.1j]), "reverse": np.array([0.1 - 0.05j, 1.0])}
    root = np.sqrt(impedance)
    for name, incident in drives.items():
        columns = {}
        reflected = np.array([matrix @ incident for matrix in matrices])
        voltage, current = root * (incident + reflected), (incident - reflected) / root
        for port, index in (("in", 0), ("out", 1)):
            columns[f"v{port}p"], columns[f"v{port}n"] = voltage[:, index] / 2, -voltage[:, index] / 2
            columns[f"i{port}p"], columns[f"i{port}n"] = current[:, index], -current[:, index]
        header = ["frequency"] + confirm.port_columns()
        rows = []
        for row, frequency in enumerate(frequencies):
            values = [frequency]
            for vector, _ in confirm.PORT_VECTORS:
                values += [columns[vector][row].real, columns[vector][row].imag]
            rows.append(" ".join(f"{value:.12e}" for value in values))
        (folder / f"{name}.dat").write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


HAND = np.array([[0.5, 0.1], [2.0, 0.2]])   # mu = (1 - 0.25) / (|0.2 + 0.1 * 0.5| + 0.2) = 5/3
PLAIN = np.array([[0.3, 0.05], [1.5, 0.4]])  # mu = 0.91 / (|0.4 - 0.045 * 0.3| + 0.075) = 1.972


def test_two_port_recovers_the_s_parameters(tmp_path):
    port_files(tmp_path, [HAND, PLAIN, HAND])
    _, s = predict.two_port(tmp_path)
    assert s == pytest.approx(np.array([HAND, PLAIN, HAND]), abs=1e-9)


@pytest.mark.parametrize("matrices", [[HAND, PLAIN, PLAIN], [PLAIN, PLAIN, HAND]], ids=["first", "last"])
def test_least_mu_is_found_first_or_last(tmp_path, matrices):
    port_files(tmp_path, matrices)
    assert predict.least_mu(tmp_path) == pytest.approx(5 / 3, rel=1e-9)


def test_two_port_without_the_reverse_run_is_refused(tmp_path):
    port_files(tmp_path, [HAND, PLAIN])
    (tmp_path / "reverse.dat").unlink()
    with pytest.raises(LucidbandError, match="reverse.dat"):
        predict.two_port(tmp_path)


def test_two_port_runs_on_different_sweeps_are_refused(tmp_path):
    port_files(tmp_path, [HAND, PLAIN])
    text = (tmp_path / "reverse.dat").read_text().replace("2.000000000000e+10", "1.990000000000e+10")
    (tmp_path / "reverse.dat").write_text(text)
    with pytest.raises(LucidbandError, match="different frequencies"):
        predict.two_port(tmp_path)


def test_sweep_short_of_20_ghz_is_refused(tmp_path):
    port_files(tmp_path, [HAND, PLAIN])
    for name in ("forward.dat", "reverse.dat"):
        path = tmp_path / name
        path.write_text(path.read_text().replace("2.000000000000e+10", "1.990000000000e+10"))
    with pytest.raises(LucidbandError, match="does not reach"):
        predict.least_mu(tmp_path)


# ADMITTANCE FILE
def test_admittance_file_reads_both_sides():
    frequencies, admittance = predict.read_admittance(ADMITTANCE)
    assert frequencies == pytest.approx([5e9, 5.25e9, 5.5e9, 5.75e9, 6e9])
    assert admittance["p"][0] == pytest.approx(1.5751124308e-02 + 3.9995445051e-03j)
    assert admittance["n"][-1] == pytest.approx(1.4470e-02 + 5.7230e-03j)
    assert admittance["p"][2] != admittance["n"][2]


def test_missing_admittance_file_is_refused(tmp_path):
    with pytest.raises(LucidbandError, match="wrote no"):
        predict.read_admittance(tmp_path / "yin.dat")


@pytest.mark.parametrize("case", ["swapped columns", "short header", "empty", "garbled number", "nan",
                                  "single row", "short row"])
def test_garbled_admittance_file_is_refused(case, tmp_path):
    lines = ADMITTANCE.read_text().splitlines()
    if case == "swapped columns":
        lines[0] = lines[0].replace("yn_re", "yn_xx").replace("yn_im", "yn_re").replace("yn_xx", "yn_im")
    elif case == "short header":
        lines[0] = " frequency yp_re yp_im yn_re"
    elif case == "empty":
        lines = []
    elif case == "garbled number":
        lines[3] = lines[3].replace("1.5004000000e-02", "1.50O4000000e-02")
    elif case == "nan":
        lines[2] = lines[2].replace("4.4120000000e-03", "nan")
    elif case == "single row":
        lines = lines[:2]
    elif case == "short row":
        lines[4] = " ".join(lines[4].split()[:4])
    path = tmp_path / "yin.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LucidbandError):
        predict.read_admittance(path)


# ERROR AGAINST THE SIMULATION
def test_error_of_a_hand_case():
    frequencies = np.array([5.2e9, 5.8e9])
    simulated = np.array([0.015 + 0.004j, 0.014 + 0.006j])
    predicted = simulated * np.array([1.1, 0.95])
    assert predict.error_pct(predicted, simulated, frequencies) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_greatest_error_is_found_first_or_last(order):
    frequencies = np.array([5.0e9, 5.5e9, 6.0e9])
    simulated = np.array([0.015 + 0.004j, 0.0148 + 0.005j, 0.0146 + 0.006j])
    scales = np.array([1.07, 0.98, 1.02])[list(order)]
    assert predict.error_pct(simulated * scales, simulated, frequencies) == pytest.approx(7.0, rel=1e-9)


def test_point_just_outside_the_band_is_ignored():
    frequencies = np.array([4.999e9, 5.0e9, 6.0e9, 6.001e9])
    simulated = np.full(4, 0.015 + 0.005j)
    predicted = simulated * np.array([2.0, 1.03, 0.96, 3.0])
    assert predict.error_pct(predicted, simulated, frequencies) == pytest.approx(4.0, rel=1e-9)


def test_empty_band_is_refused():
    frequencies = np.array([4.0e9, 4.999e9, 6.001e9])
    simulated = np.full(3, 0.015 + 0.005j)
    with pytest.raises(LucidbandError, match="band"):
        predict.error_pct(simulated, simulated, frequencies)


def test_zero_simulated_admittance_is_refused():
    frequencies = np.array([5.0e9, 5.5e9, 6.0e9])
    simulated = np.array([0.015 + 0.005j, 0.0, 0.014 + 0.006j])
    with pytest.raises(LucidbandError, match="zero"):
        predict.error_pct(simulated, simulated, frequencies)


# WIRING DISTANCE
@pytest.mark.parametrize("first, second, distance", [
    ((("gate", None, 3e-15), ("pin", "gate", 1e-15)), (("gate", None, 2e-15), ("pin", "gate", 1.5e-15)), 1e-15),
    ((("gate", None, 2e-15), ("pin", "gate", 1.5e-15)), (("gate", None, 3e-15), ("pin", "gate", 1e-15)), 1e-15),
    ((("gate", None, 3e-15),), (), 3e-15),
    ((), (("drain", None, 4e-15),), 4e-15),
    ((), (), 0.0),
])
def test_wiring_distance_takes_the_greatest_either_way(first, second, distance):
    assert predict.wiring_distance(first, second) == pytest.approx(distance, rel=1e-12)
