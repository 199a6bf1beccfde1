#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wignull import measure, wrdata
from wignull.runfile import RunFile, RunFileError

USAGE = "usage: plot_spectrum.py runs/RUN.txt IIP3_TXT OUTPUT_PNG CORNER"

# the window, resampling and tone power of the iip3 post script, read from it so the bins are its own
POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "iip3.py"
_spec = importlib.util.spec_from_file_location("iip3_post", POST)
iip3_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(iip3_post)
WINDOW_S, POINTS, INPUT_DBM = iip3_post.WINDOW_S, iip3_post.POINTS, iip3_post.INPUT_DBM
WANTED_HZ = (20e6, 30e6)
IM3_HZ = (10e6, 40e6)
SHOWN_HZ = 100e6
AGREE_DB = 0.02


def if_spectrum(record):
    """Bin frequencies (Hz) and peak amplitudes (V) of the differential IF over the iip3 window."""
    frequencies, spectrum = measure.coherent_spectrum(record["time"], record["v(ifp)"] - record["v(ifn)"],
                                                      *WINDOW_S, POINTS)
    return frequencies, np.abs(spectrum)


def tone_levels(frequencies, amplitudes):
    """Levels (dBV peak) of the two wanted tones and the two IM3 products, by frequency."""
    return {frequency: 20 * np.log10(measure.tone(frequencies, amplitudes, frequency))
            for frequency in WANTED_HZ + IM3_HZ}


def iip3_from_levels(levels):
    """Worse of the two IIP3 figures (dBm) that the levels give, as the iip3 post script pairs them."""
    amplitude = {frequency: 10 ** (level / 20) for frequency, level in levels.items()}
    _, _, worst = measure.iip3_dbm(INPUT_DBM, amplitude[WANTED_HZ[0]], amplitude[WANTED_HZ[1]],
                                   amplitude[IM3_HZ[0]], amplitude[IM3_HZ[1]])
    return worst


def main(run_path, iip3_txt, output_png, corner):
    run = RunFile(run_path).require_success()
    figures = run.figures("iip3", corner)
    if "iip3_dbm" not in figures:
        raise RunFileError(f"{run_path}: no iip3_dbm in the iip3 {corner} line")
    source = run.source()

    record = wrdata.read(iip3_txt, ("v(ifp)", "v(ifn)"))
    frequencies, amplitudes = if_spectrum(record)
    levels = tone_levels(frequencies, amplitudes)

    # The record must be the one that the run measured.
    iip3 = iip3_from_levels(levels)
    if abs(iip3 - figures["iip3_dbm"]) > AGREE_DB:
        raise RunFileError(f"{iip3_txt} gives IIP3 {iip3:.2f} dBm, {run_path} printed {figures['iip3_dbm']:.2f} dBm")

    shown = (frequencies > 0) & (frequencies <= SHOWN_HZ)
    level_db = 20 * np.log10(np.maximum(amplitudes[shown], 1e-12))
    floor = level_db.min() - 10

    fig, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.vlines(frequencies[shown] / 1e6, floor, level_db, color="tab:gray", linewidth=1.5)
    for frequency in WANTED_HZ:
        axes.plot(frequency / 1e6, levels[frequency], "o", color="tab:blue")
        axes.annotate(f"{levels[frequency]:.1f}", (frequency / 1e6, levels[frequency]), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=7)
    for frequency in IM3_HZ:
        axes.plot(frequency / 1e6, levels[frequency], "s", color="tab:red")
        axes.annotate(f"{levels[frequency]:.1f}", (frequency / 1e6, levels[frequency]), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=7)
    axes.plot([], [], "o", color="tab:blue", label="wanted tones, 20 and 30 MHz")
    axes.plot([], [], "s", color="tab:red", label="IM3, 10 and 40 MHz")

    axes.set_ylim(floor, max(levels.values()) + 10)
    axes.set_xlim(0, SHOWN_HZ / 1e6)
    axes.set_xlabel(f"IF frequency (MHz), {1e-6 / (WINDOW_S[1] - WINDOW_S[0]):.0f} MHz bins")
    axes.set_ylabel("differential IF (dBV peak)")
    axes.set_title(f"Two-tone IF spectrum at {corner}, -25 dBm per tone, IIP3 {figures['iip3_dbm']:.2f} dBm\n"
                   f"{source}, {Path(run_path)}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    fig.savefig(output_png)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(USAGE)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (RunFileError, wrdata.WrdataError, measure.MeasurementError) as error:
        sys.exit(f"plot_spectrum.py: {error}")
