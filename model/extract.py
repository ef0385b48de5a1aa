"""Model parameters from the block decks in benches/model, read from one run folder."""

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from model import lna
from measure.spicedata import SpiceDataError, read_wrdata, require

# every block is linearised at 1 GHz, so the gain at 2.4 GHz is a prediction
MID_HZ = 1.0e9
TOLERANCE = 0.01

LAW_LINE = re.compile(r"^([ab])\s+(\S+)\s+(\S+)$")
SPICE_NUMBER = re.compile(r"^([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}


class ExtractError(ValueError):
    """Block deck output from which a parameter cannot be taken."""


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ExtractError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def read_sweep(path, complex_names=(), real_names=()):
    """Frequency and the named columns of a wrdata file of an .ac, .sp or .noise sweep."""
    scale, columns = read_wrdata(path)
    require(path, scale, columns, "frequency", real_names=real_names, complex_names=complex_names)
    return columns["frequency"], columns


def row_at(path, frequency, target):
    row = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[row] - target) > TOLERANCE * target:
        raise ExtractError(f"{path}: no row within 1% of {target:.4g} Hz")
    return row


def _real_at(path, name, target):
    frequency, columns = read_sweep(path, real_names=(name,))
    return columns[name][row_at(path, frequency, target)]


# Input network, as drawn in the top level

def input_network(top_spice):
    text = Path(top_spice).read_text()
    pad = re.search(r"^cpad\s+rf_in\s+vss\s+(\S+)\s*$", text, re.MULTILINE)
    inductor = re.search(r"^\.param\s+l_series\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    loss = re.search(r"^rseries\s+series_mid\s+in\s+\{2\*3\.14159265\*(\S+?)\*l_series/(\S+?)\}\s*$",
                     text, re.MULTILINE)
    if not (pad and inductor and loss):
        raise ExtractError(f"{top_spice}: pad, l_series or rseries line not as expected")
    return {"c_pad": spice_number(pad.group(1)), "l_series": spice_number(inductor.group(1)),
            "q_hz": spice_number(loss.group(1)), "q_series": spice_number(loss.group(2))}


# Core: the two-port at the gate from both drives

def core_two_port(folder):
    """The y parameters at the gate at 1 GHz, with w there and the in drive's readings, from a
    core deck's run."""
    folder = Path(folder)
    names = ("i1", "i2", "vg")
    frequency, drive_in = read_sweep(folder / "core_port1.dat", names)
    frequency_out, drive_out = read_sweep(folder / "core_port2.dat", names)
    if not np.array_equal(frequency, frequency_out):
        raise ExtractError(f"{folder}: the two core sweeps differ in frequency")
    mid = row_at(folder / "core_port1.dat", frequency, MID_HZ)
    drive_in = {name: drive_in[name][mid] for name in names}
    drive_out = {name: drive_out[name][mid] for name in names}

    # in driven, out held: the gate node alone
    y11 = drive_in["i1"] / drive_in["vg"]
    y21 = drive_in["i2"] / drive_in["vg"]
    # out driven, in held: subtract what the gate's own swing carries
    y12 = drive_out["i1"] - y11 * drive_out["vg"]
    y22 = drive_out["i2"] - y21 * drive_out["vg"]
    return 2 * np.pi * frequency[mid], (y11, y12, y21, y22), drive_in


def bank(folder):
    """R_F and the capacitances that the R_F bank moves with its code, from a core deck's run at
    one code: R_F = -1 / Re(y12), C_f from -y12, C_g from y11 + y12, C_o from y22 + y12."""
    w_mid, y, _ = core_two_port(folder)
    return bank_values(folder, w_mid, y)


def bank_values(folder, w_mid, y):
    y11, y12, _, y22 = y
    conductance = -y12.real
    if not np.isfinite(conductance) or conductance <= 0:
        raise ExtractError(f"{folder}: R_F has no positive conductance ({conductance!r} S)")
    return {
        "r_f": float(1 / conductance),
        "c_f": float(-y12.imag / w_mid),
        "c_g": float((y11 + y12).imag / w_mid),
        "c_o": float((y22 + y12).imag / w_mid),
    }


def core(folder, temp_c):
    folder = Path(folder)
    w_mid, y, drive_in = core_two_port(folder)
    y11, y12, y21, y22 = y

    # g_m / (1 + j w tau) through the transconductance y21 - y12
    inverse_g_m = 1 / (y21 - y12)
    g_m = 1 / inverse_g_m.real
    values = {
        **bank_values(folder, w_mid, y),
        "g_m": g_m,
        "tau_m": inverse_g_m.imag * g_m / w_mid,
        "g_o": (y22 + y12).real,
        "c_in": (drive_in["i1"] / (1j * w_mid * (1 - drive_in["vg"]))).real,
    }

    # drain noise: the short-circuit current at 1 GHz less R_F's share through the gate
    noise_path = folder / "core_noise.dat"
    short_density = _real_at(noise_path, "onoise_spectrum", MID_HZ) ** 2
    core_only = SimpleNamespace(**values, temp_c=temp_c)
    values["s_d"] = short_density - lna.short_circuit_noise(core_only, MID_HZ, 0.0)
    return values


# Buffer: gain, input admittance and output noise

def buffer(folder):
    folder = Path(folder)
    path = folder / "buffer_ac.dat"
    frequency, columns = read_sweep(path, ("gain", "iin"))
    mid = row_at(path, frequency, MID_HZ)
    w_mid = 2 * np.pi * frequency[mid]
    inverse = 1 / columns["gain"][mid]
    a_b = 1 / inverse.real
    return {
        "a_b": a_b,
        "f_b": frequency[mid] / (inverse.imag * a_b),
        "g_bin": columns["iin"][mid].real,
        "c_bin": columns["iin"][mid].imag / w_mid,
        "s_b": _real_at(folder / "buffer_noise.dat", "onoise_spectrum", MID_HZ) ** 2,
    }


# Detector: the tap's load on rf_in and the law at each tap

def detector(folder):
    folder = Path(folder)
    path = folder / "detector_tap.dat"
    frequency, columns = read_sweep(path, ("itap",))
    mid = row_at(path, frequency, MID_HZ)
    values = {"c_tap": columns["itap"][mid].imag / (2 * np.pi * frequency[mid])}

    law_path = folder / "detector_law.txt"
    if not law_path.is_file():
        raise ExtractError(f"{law_path}: no such file")
    readings = {"a": {}, "b": {}}
    lines = law_path.read_text().splitlines()
    if not lines or lines[0].split() != ["tap", "amplitude", "reading"]:
        raise ExtractError(f"{law_path}: no header line")
    for number, line in enumerate(lines[1:], start=2):
        match = LAW_LINE.match(line.strip())
        if not match:
            raise ExtractError(f"{law_path}:{number}: cannot read {line!r}")
        readings[match.group(1)][spice_number(match.group(2))] = spice_number(match.group(3))

    for tap in ("a", "b"):
        amplitudes = sorted(readings[tap])
        if len(amplitudes) != 3 or amplitudes[0] != 0:
            raise ExtractError(f"{law_path}: tap {tap} needs readings at 0 and two amplitudes")
        small, large = amplitudes[1:]
        rise_small = readings[tap][small] - readings[tap][0]
        rise_large = readings[tap][large] - readings[tap][0]
        if rise_small <= 0 or rise_large <= rise_small:
            raise ExtractError(f"{law_path}: tap {tap} readings do not rise with the tone")
        exponent = np.log(rise_large / rise_small) / np.log(large / small)
        values[f"n_{tap}"] = float(exponent)
        values[f"k_{tap}"] = float(rise_large / large ** exponent)
    return values


def parameters(folder, corner, temp_c, top_spice):
    network = input_network(top_spice)
    values = {"corner": corner, "temp_c": float(temp_c), **network}
    values.update(core(folder, float(temp_c)))
    values.update(buffer(folder))
    values.update(detector(folder))
    try:
        return lna.Parameters(**{name: (values[name] if name == "corner" else float(values[name]))
                                 for name in lna.PARAMETER_NAMES})
    except KeyError as error:
        raise ExtractError(f"{folder}: no value for {error}") from None


__all__ = ["ExtractError", "SpiceDataError", "parameters", "input_network"]
