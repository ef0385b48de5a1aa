"""Bench post script: reads wrdata files from a run folder and prints `name = value` figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import metrics
from measure.spicedata import SpiceDataError, read_wrdata, require

TONE_HZ = 2.4e9
TONE_WINDOW_S = 4e-9
NOISE_HZ = 2.4e9
NOISE_TOLERANCE = 0.01


class PostError(Exception):
    """A run folder from which the figures cannot be taken."""


def _figure(name, value, decimals=4):
    if isinstance(value, int):
        return f"{name} = {value}"
    if not np.isfinite(value):
        raise PostError(f"{name} is not finite ({value})")
    return f"{name} = {value:.{decimals}f}"


def _read_tone(path):
    scale, columns = read_wrdata(path)
    require(path, scale, columns, "time", real_names=("emf", "out"))
    time = columns["time"]
    stop = float(time[-1])
    return time, columns["emf"], columns["out"], stop - TONE_WINDOW_S, stop


def _files(folder, pattern):
    paths = sorted(folder.glob(pattern))
    if not paths:
        raise PostError(f"{folder}: no {pattern} files")
    return paths


# Kinds

def post_noise(folder):
    path = folder / "noise.dat"
    scale, columns = read_wrdata(path)
    require(path, scale, columns, "frequency", real_names=("inoise_spectrum",))
    frequency = columns["frequency"]
    row = int(np.argmin(np.abs(frequency - NOISE_HZ)))
    if abs(frequency[row] - NOISE_HZ) > NOISE_TOLERANCE * NOISE_HZ:
        raise PostError(
            f"{path}: nearest row is at {frequency[row]:.6g} Hz, not within 1% of {NOISE_HZ:.6g} Hz")
    return [("nf_db", metrics.noise_figure_db(columns["inoise_spectrum"][row]))]


def post_stability(folder):
    path = folder / "loop.dat"
    scale, columns = read_wrdata(path)
    require(path, scale, columns, "frequency", complex_names=("loop",))
    pm_deg, crossings = metrics.loop_margins(columns["frequency"], columns["loop"])
    worst = metrics.worst_crossing(crossings)
    crossing_ghz = worst.frequency / 1e9 if worst else 0.0
    return [("pm_deg", pm_deg), ("crossings", len(crossings)), ("crossing_ghz", crossing_ghz, 6)]


def post_gain(folder):
    figures = []
    for path in _files(folder, "tone*.dat"):
        time, emf, out, start, stop = _read_tone(path)
        gain = metrics.tone_gain_db(time, emf, out, TONE_HZ, start, stop)
        figures.append((f"gain_db_{path.stem}", gain))
    return [("gain_db", min(gain for _, gain in figures))] + figures


def post_wake(folder):
    gains = {}
    for name in ("wake", "settled"):
        time, emf, out, start, stop = _read_tone(folder / f"tone_{name}.dat")
        gains[name] = metrics.tone_gain_db(time, emf, out, TONE_HZ, start, stop)
    return [("wake_db", gains["wake"] - gains["settled"]),
            ("gain_wake_db", gains["wake"]), ("gain_settled_db", gains["settled"])]


def post_p1db(folder):
    points = []
    for path in _files(folder, "level*.dat"):
        time, emf, out, start, stop = _read_tone(path)
        emf_phasor = metrics.tone_phasor(time, emf, TONE_HZ, start, stop)
        level = metrics.available_dbm(abs(emf_phasor))
        gain = metrics.tone_gain_db(time, emf, out, TONE_HZ, start, stop)
        points.append((level, gain, path.name))
    points.sort()
    levels = [level for level, _, _ in points]
    gains = [gain for _, gain, _ in points]
    for (level, _, name), (next_level, _, next_name) in zip(points, points[1:]):
        if next_level - level < 1e-6:
            raise PostError(f"{name} and {next_name} are at the same level ({level:.4f} dBm)")
    return [("ip1db_dbm", metrics.compression_point_dbm(levels, gains)),
            ("gain_small_db", metrics.small_signal_gain_db(gains))]


KINDS = {
    "noise": post_noise,
    "stability": post_stability,
    "gain": post_gain,
    "p1db": post_p1db,
    "wake": post_wake,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post", description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="run folder with the bench data (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {args.kind}: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)
    if not folder.is_dir():
        print(f"post {args.kind}: {folder} is not a folder", file=sys.stderr)
        return 1

    try:
        lines = [_figure(*figure) for figure in KINDS[args.kind](folder)]
    except (PostError, SpiceDataError, metrics.MeasureError) as error:
        print(f"post {args.kind}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
