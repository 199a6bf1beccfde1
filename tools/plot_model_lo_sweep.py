#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wignull.runfile import RunFile, RunFileError, sweep_table


def main():
    parser = argparse.ArgumentParser(description="model gain over LO amplitude against the transistor runs")
    parser.add_argument("model_run", type=Path, help="recorded model run with --at lo_amp=...")
    parser.add_argument("sweep_table", type=Path, help="lo_sweep.csv of the transistor sweep at the same corner")
    parser.add_argument("sweep_run", type=Path, help="recorded run of that transistor sweep")
    parser.add_argument("output", type=Path, help="PNG to write")
    arguments = parser.parse_args()

    try:
        # A row missed at an amplitude away from the chosen one makes the run exit 1, so the run is
        # taken as long as every amplitude printed its figures.
        model_run = RunFile(arguments.model_run)
        swept = model_run.swept("model", "tt", "lo_amp")
        if model_run.status != 0:
            print(f"note: {arguments.model_run} exited with status {model_run.status}")
        sweep_run = RunFile(arguments.sweep_run).require_success()
        chosen = sweep_run.figures("lo_sweep", "tt")["chosen_mv"]
        amplitude_mv, sweep_db = sweep_table(arguments.sweep_table)
    except RunFileError as error:
        sys.exit(f"plot_model_lo_sweep.py: {error}")

    amplitudes = 1e3 * np.array(list(swept))
    model_db = np.array([figures["gain_db"] for figures in swept.values()])
    transistor_db = np.array([figures["transistor_gain_db"] for figures in swept.values()])
    for line in zip(amplitudes, model_db, transistor_db):
        print("lo_amp %.0f mV: model %.2f dB, transistors %.2f dB, error %.2f dB" % (*line, line[1] - line[2]))

    fig, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.plot(amplitudes, model_db, "o-", color="tab:blue", label="model, 1 MHz IF")
    axes.plot(amplitudes, transistor_db, "s--", color="tab:red", markerfacecolor="none",
              label="whole mixer in the same command, 1 MHz IF")
    axes.plot(amplitude_mv, sweep_db, ".:", color="tab:gray", label="LO sweep bench, 20 MHz IF")
    axes.axvline(chosen, color="tab:gray", linestyle="--", linewidth=1, label=f"chosen {chosen:.0f} mV")
    axes.set_title(f"Model against transistors over LO amplitude at tt, Gilbert core extracted\n"
                   f"{arguments.model_run}, {arguments.sweep_run}", fontsize=8)
    axes.set_xlabel("LO amplitude at the pins (mV peak per side)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=7)
    fig.tight_layout()
    fig.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
