"""Model of wilmatch-lna: shunt-feedback core, input pi network, buffer and test-mode detector.

The core follows the resistive shunt-shunt feedback amplifier of SiGe BiCMOS RF Front-Ends for
Adaptive Wideband Receivers, Section 2.1 (Eq. 1, 9 and 10), read for a MOS device: C_pi is the
whole gate capacitance, the base current terms drop out, and the collector shot noise is the
drain noise current at out. Every parameter comes from block simulations (model/extract.py).
"""

import json
import math
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 50.0
TEST_TONE_DBM = -25.0
TEST_TONE_HZ = 2.4e9


class ModelError(ValueError):
    """A parameter set that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    """Small-signal parameters of one corner, in SI units."""

    corner: str
    temp_c: float

    # input network: pad, detector tap, series inductor with its Q, DC block into the gate
    c_pad: float
    c_tap: float
    l_series: float
    q_series: float
    q_hz: float
    c_in: float

    # core at the gate and out nodes
    g_m: float
    tau_m: float
    r_f: float
    g_o: float
    c_g: float
    c_f: float
    c_o: float
    s_d: float

    # buffer into the 300 fF mixer input
    g_bin: float
    c_bin: float
    a_b: float
    f_b: float
    s_b: float

    # detector reading k v^n at each tap
    k_a: float
    n_a: float
    k_b: float
    n_b: float


PARAMETER_NAMES = tuple(field.name for field in fields(Parameters))


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load_parameters(path):
    """Read a parameter file; a missing file, key or number raises ModelError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such parameter file") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a table of parameters")

    missing = [name for name in PARAMETER_NAMES if name not in data]
    unknown = [name for name in data if name not in PARAMETER_NAMES]
    if missing or unknown:
        raise ModelError(f"{path}: missing {missing}, unknown {unknown}")

    values = {"corner": data["corner"]}
    if not isinstance(values["corner"], str):
        raise ModelError(f"{path}: corner is not a name")
    for name in PARAMETER_NAMES[1:]:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} = {value!r} is not a finite number")
        values[name] = float(value)
    for name in ("r_f", "l_series", "q_series", "q_hz", "c_in", "a_b", "f_b"):
        if values[name] <= 0:
            raise ModelError(f"{path}: {name} = {values[name]} must be positive")
    return Parameters(**values)


def omega(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def kelvin(parameters):
    return parameters.temp_c + 273.15


# Core

def transconductance(p, frequency):
    """g_m with the cascode's delay: g_m / (1 + j w tau)."""
    return p.g_m / (1 + 1j * omega(frequency) * p.tau_m)


def feedback_admittance(p, frequency):
    return 1 / p.r_f + 1j * omega(frequency) * p.c_f


def out_load_admittance(p, frequency):
    """Everything on out apart from R_F: the output conductance, the node and the buffer input."""
    return p.g_o + p.g_bin + 1j * omega(frequency) * (p.c_o + p.c_bin)


def core_gain(p, frequency):
    """v_out / v_gate = -(g_m - Y_F) / (Y_L + Y_F), which is -(g_m R_F - 1) R_L / (R_F + R_L) at DC."""
    y_f = feedback_admittance(p, frequency)
    return -(transconductance(p, frequency) - y_f) / (out_load_admittance(p, frequency) + y_f)


def gate_admittance(p, frequency):
    """Y_gate = j w C_g + Y_F (1 - A_v); at DC 1 / Y_gate = (R_F + R_L) / (1 + g_m R_L)."""
    return 1j * omega(frequency) * p.c_g + feedback_admittance(p, frequency) * (1 - core_gain(p, frequency))


# Input pi network

def series_impedance(p, frequency):
    """The inductor with a loss resistor fixed at its Q frequency."""
    loss = 2 * np.pi * p.q_hz * p.l_series / p.q_series
    return loss + 1j * omega(frequency) * p.l_series


def branch_impedance(p, frequency):
    """From rf_in through the inductor and the DC block to the gate and ground."""
    return (series_impedance(p, frequency) + 1 / (1j * omega(frequency) * p.c_in)
            + 1 / gate_admittance(p, frequency))


def input_impedance(p, frequency):
    shunt = 1j * omega(frequency) * (p.c_pad + p.c_tap)
    return 1 / (shunt + 1 / branch_impedance(p, frequency))


def s11(p, frequency):
    z_in = input_impedance(p, frequency)
    return (z_in - SOURCE_OHM) / (z_in + SOURCE_OHM)


# Gain

def buffer_gain(p, frequency):
    return p.a_b / (1 + 1j * np.asarray(frequency, dtype=float) / p.f_b)


def input_voltage(p, frequency):
    """v(rf_in) for a 1 V EMF behind 50 ohm."""
    z_in = input_impedance(p, frequency)
    return z_in / (z_in + SOURCE_OHM)


def gate_voltage(p, frequency):
    return input_voltage(p, frequency) / branch_impedance(p, frequency) / gate_admittance(p, frequency)


def voltage_gain(p, frequency):
    """2 v(rf_out) / EMF, the specification's gain."""
    return 2 * buffer_gain(p, frequency) * core_gain(p, frequency) * gate_voltage(p, frequency)


def gain_db(p, frequency):
    return 20 * np.log10(np.abs(voltage_gain(p, frequency)))


def s11_db(p, frequency):
    return 20 * np.log10(np.abs(s11(p, frequency)))


def ratio_db(p, frequency):
    """20 log10 |v(rf_out) / v(rf_in)|, the gain that the tester reads through the detector."""
    return 20 * np.log10(np.abs(voltage_gain(p, frequency) / (2 * input_voltage(p, frequency))))


# Trim bank of R_F

TRIM_CODES = 16
TOP_CODE = TRIM_CODES - 1
BANK_NAMES = ("r_f", "c_f", "c_g", "c_o")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _closed_units(code):
    """Unit legs closed at a code: leg k holds 2^k units and is closed while bit k is low."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TOP_CODE:
        raise ModelError(f"trim code {code!r} is not a whole number from 0 to {TOP_CODE}")
    return TOP_CODE - int(code)


def feedback_resistance(code, r_code0, r_code15):
    """R_F of the trim bank at a code, from the bank's R_F at code 0 and at code 15.

    R1 sits in parallel with four legs, and leg k (closed while bit k is low) is 2^k resistor
    units in parallel with 2^k unit switches in series with them, so its conductance is 2^k
    times leg 0's, switch included. The conductance of R_F is then linear in the code,

        G(code) = G(15) + (15 - code) g_lsb,   g_lsb = (G(0) - G(15)) / 15,   G = 1 / R_F,

    and R_F(code) = 1 / G(code) rises with the code, from every leg closed at 0 to R1 alone at 15.
    """
    closed = _closed_units(code)
    r_code0 = _number("R_F at code 0", r_code0)
    r_code15 = _number("R_F at code 15", r_code15)
    if not 0 < r_code0 < r_code15:
        raise ModelError(f"R_F of {r_code0:.4g} ohm at code 0 and {r_code15:.4g} ohm at code 15 "
                         "do not rise from a positive value")

    g_top = 1 / r_code15
    g_lsb = (1 / r_code0 - g_top) / TOP_CODE
    return 1 / (g_top + closed * g_lsb)


def bank_capacitance(code, c_code0, c_code15):
    """C_g, C_o or C_f at a code. Each closed unit switch puts its channel on the gate and takes
    its drain off out, so we take the capacitance as linear in the closed units,

        C(code) = C(15) + (15 - code) (C(0) - C(15)) / 15.

    Each leg's poly scales with its units as well. On the first bank, whose legs were units in
    series, the deck lay within 2 fF of this at every code.
    """
    closed = _closed_units(code)
    c_code0 = _number("capacitance at code 0", c_code0)
    c_code15 = _number("capacitance at code 15", c_code15)
    return c_code15 + closed * (c_code0 - c_code15) / TOP_CODE


def _bank_ends(code0, code15):
    ends = []
    for code, values in ((0, code0), (TOP_CODE, code15)):
        if not isinstance(values, dict):
            raise ModelError(f"the bank at code {code} is not a table of {BANK_NAMES}")
        missing = [name for name in BANK_NAMES if name not in values]
        if missing:
            raise ModelError(f"the bank at code {code} has no {missing}")
        ends.append(values)
    return ends


def at_code(p, code, code0, code15):
    """The parameter set at a trim code, from the bank's R_F, C_f, C_g and C_o at code 0 and at
    code 15 (tables by name). Every other parameter stays where the reset code's run put it."""
    code0, code15 = _bank_ends(code0, code15)
    changes = {"r_f": feedback_resistance(code, code0["r_f"], code15["r_f"])}
    for name in BANK_NAMES[1:]:
        changes[name] = bank_capacitance(code, code0[name], code15[name])
    return replace(p, **changes)


def trim_ratios_db(p, code0, code15, frequency=TEST_TONE_HZ):
    """The tester's ratio at every trim code, 0 to 15."""
    return np.array([float(ratio_db(at_code(p, code, code0, code15), frequency))
                     for code in range(TRIM_CODES)])


def trim_step_db(p, code0, code15, frequency=TEST_TONE_HZ):
    """Mean step of the tester's ratio a code, from code 0 to code 15."""
    ratios = trim_ratios_db(p, code0, code15, frequency)
    return float(ratios[-1] - ratios[0]) / TOP_CODE


# Noise: the same network as nodal equations, one source at a time

NODES = ("rf_in", "in", "gate", "out")


def nodal_matrix(p, f):
    """Admittance matrix of rf_in, in, gate and out at one frequency, the 50 ohm source included."""
    w = 2 * np.pi * f
    y_s = 1 / series_impedance(p, f)
    y_c = 1j * w * p.c_in
    y_f = feedback_admittance(p, f)
    matrix = np.zeros((4, 4), dtype=complex)
    matrix[0, 0] = 1 / SOURCE_OHM + 1j * w * (p.c_pad + p.c_tap) + y_s
    matrix[0, 1] = matrix[1, 0] = -y_s
    matrix[1, 1] = y_s + y_c
    matrix[1, 2] = matrix[2, 1] = -y_c
    matrix[2, 2] = y_c + 1j * w * p.c_g + y_f
    matrix[2, 3] = -y_f
    matrix[3, 2] = transconductance(p, f) - y_f
    matrix[3, 3] = out_load_admittance(p, f) + y_f
    return matrix


def noise_terms(p, f):
    """Output noise density at rf_out (V^2/Hz) from each source, with the source's own at 290 K."""
    matrix = nodal_matrix(p, f)
    to_output = abs(buffer_gain(p, f)) ** 2
    kt = BOLTZMANN * kelvin(p)

    def at_output(injection, density):
        volts = np.linalg.solve(matrix, np.asarray(injection, dtype=complex))
        return to_output * abs(volts[3]) ** 2 * density

    y_s = 1 / series_impedance(p, f)
    loss = series_impedance(p, f).real
    return {
        "source": at_output([1, 0, 0, 0], 4 * BOLTZMANN * T0_KELVIN / SOURCE_OHM),
        "inductor": at_output([-y_s, y_s, 0, 0], 4 * kt * loss),
        "r_f": at_output([0, 0, -1, 1], 4 * kt / p.r_f),
        "drain": at_output([0, 0, 0, 1], p.s_d),
        "buffer": p.s_b,
    }


def noise_figure_db(p, frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    figures = []
    for f in frequency:
        terms = noise_terms(p, f)
        figures.append(10 * np.log10(sum(terms.values()) / terms["source"]))
    return np.array(figures)


def nodal_gain(p, f):
    """2 v(rf_out) / EMF from the nodal equations, which must equal voltage_gain."""
    volts = np.linalg.solve(nodal_matrix(p, f), np.array([1 / SOURCE_OHM, 0, 0, 0], dtype=complex))
    return 2 * buffer_gain(p, f) * volts[3]


def short_circuit_noise(p, f, s_d):
    """Noise current into out with in and out held at ground, as the core's block deck reads it."""
    w = 2 * np.pi * f
    y_f = feedback_admittance(p, f)
    y11 = 1j * w * p.c_g + y_f
    y21 = transconductance(p, f) - y_f
    feedback_share = 1 + y21 / (1j * w * p.c_in + y11)
    return s_d + 4 * BOLTZMANN * kelvin(p) / p.r_f * abs(feedback_share) ** 2


# Test-mode detector

def detector_reading(k, n, amplitude):
    return k * amplitude ** n


def tone_emf(dbm=TEST_TONE_DBM):
    """Peak EMF of a tone that makes dbm available from 50 ohm."""
    return math.sqrt(8 * SOURCE_OHM * 10 ** ((dbm - 30) / 10))


def test_mode_error_db(p, frequency=TEST_TONE_HZ, dbm=TEST_TONE_DBM):
    """10 log of the two readings' ratio, less the gain |v(rf_out) / v(rf_in)| that it stands for."""
    emf = tone_emf(dbm)
    v_a = emf * abs(input_voltage(p, frequency))
    v_b = emf * abs(voltage_gain(p, frequency)) / 2
    reading_ratio = detector_reading(p.k_b, p.n_b, v_b) / detector_reading(p.k_a, p.n_a, v_a)
    return 10 * math.log10(reading_ratio) - 20 * math.log10(v_b / v_a)
