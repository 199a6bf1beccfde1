#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wignull import measure, wrdata
from wignull.runfile import RunFile, RunFileError

USAGE = "usage: plot_calibration.py runs/RUN.txt MIXER_TXT OUTPUT_PNG CORNER"

LO_HZ = 2.4e9
BEFORE_S = (20e-9, 60e-9)  # the mixer post script's window for the offset before trim
RESIDUAL_MV = 12
AGREE_MV = 0.01
RF_ON_SHARE = 0.05
NAMES = ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(cal_en)", "v(cal_done)")


def lo_cycle_trace(time, values):
    """Centres (s) and averages of every whole LO cycle from the start of the record."""
    period = 1 / LO_HZ
    count = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-12)))
    means = measure.cycle_means(time, values, period, time[0], count)
    return time[0] + period * (np.arange(count) + 0.5), means


def rising_edge(time, logic):
    """First rising crossing (s) of a logic waveform through half its highest level."""
    high = np.max(logic)
    if not high > 0:
        raise measure.MeasurementError("logic waveform never rises above 0 V")
    return measure.crossing(time, logic, high / 2, rising=True)


def rf_start(time, rf_diff):
    """First instant (s) at which the RF port voltage exceeds a twentieth of its peak."""
    peak = np.max(np.abs(rf_diff))
    if not peak > 0:
        raise measure.MeasurementError("no RF signal in the record")
    return float(time[np.argmax(np.abs(rf_diff) > RF_ON_SHARE * peak)])


def main(run_path, mixer_txt, output_png, corner):
    run = RunFile(run_path).require_success()
    figures = run.figures("mixer", corner)
    missing = {"offset_before_mv", "offset_after_mv", "cal_done_ns", "cal_time_ns", "gain_db"} - set(figures)
    if missing:
        raise RunFileError(f"{run_path}: no {', '.join(sorted(missing))} in the mixer {corner} line")
    source = run.source()

    record = wrdata.read(mixer_txt, NAMES)
    time = record["time"]
    if_diff = record["v(ifp)"] - record["v(ifn)"]
    centres, means = lo_cycle_trace(time, if_diff)
    enable = rising_edge(time, record["v(cal_en)"])
    done = rising_edge(time, record["v(cal_done)"])
    rf_on = rf_start(time, record["v(rfp)"] - record["v(rfn)"])

    # The record must be the one that the run measured.
    before_mv = 1e3 * measure.cycle_average(time, if_diff, 1 / LO_HZ, BEFORE_S[0],
                                            round((BEFORE_S[1] - BEFORE_S[0]) * LO_HZ))
    if abs(before_mv - figures["offset_before_mv"]) > AGREE_MV:
        raise RunFileError(f"{mixer_txt} gives {before_mv:.3f} mV before trim, "
                           f"{run_path} printed {figures['offset_before_mv']:.3f} mV")

    fig, (signal_axes, logic_axes) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 1]})
    signal_axes.plot(centres * 1e9, means * 1e3, color="tab:blue", linewidth=1, label="IFP - IFN, LO-cycle average")
    signal_axes.axhspan(-RESIDUAL_MV, RESIDUAL_MV, color="tab:green", alpha=0.12, label=f"+/-{RESIDUAL_MV} mV")
    for instant, text, height in ((enable, "CAL_EN", 0.95), (done, "CAL_DONE", 0.95), (rf_on, "RF on", 0.87)):
        signal_axes.axvline(instant * 1e9, color="tab:gray", linestyle="--", linewidth=0.8)
        signal_axes.annotate(text, (instant * 1e9, height), xycoords=("data", "axes fraction"), xytext=(3, 0),
                             textcoords="offset points", fontsize=7)
    signal_axes.set_ylabel("differential IF (mV)")
    signal_axes.grid(True, alpha=0.3)
    signal_axes.legend(loc="lower right", fontsize=7)
    signal_axes.set_title(
        f"Calibration and conversion at {corner}, whole mixer, {source}\n{Path(run_path)}: "
        f"offset {figures['offset_before_mv']:.1f} mV before trim, {figures['offset_after_mv']:.2f} mV after,\n"
        f"CAL_DONE {figures['cal_done_ns']:.1f} ns after CAL_EN, gain {figures['gain_db']:.2f} dB",
        fontsize=8)

    logic_axes.plot(time * 1e9, record["v(cal_en)"], color="tab:orange", linewidth=1, label="CAL_EN")
    logic_axes.plot(time * 1e9, record["v(cal_done)"], color="tab:red", linewidth=1, label="CAL_DONE")
    logic_axes.set_ylabel("V")
    logic_axes.set_xlabel("time (ns)")
    logic_axes.grid(True, alpha=0.3)
    logic_axes.legend(loc="center right", fontsize=7)
    fig.tight_layout()
    fig.savefig(output_png)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(USAGE)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (RunFileError, wrdata.WrdataError, measure.MeasurementError) as error:
        sys.exit(f"plot_calibration.py: {error}")
