"""LO rejection at the IF from one coherent window of benches/feedthrough.sp."""
import os
import sys
from pathlib import Path

from wignull import measure, wrdata

LO_HZ = 2.4e9
IF_HZ = 10e6
WINDOW_S = (30e-9, 130e-9)  # one IF cycle and 240 LO cycles
POINTS = 20000  # 200 GHz resampling


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = wrdata.read(folder / "feedthrough.txt", ("v(ifp)", "v(ifn)", "v(lop)"))
    time = record["time"]
    frequencies, spectrum = measure.coherent_spectrum(time, record["v(ifp)"] - record["v(ifn)"], *WINDOW_S, POINTS)
    wanted = measure.tone(frequencies, spectrum, IF_HZ)
    feedthrough = measure.tone(frequencies, spectrum, LO_HZ)
    lo_pin, _, _ = measure.sine_fit(time, record["v(lop)"], LO_HZ, *WINDOW_S)

    print(f"if_mv = {wanted * 1e3:.3f}")
    print(f"lo_at_if_mv = {feedthrough * 1e3:.4f}")
    print(f"lo_rejection_db = {measure.gain_db(wanted, feedthrough):.2f}")
    print(f"lo_pin_mv = {lo_pin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
