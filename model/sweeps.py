"""Long sweeps of the model at every corner: plots, Touchstone files and a table of band figures.

usage: python3 -m model.sweeps RUN_FOLDER PLOT_FOLDER TOUCHSTONE_FOLDER
RUN_FOLDER holds one CORNER/parameters.json for each corner, as the model bench leaves them.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np
import skrf

from model import lna

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402  (after the back end is chosen)

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
FREQUENCY = np.linspace(0.1e9, 6e9, 591)
BAND = (0.8e9, 2.5e9)
LIMITS = {"gain": 10.0, "s11": -8.0, "nf": 4.5}


def load_corners(folder):
    found = {}
    for corner in CORNERS:
        found[corner] = lna.load_parameters(Path(folder) / corner / "parameters.json")
        if found[corner].corner != corner:
            raise lna.ModelError(f"{folder}/{corner}: parameters are of corner {found[corner].corner}")
    return found


def curves(parameters):
    return {
        "gain": lna.gain_db(parameters, FREQUENCY),
        "s11": lna.s11_db(parameters, FREQUENCY),
        "nf": lna.noise_figure_db(parameters, FREQUENCY),
    }


def band_figures(parameters, values):
    band = (FREQUENCY >= BAND[0] - 1) & (FREQUENCY <= BAND[1] + 1)
    gain_3db = FREQUENCY[values["gain"] >= values["gain"].max() - 3]
    return {
        "gain_min_db": values["gain"][band].min(),
        "gain_max_db": values["gain"][band].max(),
        "s11_max_db": values["s11"][band].max(),
        "nf_max_db": values["nf"][band].max(),
        "nf_2g4_db": float(lna.noise_figure_db(parameters, 2.4e9)[0]),
        "gain_3db_low_ghz": gain_3db.min() / 1e9,
        "gain_3db_high_ghz": gain_3db.max() / 1e9,
        "test_error_db": lna.test_mode_error_db(parameters),
    }


def touchstone(parameters, folder):
    """S11 into 50 ohm and S21 as the specification's gain into the 300 fF mixer input."""
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0] = lna.s11(parameters, FREQUENCY)
    s[:, 1, 0] = lna.voltage_gain(parameters, FREQUENCY)
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50,
                           name=f"wilmatch_lna_{parameters.corner}")
    network.comments = (
        f"wilmatch-lna model at {parameters.corner}, written by model/sweeps.py (make sweeps)\n"
        "port 1: rf_in into 50 ohm; port 2: rf_out into the 300 fF mixer input, not 50 ohm\n"
        "S21 is 2 v(rf_out) / EMF; S12 and S22 are not modelled and are written as 0")
    network.write_touchstone(str(Path(folder) / network.name))


def plot(all_curves, folder):
    titles = {"gain": ("Gain", "dB"), "s11": ("S11", "dB"), "nf": ("Noise figure", "dB")}
    for name, (title, unit) in titles.items():
        figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
        for corner, values in all_curves.items():
            axes.plot(FREQUENCY / 1e9, values[name], label=corner)
        axes.axvspan(*(edge / 1e9 for edge in BAND), color="0.92", zorder=0)
        axes.axhline(LIMITS[name], color="k", linestyle="--", linewidth=0.8)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(f"{title} ({unit})")
        axes.set_title(f"{title}, model, five corners")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
        if name == "nf":
            axes.set_ylim(0, 10)
        figure.tight_layout()
        figure.savefig(Path(folder) / f"model_{name}.png")
        pyplot.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run_folder, plot_folder, touchstone_folder = (Path(arg) for arg in argv)
    try:
        corners = load_corners(run_folder)
    except lna.ModelError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    plot_folder.mkdir(parents=True, exist_ok=True)
    touchstone_folder.mkdir(parents=True, exist_ok=True)
    all_curves = {corner: curves(parameters) for corner, parameters in corners.items()}
    plot(all_curves, plot_folder)

    names = None
    for corner, parameters in corners.items():
        touchstone(parameters, touchstone_folder)
        figures = band_figures(parameters, all_curves[corner])
        if names is None:
            names = list(figures)
            print("| corner | " + " | ".join(names) + " |")
            print("|---" * (len(names) + 1) + "|")
        print(f"| {corner} | " + " | ".join(f"{figures[name]:.2f}" for name in names) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
