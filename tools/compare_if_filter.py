"""Two-tone gain, IIP3, LO rejection, model gain and noise figure at tt with and without the IF filter.

Writes the table to the file named as its first argument (runs/if_filter_compare_tt.txt), with
every command and what it printed, in the gain mode that the second argument gives (0 for the
high mode, 1 for the low-current mode). The runs without the filter use a copy of the tree with
runs/if_filter_bypassed.patch applied. Three simulations run at a time.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "runs" / "if_filter_bypassed.patch"
COPY = ROOT / "build" / "if_filter_bypassed"
VIEWS = ("without", "with")
CONFIG = "signoff/wignull.toml"


def commands(view, mode):
    out = f"build/signoff/if_filter_{view}_{mode}"
    sim = ["signoff", "sim", CONFIG]
    at = ["--at", f"mode_low={mode}"]
    return [
        ("iip3_20", sim + ["iip3", "--corner", "tt", "--samples", "0", "-j", "1", "--at", "tone_mhz=20", *at, "--out", f"{out}_iip3_20"]),
        ("iip3_30", sim + ["iip3", "--corner", "tt", "--samples", "0", "-j", "1", "--at", "tone_mhz=30", *at, "--out", f"{out}_iip3_30"]),
        ("feedthrough", sim + ["feedthrough", "--corner", "tt", "--samples", "0", "-j", "1", *at, "--out", f"{out}_feedthrough"]),
        ("model", sim + ["model", "--corner", "tt", "--samples", "0", "-j", "1", *at, "--out", f"{out}_model"]),
        ("noise", ["python3", "benches/noise_estimate.py", "--corner", "tt", "--mode-low", str(mode), "--out",
                   f"build/noise/if_filter_{view}_{mode}"]),
    ]


# COPY WITHOUT THE FILTER
# the copy takes the built cal_sar library and core layout, which git does not hold

def bypassed_copy():
    shutil.rmtree(COPY, ignore_errors=True)
    COPY.mkdir(parents=True)
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        target = COPY / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    shutil.copytree(ROOT / "build" / "cosim", COPY / "build" / "cosim")
    shutil.copy2(ROOT / "build" / "gilbert_core.gds", COPY / "build" / "gilbert_core.gds")
    subprocess.run(["patch", "-p1", "--quiet", "--forward", "-i", str(PATCH)], cwd=COPY, check=True)


def simulate(job):
    view, name, command = job
    folder = COPY if view == "without" else ROOT
    environment = dict(os.environ, PYTHONPATH=str(folder))
    start = time.time()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    figures = dict(re.findall(r"(\w+)=(-?[\d.eE+-]+)", result.stdout.splitlines()[0] if result.stdout else ""))
    figures |= dict(re.findall(r"^(\w+) = (-?[\d.eE+-]+)$", result.stdout, re.M))
    return view, name, command, result, figures, time.time() - start


ROWS = (
    ("two-tone gain at 20 MHz (dB)", "iip3_20", "gain_db"),
    ("two-tone gain at 30 MHz (dB)", "iip3_20", "gain_upper_db"),
    ("two-tone gain at 30 MHz, tones moved (dB)", "iip3_30", "gain_db"),
    ("two-tone gain at 40 MHz (dB)", "iip3_30", "gain_upper_db"),
    ("IIP3, IM3 at 10 and 40 MHz (dBm)", "iip3_20", "iip3_dbm"),
    ("IF at 10 MHz from -30 dBm (mV)", "feedthrough", "if_mv"),
    ("LO rejection without mismatch (dB)", "feedthrough", "lo_rejection_db"),
    ("model gain at 1 MHz (dB)", "model", "gain_db"),
    ("whole mixer gain at 1 MHz, code zero (dB)", "model", "transistor_gain_db"),
    ("model gain error (dB)", "model", "gain_error_db"),
    ("model noise figure, SSB (dB)", "model", "nf_ssb_db"),
    ("model noise figure, frozen phases alone (dB)", "model", "nf_ssb_frozen_db"),
    ("frozen-LO estimate, schematic core (dB)", "noise", "nf_ssb_db"),
)


def main():
    if len(sys.argv) != 3 or sys.argv[2] not in ("0", "1"):
        print("usage: compare_if_filter.py RECORD MODE_LOW (0 or 1)", file=sys.stderr)
        return 2
    target = Path(sys.argv[1]).resolve()
    mode = int(sys.argv[2])
    bypassed_copy()
    jobs = [(view, name, command) for view in VIEWS for name, command in commands(view, mode)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(simulate, jobs))

    title = "low-current mode" if mode else "high mode"
    lines = [f"# Wignull at tt, {title}, with and without the IF filter, Gilbert core extracted unless the row says otherwise", ""]
    failed = False
    values = {}
    for view, name, command, result, figures, seconds in results:
        lines.append(f"$ ({view} the filter) {' '.join(command)}   ({seconds:.0f} s, exit {result.returncode})")
        lines += ["  " + line for line in result.stdout.strip().splitlines()]
        if result.returncode:
            failed = True
            lines += ["  " + line for line in result.stderr.strip().splitlines()[-5:]]
        values[view, name] = figures

    lines += ["", "| figure | without the filter | with the filter | change |", "|---|---|---|---|"]
    for title, name, figure in ROWS:
        without, with_filter = (values[view, name].get(figure) for view in VIEWS)
        if without is None or with_filter is None:
            failed = True
            lines.append(f"| {title} | {without or 'missing'} | {with_filter or 'missing'} | |")
            continue
        change = float(with_filter) - float(without)
        lines.append(f"| {title} | {float(without):.3f} | {float(with_filter):.3f} | {change:+.3f} |")
    target.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-len(ROWS) - 2:]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
