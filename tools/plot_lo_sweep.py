#!/usr/bin/env python3
"""Plots gain against LO amplitude from lo_sweep.csv, marking the knee and the chosen point.

Usage: plot_lo_sweep.py SWEEP_CSV FIGURES_TXT OUTPUT_PNG RUN_LABEL
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def figures(path):
    found = dict(re.findall(r"^([a-z_]+) = ([-+0-9.eE]+)\s*$", open(path).read(), re.M))
    try:
        return {name: float(found[name]) for name in ("knee_mv", "chosen_mv", "gain_at_chosen_db")}
    except KeyError as error:
        raise SystemExit(f"{path}: figure {error} not printed") from None


def main(sweep_csv, figures_txt, output_png, label):
    amplitude_mv, gain_db = np.loadtxt(sweep_csv, delimiter=",", skiprows=1, unpack=True)
    marks = figures(figures_txt)

    fig, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(amplitude_mv, gain_db, "o-", color="tab:blue", label="conversion gain, 10 MHz IF")
    axes.axvline(marks["knee_mv"], color="tab:gray", linestyle="--", label=f"knee {marks['knee_mv']:.0f} mV")
    axes.plot(marks["chosen_mv"], marks["gain_at_chosen_db"], "*", color="tab:red", markersize=14,
              label=f"chosen {marks['chosen_mv']:.0f} mV, {marks['gain_at_chosen_db']:.2f} dB")
    axes.set_xlabel("LO amplitude at the pins (mV peak per side)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"LO sweep, {label}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(output_png)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
