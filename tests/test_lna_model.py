"""Tests of the model: known answers of the feedback equations, and parameter files that must fail."""

import dataclasses
import json
import math

import numpy as np
import pytest

from model import extract, lna

# a core with g_m 100 mS, R_F 400 ohm and R_L 100 ohm: R_in = 500 / 11 ohm, A_v = -7.8
KNOWN = dict(corner="known", temp_c=27.0,
             c_pad=0.0, c_tap=0.0, l_series=3e-9, q_series=10.0, q_hz=2.4e9, c_in=10e-12,
             g_m=0.1, tau_m=0.0, r_f=400.0, g_o=0.01, c_g=0.0, c_f=0.0, c_o=0.0, s_d=0.0,
             g_bin=0.0, c_bin=0.0, a_b=1.0, f_b=1e15, s_b=0.0,
             k_a=10.0, n_a=2.0, k_b=10.0, n_b=2.0)

# close to the core at tt
TYPICAL = dict(KNOWN, corner="typical", c_pad=350e-15, c_tap=19e-15, c_in=9.6e-12,
               g_m=0.109, tau_m=13e-12, r_f=384.0, g_o=0.0096, c_g=1.07e-12, c_f=11e-15,
               c_o=440e-15, s_d=3.2e-21, g_bin=-85e-6, c_bin=88e-15, a_b=0.88, f_b=10e9,
               s_b=1.1e-18)


def parameters(**changes):
    return lna.Parameters(**dict(KNOWN, **changes))


def test_input_resistance_of_the_feedback_equation():
    p = parameters()
    r_in = 1 / lna.gate_admittance(p, 0.0)
    assert r_in.real == pytest.approx(500 / 11, rel=1e-9)
    assert abs(r_in.imag) < 1e-9


def test_core_gain_of_the_feedback_equation():
    p = parameters()
    assert lna.core_gain(p, 0.0).real == pytest.approx(-7.8, rel=1e-9)


def test_feedback_equations_with_other_values():
    # R_in = (R_F + R_L) / (1 + g_m R_L), A_v = -(g_m R_F - 1) R_L / (R_F + R_L)
    p = parameters(g_m=0.05, r_f=600.0, g_o=1 / 200)
    assert (1 / lna.gate_admittance(p, 0.0)).real == pytest.approx(800 / 11, rel=1e-9)
    assert lna.core_gain(p, 0.0).real == pytest.approx(-29 * 200 / 800, rel=1e-9)


def test_matched_source_at_low_frequency():
    # with the gate at 50 ohm and no shunt, half the EMF reaches rf_in
    p = parameters(r_f=50 * (1 + 0.1 * 100) - 100, c_in=1e6, l_series=1e-18)
    assert abs(lna.input_voltage(p, 1.0)) == pytest.approx(0.5, rel=1e-6)
    assert abs(lna.s11(p, 1.0)) < 1e-6


def test_ladder_and_nodal_gain_agree():
    p = lna.Parameters(**TYPICAL)
    for f in (0.1e9, 0.8e9, 2.4e9, 6e9):
        assert lna.nodal_gain(p, f) == pytest.approx(lna.voltage_gain(p, f), rel=1e-9)


def test_short_circuit_noise_matches_nodal_solution():
    p = lna.Parameters(**TYPICAL)
    f = 1e9
    w = 2 * math.pi * f
    y_f = lna.feedback_admittance(p, f)
    # gate and out, with in held at ground and out held by a short: solve for the short's current
    matrix = np.array([[1j * w * (p.c_in + p.c_g) + y_f, -y_f, 0],
                       [lna.transconductance(p, f) - y_f, y_f, 1],
                       [0, 1, 0]], dtype=complex)
    current = np.linalg.solve(matrix, np.array([-1, 1, 0], dtype=complex))[2]
    expected = 4 * lna.BOLTZMANN * lna.kelvin(p) / p.r_f * abs(current) ** 2
    assert lna.short_circuit_noise(p, f, 0.0) == pytest.approx(expected, rel=1e-9)


def test_noise_figure_of_a_noiseless_amplifier_is_zero():
    p = parameters(temp_c=-273.15)
    assert lna.noise_figure_db(p, 2.4e9)[0] == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_rises_with_drain_noise():
    quiet = lna.Parameters(**TYPICAL)
    noisy = dataclasses.replace(quiet, s_d=2 * quiet.s_d)
    assert lna.noise_figure_db(noisy, 2.4e9)[0] > lna.noise_figure_db(quiet, 2.4e9)[0] + 0.2


def test_equal_square_law_taps_read_the_gain_exactly():
    p = lna.Parameters(**TYPICAL)
    assert lna.test_mode_error_db(p) == pytest.approx(0.0, abs=1e-9)


def test_tap_gain_ratio_shows_as_test_mode_error():
    p = dataclasses.replace(lna.Parameters(**TYPICAL), k_b=20.0)
    assert lna.test_mode_error_db(p) == pytest.approx(10 * math.log10(2), rel=1e-9)


def test_tone_emf_of_minus_25_dbm():
    assert lna.tone_emf(-25.0) == pytest.approx(35.57e-3, rel=1e-3)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    p = lna.Parameters(**TYPICAL)
    path = tmp_path / "parameters.json"
    lna.save_parameters(p, path)
    assert lna.load_parameters(path) == p


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(lna.ModelError, match="no such parameter file"):
        lna.load_parameters(tmp_path / "parameters.json")


@pytest.mark.parametrize("text, message", [
    ("{\"corner\": \"tt\", \"g_m\": 0.1", "not JSON"),
    ("[1, 2, 3]", "not a table"),
    ("", "not JSON"),
])
def test_garbled_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(lna.ModelError, match=message):
        lna.load_parameters(path)


@pytest.mark.parametrize("change, message", [
    ({"g_m": None}, "missing"),
    ({"g_m": "0.1"}, "not a finite number"),
    ({"g_m": float("nan")}, "not a finite number"),
    ({"r_f": -400.0}, "must be positive"),
    ({"gm": 0.1}, "unknown"),
])
def test_bad_parameter_value_fails(tmp_path, change, message):
    data = dict(TYPICAL)
    for name, value in change.items():
        if value is None:
            del data[name]
        else:
            data[name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(lna.ModelError, match=message):
        lna.load_parameters(path)


# Extraction helpers

def test_spice_numbers():
    assert extract.spice_number("350f") == pytest.approx(350e-15)
    assert extract.spice_number("3.0n") == pytest.approx(3e-9)
    assert extract.spice_number("2.4e9") == pytest.approx(2.4e9)
    with pytest.raises(extract.ExtractError):
        extract.spice_number("3.0nH2")


def test_detector_law_from_readings(tmp_path):
    (tmp_path / "detector_tap.dat").write_text(
        " frequency       itap            itap\n"
        " 1.0e+09  0.0  1.2e-04 \n")
    (tmp_path / "detector_law.txt").write_text(
        "tap amplitude reading\n"
        "a 0 0.9\na 10m 0.901\na 20m 0.904\n"
        "b 0 0.9\nb 50m 0.95\nb 100m 1.1\n")
    values = extract.detector(tmp_path)
    assert values["n_a"] == pytest.approx(2.0, rel=1e-6)
    assert values["k_a"] == pytest.approx(10.0, rel=1e-6)
    assert values["n_b"] == pytest.approx(2.0, rel=1e-6)
    assert values["k_b"] == pytest.approx(20.0, rel=1e-6)
    assert values["c_tap"] == pytest.approx(1.2e-4 / (2 * math.pi * 1e9), rel=1e-9)


def test_detector_law_file_with_a_missing_reading_fails(tmp_path):
    (tmp_path / "detector_tap.dat").write_text(
        " frequency       itap            itap\n"
        " 1.0e+09  0.0  1.2e-04 \n")
    (tmp_path / "detector_law.txt").write_text(
        "tap amplitude reading\na 0 0.9\na 10m 0.901\nb 0 0.9\nb 50m 0.95\nb 100m 1.1\n")
    with pytest.raises(extract.ExtractError, match="tap a needs"):
        extract.detector(tmp_path)


def test_input_network_read_from_the_top_level():
    network = extract.input_network(extract.Path(__file__).resolve().parent.parent
                                    / "spice" / "lna_top.spice")
    assert network == pytest.approx({"c_pad": 350e-15, "l_series": 3e-9, "q_hz": 2.4e9,
                                     "q_series": 10.0})


def test_ratio_of_a_plain_core_is_its_gain():
    # with no input network, rf_in is the gate, so the tester's ratio is |A_v| a_b
    p = parameters(l_series=1e-18, c_in=1e6, q_hz=1.0, a_b=0.9)
    assert lna.ratio_db(p, 1.0) == pytest.approx(20 * math.log10(7.8 * 0.9), abs=1e-6)


# R_F trim bank

# a 520 ohm base beside four legs of 2^(3-k) units of 2.1 kohm, leg k closed while bit k is low,
# with ideal switches
BASE_OHM = 520.0
UNIT_OHM = 2100.0


def bank_by_legs(code):
    conductance = 1 / BASE_OHM
    for leg in range(4):
        if not (code >> leg) & 1:
            conductance += 1 / (2 ** (3 - leg) * UNIT_OHM)
    return 1 / conductance


def test_bank_at_its_end_and_reset_codes():
    # every leg closed at code 0 adds 15 / 16.8 kohm, legs 2 and 3 at code 3 add 12 / 16.8 kohm
    r_code0 = 1 / (1 / 520 + 15 / 16800)
    assert r_code0 == pytest.approx(355.12, abs=0.01)
    assert lna.feedback_resistance(0, r_code0, BASE_OHM) == pytest.approx(r_code0, rel=1e-12)
    assert lna.feedback_resistance(3, r_code0, BASE_OHM) == pytest.approx(379.17, abs=0.01)
    assert lna.feedback_resistance(15, r_code0, BASE_OHM) == pytest.approx(520.0, rel=1e-12)


def test_bank_of_binary_legs_at_every_code():
    for code in range(16):
        assert lna.feedback_resistance(code, bank_by_legs(0), bank_by_legs(15)) \
            == pytest.approx(bank_by_legs(code), rel=1e-12)


def test_switch_resistance_scaled_with_its_leg_keeps_the_bank_linear():
    # 2^k unit switches of 600 ohm in leg k, so every leg is 2^-k (8 units + one switch)
    def bank(code):
        conductance = 1 / BASE_OHM
        for leg in range(4):
            if not (code >> leg) & 1:
                conductance += 1 / (2 ** (3 - leg) * UNIT_OHM + 600 / 2 ** leg)
        return 1 / conductance
    for code in range(16):
        assert lna.feedback_resistance(code, bank(0), bank(15)) == pytest.approx(bank(code), rel=1e-12)


# the bank's ends near tt: R_F rises with the code, C_g falls as the switches open
CODE0 = {"r_f": 360.0, "c_f": 6.5e-15, "c_g": 943e-15, "c_o": 348e-15}
CODE15 = {"r_f": 520.0, "c_f": 9.5e-15, "c_g": 893e-15, "c_o": 368e-15}


def test_bank_capacitance_is_linear_in_closed_units():
    assert lna.bank_capacitance(0, 943e-15, 893e-15) == pytest.approx(943e-15, rel=1e-12)
    assert lna.bank_capacitance(3, 943e-15, 893e-15) == pytest.approx(933e-15, rel=1e-12)
    assert lna.bank_capacitance(15, 943e-15, 893e-15) == pytest.approx(893e-15, rel=1e-12)


def test_parameters_at_a_code():
    p = lna.at_code(lna.Parameters(**TYPICAL), 3, CODE0, CODE15)
    assert p.r_f == pytest.approx(lna.feedback_resistance(3, 360.0, 520.0), rel=1e-12)
    assert p.c_g == pytest.approx(933e-15, rel=1e-12)
    assert p.c_o == pytest.approx(352e-15, rel=1e-12)
    assert p.c_f == pytest.approx(7.1e-15, rel=1e-12)
    assert p.g_m == TYPICAL["g_m"]


def test_ratio_rises_with_the_code():
    p = lna.Parameters(**TYPICAL)
    ratios = lna.trim_ratios_db(p, CODE0, CODE15)
    assert len(ratios) == 16
    assert np.all(np.diff(ratios) > 0)
    assert lna.trim_step_db(p, CODE0, CODE15) == pytest.approx((ratios[15] - ratios[0]) / 15, rel=1e-12)


def test_ratio_of_a_plain_core_at_the_top_code():
    # no input network and no capacitance: at code 15 R_F is R1 alone,
    # A_v = -(0.1 520 - 1) 100 / 620
    p = parameters(l_series=1e-18, c_in=1e6, q_hz=1.0)
    plain = {"c_f": 0.0, "c_g": 0.0, "c_o": 0.0}
    ratios = lna.trim_ratios_db(p, dict(plain, r_f=360.0), dict(plain, r_f=520.0), 1.0)
    assert ratios[15] == pytest.approx(20 * math.log10(51 * 100 / 620), abs=1e-6)


@pytest.mark.parametrize("code, r_code0, r_code15", [
    (16, 360.0, 520.0),
    (-1, 360.0, 520.0),
    (3.0, 360.0, 520.0),
    ("3", 360.0, 520.0),
    (True, 360.0, 520.0),
    (None, 360.0, 520.0),
    (3, None, 520.0),
    (3, "360", 520.0),
    (3, float("nan"), 520.0),
    (3, 360.0, float("inf")),
    (3, -360.0, 520.0),
    (3, 0.0, 520.0),
    (3, 520.0, 360.0),
    (3, 520.0, 520.0),
])
def test_garbled_bank_input_fails(code, r_code0, r_code15):
    with pytest.raises(lna.ModelError):
        lna.feedback_resistance(code, r_code0, r_code15)


@pytest.mark.parametrize("code0", [
    None,
    [360.0, 6.5e-15, 943e-15, 348e-15],
    {"r_f": 360.0, "c_f": 6.5e-15, "c_g": 943e-15},
    dict(CODE0, c_g="943f"),
])
def test_garbled_bank_ends_fail(code0):
    with pytest.raises(lna.ModelError):
        lna.at_code(lna.Parameters(**TYPICAL), 3, code0, CODE15)


def core_sweep(path, y11, y12, drive):
    """A one-row core deck file at 1 GHz: port currents and the gate voltage for a known y."""
    if drive == "in":
        vg = 0.5
        i1, i2 = y11 * vg, 0.0
    else:
        vg = 0.0
        i1, i2 = y12, 0.0
    columns = [1.0e9]
    for value in (i1, i2, vg):
        value = complex(value)
        columns += [value.real, value.imag]
    path.write_text(" frequency i1 i1 i2 i2 vg vg\n " + " ".join(f"{x:.12e}" for x in columns) + "\n")


def test_bank_read_from_a_core_run(tmp_path):
    w = 2 * math.pi * 1e9
    y11 = 1 / 384.0 + 1j * w * (931e-15 + 11e-15)
    y12 = -(1 / 384.0 + 1j * w * 11e-15)
    core_sweep(tmp_path / "core_port1.dat", y11, y12, "in")
    core_sweep(tmp_path / "core_port2.dat", y11, y12, "out")
    bank = extract.bank(tmp_path)
    assert bank["r_f"] == pytest.approx(384.0, rel=1e-9)
    assert bank["c_f"] == pytest.approx(11e-15, rel=1e-9)
    assert bank["c_g"] == pytest.approx(931e-15, rel=1e-9)


def test_missing_core_run_fails(tmp_path):
    with pytest.raises((extract.ExtractError, extract.SpiceDataError)):
        extract.bank(tmp_path)


def test_garbled_core_run_fails(tmp_path):
    (tmp_path / "core_port1.dat").write_text(" frequency i1 i1\n 1.0e9 nonsense\n")
    (tmp_path / "core_port2.dat").write_text("")
    with pytest.raises((extract.ExtractError, extract.SpiceDataError)):
        extract.bank(tmp_path)


def test_core_run_with_no_feedback_conductance_fails(tmp_path):
    core_sweep(tmp_path / "core_port1.dat", 0.01, 1e-3, "in")
    core_sweep(tmp_path / "core_port2.dat", 0.01, 1e-3, "out")
    with pytest.raises(extract.ExtractError, match="no positive conductance"):
        extract.bank(tmp_path)
