"""Tests of the bench post script, run as a command on files written here."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
F_TONE = 2.4e9


def write_wrdata(path, scale_name, columns):
    """Write columns in the wrdata layout, a complex vector as a pair of like-named columns."""
    names, fields = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(fields):
        lines.append("".join(f" {value: .8e}" for value in row) + " ")
    assert names[0] == scale_name
    path.write_text("\n".join(lines) + "\n")


def run_post(kind, folder=None, env_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    command = [sys.executable, "-m", "measure.post", kind]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# Noise

def noise_density(figure_db):
    return math.sqrt((10 ** (figure_db / 10) - 1) * 4 * BOLTZMANN * 290.0 * 50.0)


def write_noise(folder, freq, figures_db):
    densities = np.array([noise_density(figure) for figure in figures_db])
    write_wrdata(folder / "noise.dat", "frequency", {
        "frequency": np.array(freq),
        "onoise_spectrum": 3.0 * densities,
        "inoise_spectrum": densities,
    })


def test_noise_single_row(tmp_path):
    write_noise(tmp_path, [2.4e9], [2.8312])
    assert figures(run_post("noise", tmp_path))["nf_db"] == pytest.approx(2.8312, abs=2e-4)


def test_noise_takes_nearest_row(tmp_path):
    write_noise(tmp_path, [1e9, 2.39e9, 2.5e9], [1.0, 3.0103, 5.0])
    assert figures(run_post("noise", tmp_path))["nf_db"] == pytest.approx(3.0103, abs=2e-4)


def test_noise_from_environment(tmp_path):
    write_noise(tmp_path, [2.4e9], [4.0])
    assert figures(run_post("noise", env_dir=tmp_path))["nf_db"] == pytest.approx(4.0, abs=2e-4)


def test_noise_without_row_near_2g4_fails(tmp_path):
    write_noise(tmp_path, [2.3e9, 2.5e9], [3.0, 3.0])
    assert_fails(run_post("noise", tmp_path), "not within 1%")


def test_noise_missing_file_fails(tmp_path):
    assert_fails(run_post("noise", tmp_path), "no such file")


def test_noise_missing_column_fails(tmp_path):
    write_wrdata(tmp_path / "noise.dat", "frequency",
                 {"frequency": np.array([2.4e9]), "onoise_spectrum": np.array([1e-9])})
    assert_fails(run_post("noise", tmp_path), "no column 'inoise_spectrum'")


def test_noise_nan_fails(tmp_path):
    (tmp_path / "noise.dat").write_text(
        " frequency       onoise_spectrum inoise_spectrum\n"
        " 2.40000000e+09  6.02357654e-10  nan \n")
    assert_fails(run_post("noise", tmp_path), "NaN")


def test_no_folder_fails():
    assert_fails(run_post("noise"), "SIGNOFF_DIR")


def test_folder_that_does_not_exist_fails(tmp_path):
    assert_fails(run_post("noise", tmp_path / "absent"), "not a folder")


def test_unknown_kind_fails(tmp_path):
    result = run_post("psrr", tmp_path)
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


# Stability

def test_stability_two_pole_loop(tmp_path):
    freq = np.logspace(6, 12, 601)
    loop = 100.0 / ((1 + 1j * freq / 10e6) * (1 + 1j * freq / 500e6))
    write_wrdata(tmp_path / "loop.dat", "frequency", {"frequency": freq, "loop": loop})

    a = 1 / 10e6**2 + 1 / 500e6**2
    b = 1 / (10e6 * 500e6) ** 2
    crossing = math.sqrt((-a + math.sqrt(a * a + 4 * b * (100.0**2 - 1))) / (2 * b))
    expected = 180 - math.degrees(math.atan(crossing / 10e6) + math.atan(crossing / 500e6))

    values = figures(run_post("stability", tmp_path))
    assert values["pm_deg"] == pytest.approx(expected, abs=0.01)
    assert values["crossings"] == 1
    assert values["crossing_ghz"] == pytest.approx(crossing / 1e9, abs=2e-4)


@pytest.mark.parametrize("phase_at_knots, worst_ghz", [
    ([-90, -150, -100, -120, -170], 0.01),
    ([-90, -120, -100, -150, -170], 1.0),
])
def test_stability_reports_worst_crossing(tmp_path, phase_at_knots, worst_ghz):
    exponent = np.linspace(6.0, 10.0, 401)
    magnitude_db = np.interp(exponent, [6.0, 7.5, 8.5, 10.0], [10.0, -5.0, 5.0, -10.0])
    phase_deg = np.interp(exponent, [6.0, 7.0, 8.0, 9.0, 10.0], phase_at_knots)
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    write_wrdata(tmp_path / "loop.dat", "frequency", {"frequency": 10**exponent, "loop": loop})

    values = figures(run_post("stability", tmp_path))
    assert values["pm_deg"] == pytest.approx(30.0, abs=1e-3)
    assert values["crossings"] == 3
    assert values["crossing_ghz"] == pytest.approx(worst_ghz, abs=1e-4)


def test_stability_without_crossing(tmp_path):
    freq = np.logspace(6, 12, 61)
    write_wrdata(tmp_path / "loop.dat", "frequency",
                 {"frequency": freq, "loop": 0.5 / (1 + 1j * freq / 1e8)})
    values = figures(run_post("stability", tmp_path))
    assert values == {"pm_deg": 180.0, "crossings": 0, "crossing_ghz": 0.0}


def test_stability_short_sweep_fails(tmp_path):
    freq = np.logspace(6, 7, 11)
    write_wrdata(tmp_path / "loop.dat", "frequency",
                 {"frequency": freq, "loop": 100.0 / (1 + 1j * freq / 1e8)})
    assert_fails(run_post("stability", tmp_path), "extend the sweep")


def test_stability_real_loop_column_fails(tmp_path):
    freq = np.logspace(6, 12, 61)
    write_wrdata(tmp_path / "loop.dat", "frequency",
                 {"frequency": freq, "loop": np.abs(0.5 / (1 + 1j * freq / 1e8))})
    assert_fails(run_post("stability", tmp_path), "expected a complex pair")


# Tone gain

def tone_record(gain_db, emf_peak, seed, stop=12e-9, settle=8e-9):
    """A transient whose output reaches gain_db only over the last 4 ns; steps are uneven."""
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(2e-12, 15e-12, int(stop / 5e-12)))])
    time = np.concatenate([time[time < stop - 1e-12], [stop]])
    omega_t = 2 * math.pi * F_TONE * time
    emf = emf_peak * np.sin(omega_t)
    out_peak = np.where(time < settle, 3.0, 1.0) * 10 ** (gain_db / 20) * emf_peak / 2
    out = 0.9 + out_peak * np.sin(omega_t - 2.0) + 0.05 * out_peak * np.cos(2 * omega_t)
    return {"time": time, "emf": emf, "out": out}


@pytest.mark.parametrize("gain_a, gain_b", [(20.0, 14.0), (14.0, 20.0)])
def test_gain_takes_lowest_file(tmp_path, gain_a, gain_b):
    write_wrdata(tmp_path / "tone_a.dat", "time", tone_record(gain_a, 0.01, seed=1))
    write_wrdata(tmp_path / "tone_b.dat", "time", tone_record(gain_b, 0.01, seed=2))
    values = figures(run_post("gain", tmp_path))
    assert values["gain_db"] == pytest.approx(14.0, abs=2e-4)
    assert values["gain_db_tone_a"] == pytest.approx(gain_a, abs=2e-4)
    assert values["gain_db_tone_b"] == pytest.approx(gain_b, abs=2e-4)


def test_gain_without_tone_files_fails(tmp_path):
    write_noise(tmp_path, [2.4e9], [3.0])
    assert_fails(run_post("gain", tmp_path), "no tone*.dat files")


def test_gain_missing_column_fails(tmp_path):
    record = tone_record(12.0, 0.01, seed=1)
    del record["emf"]
    write_wrdata(tmp_path / "tone.dat", "time", record)
    assert_fails(run_post("gain", tmp_path), "no column 'emf'")


def test_gain_garbled_file_fails(tmp_path):
    write_wrdata(tmp_path / "tone_a.dat", "time", tone_record(12.0, 0.01, seed=1))
    path = tmp_path / "tone_b.dat"
    write_wrdata(path, "time", tone_record(12.0, 0.01, seed=2))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("gain", tmp_path), "tone_b.dat:41: value")


def test_gain_short_record_fails(tmp_path):
    write_wrdata(tmp_path / "tone.dat", "time", tone_record(12.0, 0.01, seed=1, stop=3e-9, settle=0.0))
    assert_fails(run_post("gain", tmp_path), "outside the data")


# Wake

def test_wake_is_gain_less_settled_gain(tmp_path):
    write_wrdata(tmp_path / "tone_wake.dat", "time", tone_record(13.7, 0.02, seed=3))
    write_wrdata(tmp_path / "tone_settled.dat", "time", tone_record(14.0, 0.02, seed=4))
    values = figures(run_post("wake", tmp_path))
    assert values["wake_db"] == pytest.approx(-0.3, abs=4e-4)
    assert values["gain_wake_db"] == pytest.approx(13.7, abs=2e-4)
    assert values["gain_settled_db"] == pytest.approx(14.0, abs=2e-4)


def test_wake_without_settled_run_fails(tmp_path):
    write_wrdata(tmp_path / "tone_wake.dat", "time", tone_record(13.7, 0.02, seed=3))
    assert_fails(run_post("wake", tmp_path), "tone_settled.dat")


# Compression

def write_levels(folder, levels, gains, order_seed=5):
    order = np.random.default_rng(order_seed).permutation(len(levels))
    for index, (level, gain) in zip(order, zip(levels, gains)):
        emf_peak = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        write_wrdata(folder / f"level{index:02d}.dat", "time",
                     tone_record(gain, emf_peak, seed=int(index), settle=0.0))


def test_p1db(tmp_path):
    levels = np.arange(-40.0, -9.0, 2.0)
    gains = 15.0 - 0.3 * np.maximum(0.0, levels + 20.0)
    gains[:3] = [15.1, 14.9, 15.0]
    write_levels(tmp_path, levels, gains)
    values = figures(run_post("p1db", tmp_path))
    assert values["ip1db_dbm"] == pytest.approx(-20.0 + 1 / 0.3, abs=2e-4)
    assert values["gain_small_db"] == pytest.approx(15.0, abs=2e-4)


def test_p1db_without_compression_fails(tmp_path):
    levels = np.arange(-40.0, -29.0, 2.0)
    write_levels(tmp_path, levels, np.full(levels.size, 15.0))
    assert_fails(run_post("p1db", tmp_path), "never falls")


def test_p1db_same_level_twice_fails(tmp_path):
    levels = np.array([-40.0, -38.0, -36.0, -34.0, -34.0, -32.0])
    write_levels(tmp_path, levels, np.full(levels.size, 15.0))
    assert_fails(run_post("p1db", tmp_path), "same level")


def test_p1db_without_level_files_fails(tmp_path):
    assert_fails(run_post("p1db", tmp_path), "no level*.dat files")
