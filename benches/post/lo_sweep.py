"""Gain against LO amplitude from the stepped LO transient of benches/lo_sweep.sp."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from wignull import measure, wrdata

LO_HZ = 2.4e9
RF_HZ = 2.42e9
IF_HZ = 20e6
STEP_S = 60e-9
WINDOW_S = 50e-9
STEPS = 14
SOURCES = Path(__file__).resolve().parents[1] / "include" / "sources.spice"


def chosen_amplitude():
    """The LO amplitude that every bench uses, lo_amp of the testbench sources (V peak per side)."""
    found = re.findall(r"^\.param lo_amp = ([0-9.]+)\s*$", SOURCES.read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"{SOURCES}: expected one '.param lo_amp = VALUE' line, found {len(found)}")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = wrdata.read(folder / "lo_sweep.txt", ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(lop)", "v(lon)"))
    time = record["time"]
    if_diff = record["v(ifp)"] - record["v(ifn)"]
    rf_diff = record["v(rfp)"] - record["v(rfn)"]

    amplitudes, gains = [], []
    for step in range(STEPS):
        stop = (step + 1) * STEP_S
        start = stop - WINDOW_S
        lo_p, _, _ = measure.sine_fit(time, record["v(lop)"], LO_HZ, start, stop)
        lo_n, _, _ = measure.sine_fit(time, record["v(lon)"], LO_HZ, start, stop)
        if_amplitude, _, _ = measure.sine_fit(time, if_diff, IF_HZ, start, stop)
        rf_amplitude, _, _ = measure.sine_fit(time, rf_diff, RF_HZ, start, stop)
        amplitudes.append((lo_p + lo_n) / 2)
        gains.append(measure.gain_db(if_amplitude, rf_amplitude))
    amplitudes = np.array(amplitudes)
    gains = np.array(gains)

    knee = measure.knee(amplitudes, gains)
    chosen = chosen_amplitude()
    chosen_gain = float(np.interp(chosen, amplitudes, gains))
    np.savetxt(folder / "lo_sweep.csv", np.column_stack((amplitudes * 1e3, gains)),
               fmt="%.4f", delimiter=",", header="lo_pin_mv,gain_db", comments="")

    # Steps inside the sweep on either side of the knee; zero means it sits on an end.
    print(f"knee_mv = {amplitudes[knee] * 1e3:.1f}")
    print(f"knee_steps_inside = {min(knee, STEPS - 1 - knee)}")
    print(f"chosen_mv = {chosen * 1e3:.1f}")
    print(f"gain_at_chosen_db = {chosen_gain:.3f}")
    print(f"plateau_gain_db = {gains.max():.3f}")
    print(f"plateau_gap_db = {gains.max() - chosen_gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
