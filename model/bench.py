"""Command bench `model`: the block decks and the whole circuit at one corner, then the model against them."""

import sys
from pathlib import Path

import numpy as np

from measure import metrics
from measure.command import ROOT, BenchError, compose, environment, prepare, run
from measure.spicedata import SpiceDataError
from model import extract, lna

DECKS = ("core", "buffer", "detector", "top_ac", "top_sp")
COMPARE_HZ = 2.4e9
BAND_HZ = (0.8e9, 2.5e9)

# the core deck at the reset code, and again at both end codes for the R_F bank
RESET_CODE = 3
END_CODES = (0, lna.TOP_CODE)


def transistor_figures(folder):
    """Gain, S11 and NF of the whole circuit at 2.4 GHz, and its gain over the band."""
    path = folder / "top_ac.dat"
    frequency, columns = extract.read_sweep(path, complex_names=("gain",))
    gain_db = 20 * np.log10(np.abs(columns["gain"]))

    sp_path = folder / "top_sp.dat"
    sp_frequency, sp_columns = extract.read_sweep(sp_path, complex_names=("s11",))
    noise_path = folder / "top_noise.dat"
    noise_frequency, noise_columns = extract.read_sweep(noise_path, real_names=("inoise_spectrum",))
    for other, other_path in ((sp_frequency, sp_path), (noise_frequency, noise_path)):
        if not np.allclose(other, frequency):
            raise BenchError(f"{other_path}: frequencies differ from {path}")

    row = extract.row_at(path, frequency, COMPARE_HZ)
    return {
        "frequency": frequency,
        "gain_db": gain_db,
        "gain_2g4_db": gain_db[row],
        "s11_2g4_db": 20 * np.log10(np.abs(sp_columns["s11"][row])),
        "nf_2g4_db": metrics.noise_figure_db(noise_columns["inoise_spectrum"][row]),
    }


def figures(parameters, transistors):
    frequency = transistors["frequency"]
    band = (frequency >= BAND_HZ[0] - 1) & (frequency <= BAND_HZ[1] + 1)
    band_error = lna.gain_db(parameters, frequency[band]) - transistors["gain_db"][band]
    model_gain = float(lna.gain_db(parameters, COMPARE_HZ))
    return [
        ("gain_error_db", model_gain - transistors["gain_2g4_db"]),
        ("model_gain_db", model_gain),
        ("transistor_gain_db", transistors["gain_2g4_db"]),
        ("gain_error_band_db", float(band_error[np.argmax(np.abs(band_error))])),
        ("model_s11_db", float(lna.s11_db(parameters, COMPARE_HZ))),
        ("transistor_s11_db", transistors["s11_2g4_db"]),
        ("model_nf_db", float(lna.noise_figure_db(parameters, COMPARE_HZ)[0])),
        ("transistor_nf_db", transistors["nf_2g4_db"]),
        ("model_test_error_db", lna.test_mode_error_db(parameters)),
    ]


def trim_figures(parameters, code0, code15):
    """The tester's ratio at the reset code and at every code of the R_F bank, its step a code,
    and the bank's R_F at the reset code and both ends."""
    ratios = lna.trim_ratios_db(parameters, code0, code15, COMPARE_HZ)
    rows = [("model_ratio_db", float(lna.ratio_db(parameters, COMPARE_HZ)))]
    rows += [(f"model_ratio_code{code}_db", ratios[code]) for code in range(lna.TRIM_CODES)]
    rows.append(("model_step_db", lna.trim_step_db(parameters, code0, code15, COMPARE_HZ)))
    for code in (END_CODES[0], RESET_CODE, END_CODES[1]):
        rows.append((f"model_rf_code{code}_ohm", lna.feedback_resistance(code, code0["r_f"], code15["r_f"])))
    rows.append(("core_rf_reset_ohm", parameters.r_f))
    return rows


def main():
    try:
        env = environment()
        folder = prepare(Path(env["SIGNOFF_DIR"]).resolve())
        for name in DECKS:
            lines = [f".param trim_code={RESET_CODE}"] if name == "core" else []
            compose(f"benches/model/{name}.sp", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                    lines=lines)
            run(name, folder)

        temp_c = float(env["SIGNOFF_TEMP"])
        parameters = extract.parameters(folder, env["SIGNOFF_CORNER"], temp_c, ROOT / "spice" / "lna_top.spice")
        lna.save_parameters(parameters, folder / "parameters.json")

        ends = []
        for code in END_CODES:
            subfolder = prepare(folder / f"code{code}")
            compose("benches/model/core.sp", subfolder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                    lines=[f".param trim_code={code}"])
            run("core", subfolder)
            ends.append(extract.bank(subfolder))

        rows = figures(parameters, transistor_figures(folder)) + trim_figures(parameters, *ends)
    except (BenchError, extract.ExtractError, SpiceDataError, lna.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in rows:
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
