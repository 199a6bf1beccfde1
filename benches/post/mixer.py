"""Offsets, calibration time and conversion gain from the whole-mixer transient of benches/mixer.sp."""
import os
import sys
from pathlib import Path

import numpy as np

from wignull import measure, wrdata

LO_HZ = 2.4e9
RF_HZ = 2.401e9
IF_HZ = 1e6
RF_ON_S = 460e-9
BEFORE_S = (20e-9, 60e-9)
AFTER_S = (415e-9, 460e-9)
QUIET_S = (410e-9, 460e-9)  # one CLK period
GAIN_S = (480e-9, 980e-9)  # half an IF period, from 20 ns after the RF starts
SETTLED_V = 12e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(lop)", "v(cal_en)", "v(cal_done)")
    record = wrdata.read(folder / "mixer.txt", names)
    time = record["time"]
    if_diff = record["v(ifp)"] - record["v(ifn)"]
    rf_diff = record["v(rfp)"] - record["v(rfn)"]
    lo_period = 1 / LO_HZ

    # OFFSETS
    before = measure.cycle_average(time, if_diff, lo_period, BEFORE_S[0], round((BEFORE_S[1] - BEFORE_S[0]) * LO_HZ))
    after = measure.cycle_average(time, if_diff, lo_period, AFTER_S[0], round((AFTER_S[1] - AFTER_S[0]) * LO_HZ))

    # CALIBRATION TIME
    # from CAL_EN to the later of CAL_DONE and the last LO cycle whose mean offset lies outside 12 mV
    supply = record["v(cal_en)"].max()
    enable = measure.crossing(time, record["v(cal_en)"], supply / 2, rising=True)
    done = measure.crossing(time, record["v(cal_done)"], supply / 2, rising=True)
    settled = measure.settled(time, if_diff, lo_period, enable, RF_ON_S, SETTLED_V)

    # CLOCK KICK AFTER CALIBRATION
    # One rising and one falling CLK edge fall between CAL_DONE and the RF start.
    if done > QUIET_S[0]:
        raise measure.MeasurementError(f"CAL_DONE at {done * 1e9:.1f} ns, after the kick window opens")
    kick = measure.largest_deviation(time, if_diff, lo_period, QUIET_S[0], round((QUIET_S[1] - QUIET_S[0]) * LO_HZ))

    # GAIN
    # A fit at the known IF needs no whole period. Over half of one, the IF's own
    # harmonics and the LO that reaches the RF pins are no longer averaged out, which
    # reads 0.003 dB below the whole period at tt (runs/window_mixer_tt.txt).
    if_amplitude, _, _ = measure.sine_fit(time, if_diff, IF_HZ, *GAIN_S, cycles_needed=0.5)
    rf_amplitude, _, _ = measure.sine_fit(time, rf_diff, RF_HZ, *GAIN_S)
    lo_pin, _, _ = measure.sine_fit(time, record["v(lop)"], LO_HZ, *BEFORE_S)

    print(f"offset_before_mv = {before * 1e3:.3f}")
    print(f"offset_after_mv = {abs(after) * 1e3:.3f}")
    print(f"cal_done_ns = {(done - enable) * 1e9:.1f}")
    print(f"cal_time_ns = {(max(done, settled) - enable) * 1e9:.1f}")
    print(f"if_kick_mv = {abs(kick) * 1e3:.4f}")
    print(f"gain_db = {measure.gain_db(if_amplitude, rf_amplitude):.3f}")
    print(f"lo_pin_mv = {lo_pin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
