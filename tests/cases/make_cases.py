#!/usr/bin/env python3
"""Generates the wrdata test cases in this folder (python3 make_cases.py [FOLDER])."""

import sys
from pathlib import Path

import numpy as np

NAMES = ["time", "v(if_p)", "v(if_n)"]
FREQUENCY = 10e6  # Hz
AMPLITUDE = 0.05  # V peak per side
PHASE = 0.3  # rad at t = 0
COMMON_MODE = 0.9  # V
OFFSET = 0.012  # V differential


def good_rows():
    # Uneven steps, as a transient writes them
    steps = np.random.default_rng(7).uniform(0.2, 1.8, 299)
    time = np.concatenate(([0.0], np.cumsum(steps))) * 200e-9 / steps.sum()
    swing = AMPLITUDE * np.cos(2 * np.pi * FREQUENCY * time + PHASE)
    return np.column_stack((time, COMMON_MODE + OFFSET / 2 + swing, COMMON_MODE - OFFSET / 2 - swing))


def header(names):
    return "".join(f" {name:<15}" for name in names) + "\n"


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def cases():
    table = good_rows()
    rows = [row(values) for values in table]
    garbled = rows[3][:16] + rows[3][16:32].replace("e-01", "e-O1") + rows[3][32:]
    not_finite = row([table[3, 0], float("nan"), table[3, 2]])
    unscaled = [row(values) for values in table[:, [0, 1, 0, 2]]]
    good = header(NAMES) + "".join(rows)
    return {
        "good.txt": good,
        "empty.txt": "",
        "header_only.txt": header(NAMES),
        "no_header.txt": "".join(rows[:5]),
        "short_header.txt": header(NAMES[:2]) + "".join(rows[:5]),
        "repeated_scale.txt": header(["time", "v(if_p)", "time", "v(if_n)"]) + "".join(unscaled[:5]),
        "not_time.txt": header(["v-sweep", "v(if_p)", "v(if_n)"]) + "".join(rows[:5]),
        "truncated_row.txt": header(NAMES) + "".join(rows[:5]) + rows[5][:20] + "\n",
        "cut_last_field.txt": header(NAMES) + "".join(rows[:5]) + rows[5][:-6],
        "text_field.txt": header(NAMES) + "".join(rows[:3]) + garbled + "".join(rows[4:6]),
        "nan_value.txt": header(NAMES) + "".join(rows[:3]) + not_finite + "".join(rows[4:6]),
        "repeated_time.txt": header(NAMES) + "".join(rows[:4]) + rows[3] + "".join(rows[4:6]),
        "time_backwards.txt": header(NAMES) + "".join(rows[:3]) + rows[4] + rows[3] + rows[5],
    }


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, text in cases().items():
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main()
