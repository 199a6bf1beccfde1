"""Two-tone IIP3 from the IF spectrum of benches/iip3.sp."""
import os
import re
import sys
from pathlib import Path

from wignull import measure, wrdata

INPUT_DBM = -25.0
LO_HZ = 2.4e9
# whole cycles of every tone, 10 MHz bins; it opens 60 ns after the tones and the LO start, once the
# IF of the low-current mode has settled (an earlier window reads its IM3 product low)
WINDOW_S = (60e-9, 160e-9)
POINTS = 20000  # 200 GHz resampling, far above the LO harmonics at the IF
SPACING_MHZ = 10  # between the tones, and the bin of the window


def tone_mhz(folder):
    """IF of the lower tone: `--at tone_mhz=...`, else the deck's own .param."""
    if os.environ.get("SIGNOFF_TONE_MHZ"):
        value = float(os.environ["SIGNOFF_TONE_MHZ"])
    else:
        match = re.search(r"^\.param\s+tone_mhz\s*=\s*(\S+)", (folder / "run.sp").read_text(), re.M | re.I)
        if not match:
            raise ValueError(f"no .param tone_mhz in {folder / 'run.sp'}")
        value = float(match.group(1))
    if value <= SPACING_MHZ or value % SPACING_MHZ:
        raise ValueError(f"tone_mhz = {value:g} puts a tone or an IM3 product off the window's {SPACING_MHZ} MHz bins")
    return round(value)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    low_mhz = tone_mhz(folder)
    high_mhz = low_mhz + SPACING_MHZ
    record = wrdata.read(folder / "iip3.txt", ("v(ifp)", "v(ifn)", "v(lop)", "v(rfp)", "v(rfn)"))
    time = record["time"]
    frequencies, spectrum = measure.coherent_spectrum(time, record["v(ifp)"] - record["v(ifn)"], *WINDOW_S, POINTS)

    # 2*f1 - f2 lands one spacing below the lower tone and 2*f2 - f1 one above the upper
    fundamental_low = measure.tone(frequencies, spectrum, low_mhz * 1e6)
    fundamental_high = measure.tone(frequencies, spectrum, high_mhz * 1e6)
    im3_low = measure.tone(frequencies, spectrum, (low_mhz - SPACING_MHZ) * 1e6)
    im3_high = measure.tone(frequencies, spectrum, (high_mhz + SPACING_MHZ) * 1e6)
    low, high, worst = measure.iip3_dbm(INPUT_DBM, fundamental_low, fundamental_high, im3_low, im3_high)
    lo_pin, _, _ = measure.sine_fit(time, record["v(lop)"], LO_HZ, *WINDOW_S)

    # small-signal gain of each tone, IF differential over RF differential at the pins
    _, rf_spectrum = measure.coherent_spectrum(time, record["v(rfp)"] - record["v(rfn)"], *WINDOW_S, POINTS)
    rf_low = measure.tone(frequencies, rf_spectrum, LO_HZ + low_mhz * 1e6)
    rf_high = measure.tone(frequencies, rf_spectrum, LO_HZ + high_mhz * 1e6)

    print(f"iip3_im3_{low_mhz - SPACING_MHZ}mhz_dbm = {low:.2f}")
    print(f"iip3_im3_{high_mhz + SPACING_MHZ}mhz_dbm = {high:.2f}")
    print(f"iip3_dbm = {worst:.2f}")
    print(f"gain_db = {measure.gain_db(fundamental_low, rf_low):.3f}")
    print(f"gain_upper_db = {measure.gain_db(fundamental_high, rf_high):.3f}")
    print(f"lo_pin_mv = {lo_pin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
