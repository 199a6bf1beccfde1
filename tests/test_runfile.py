from pathlib import Path

import pytest

from wignull import runfile
from wignull.runfile import RunFile, RunFileError

ROOT = Path(__file__).resolve().parent.parent

SWEEP_RUN = """# signoff sim signoff/wignull.toml lo_sweep --corner tt
# started 2026-12-25 04:36 UTC on 8 cores
lo_sweep tt: knee_mv=240.6, knee_steps_inside=4, chosen_mv=250, gain_at_chosen_db=10.647
lo_sweep tt mismatch: knee_mv=239..241(sigma 1)
row lo_plateau, met on the schematic: 0.756 dB (at most 1) at tt
Not a sign-off. Schematic of tail_mirror, input_bias, trim_dac, sense_amp; runs in build/signoff/x/spec
# exit status 0 after 760 s
"""

NOISE_RUN = """# python3 benches/noise_estimate.py --corner tt --out build/noise/tt
noise estimate at tt: 32 frozen LO phases

| group | white % | flicker % |
|---|---|---|
| gm pair | 49.6 | 0.0 |
| switching quad | 6.9 | 20.4 |
| tail | 0.0 | 0.0 |

| device | class | white % | flicker % |
|---|---|---|---|
| xdut.xcore.xmgmn | before | 24.8 | 0.0 |

nf_ssb_db = 15.81
# exit status 0 after 37 s
"""

SWEEP_CSV = "lo_pin_mv,gain_db\n47.5578,3.2821\n95.2808,7.8750\n143.3670,9.4822\n"


def written(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# RUN FILES

def test_figures_of_the_nominal_line(tmp_path):
    run = RunFile(written(tmp_path, SWEEP_RUN))

    assert run.status == 0 and run.seconds == 760
    assert run.figures("lo_sweep", "tt") == {"knee_mv": 240.6, "knee_steps_inside": 4.0, "chosen_mv": 250.0,
                                             "gain_at_chosen_db": 10.647}


def test_figures_of_another_corner_are_absent(tmp_path):
    with pytest.raises(RunFileError, match="lo_sweep slow_cold"):
        RunFile(written(tmp_path, SWEEP_RUN)).figures("lo_sweep", "slow_cold")


@pytest.mark.parametrize("line", [
    "lo_sweep tt: knee_mv=240.6, chosen_mv=2x50",
    "lo_sweep tt: knee_mv=240.6 chosen_mv=250",
    "lo_sweep tt: knee_mv=nan",
])
def test_garbled_figures_line(tmp_path, line):
    text = SWEEP_RUN.replace("lo_sweep tt: knee_mv=240.6, knee_steps_inside=4, chosen_mv=250, gain_at_chosen_db=10.647", line)

    with pytest.raises(RunFileError):
        RunFile(written(tmp_path, text)).figures("lo_sweep", "tt")


def test_run_that_did_not_finish(tmp_path):
    with pytest.raises(RunFileError, match="did not finish"):
        RunFile(written(tmp_path, SWEEP_RUN.replace("# exit status 0 after 760 s\n", "")))


def test_run_that_failed(tmp_path):
    run = RunFile(written(tmp_path, SWEEP_RUN.replace("exit status 0", "exit status 1")))

    assert run.status == 1
    with pytest.raises(RunFileError, match="status 1"):
        run.require_success()


def test_missing_run_file(tmp_path):
    with pytest.raises(RunFileError, match="cannot be read"):
        RunFile(tmp_path / "absent.txt")


@pytest.mark.parametrize("closing, source", [
    ("Not a sign-off. Schematic of tail_mirror, input_bias, trim_dac, sense_amp; runs in b",
     "Gilbert core extracted, other blocks schematic"),
    ("Not a sign-off. Schematic of tail_mirror, input_bias, gilbert_core, trim_dac, sense_amp; runs in b", "schematic"),
    ("Not a sign-off. Extracted netlists; runs in b", "extracted layout"),
])
def test_source_from_the_closing_line(tmp_path, closing, source):
    text = SWEEP_RUN.replace(SWEEP_RUN.splitlines()[5], closing)

    assert RunFile(written(tmp_path, text)).source() == source


def test_source_line_missing(tmp_path):
    text = SWEEP_RUN.replace(SWEEP_RUN.splitlines()[5] + "\n", "")

    with pytest.raises(RunFileError, match="Not a sign-off"):
        RunFile(written(tmp_path, text)).source()


# NOISE TABLE

def test_noise_groups_in_table_order(tmp_path):
    assert runfile.noise_groups(written(tmp_path, NOISE_RUN)) == [
        ("gm pair", 49.6, 0.0), ("switching quad", 6.9, 20.4), ("tail", 0.0, 0.0)]


@pytest.mark.parametrize("old, new, message", [
    ("| group | white % | flicker % |\n", "", "0 tables"),
    ("|---|---|---|\n| gm pair", "| gm pair", "rule line"),
    ("| 6.9 | 20.4 |", "| 6.9 | 2o.4 |", "not numbers"),
    ("| 6.9 | 20.4 |", "| 6.9 |", "cells under 3 columns"),
    ("| 6.9 | 20.4 |", "| 6.9 | 120.4 |", "outside 0 to 100"),
    ("| tail | 0.0 | 0.0 |", "| tail | 0.0 | 0.0", "not closed"),
    ("| tail |", "| gm pair |", "listed twice"),
    ("| gm pair | 49.6 | 0.0 |\n| switching quad | 6.9 | 20.4 |\n| tail | 0.0 | 0.0 |\n", "", "no rows"),
])
def test_garbled_noise_table(tmp_path, old, new, message):
    assert old in NOISE_RUN

    with pytest.raises(RunFileError, match=message):
        runfile.noise_groups(written(tmp_path, NOISE_RUN.replace(old, new, 1)))


def test_noise_table_of_the_recorded_run():
    groups = runfile.noise_groups(ROOT / "runs" / "noise_tt.txt")

    assert ("gm pair", 47.4, 0.0) in groups
    assert ("IF filter", 6.3, 0.0) in groups
    assert sum(white + flicker for _, white, flicker in groups) == pytest.approx(100, abs=0.5)


# SWEEP TABLE

def test_sweep_table_columns(tmp_path):
    amplitude_mv, gain_db = runfile.sweep_table(written(tmp_path, SWEEP_CSV, "lo_sweep.csv"))

    assert list(amplitude_mv) == [47.5578, 95.2808, 143.3670]
    assert list(gain_db) == [3.2821, 7.8750, 9.4822]


@pytest.mark.parametrize("text, message", [
    ("gain_db,lo_pin_mv\n1,2\n3,4\n5,6\n", "first line"),
    ("", "first line"),
    ("lo_pin_mv,gain_db\n1,2\n3,x\n5,6\n", "line 3"),
    ("lo_pin_mv,gain_db\n1,2\n3,4,5\n5,6\n", "line 3"),
    ("lo_pin_mv,gain_db\n1,2\n3,4\n", "at least 3"),
    ("lo_pin_mv,gain_db\n1,2\n5,4\n3,6\n", "do not increase"),
    ("lo_pin_mv,gain_db\n1,2\n3,inf\n5,6\n", "not finite"),
])
def test_garbled_sweep_table(tmp_path, text, message):
    with pytest.raises(RunFileError, match=message):
        runfile.sweep_table(written(tmp_path, text, "lo_sweep.csv"))


def test_missing_sweep_table(tmp_path):
    with pytest.raises(RunFileError, match="cannot be read"):
        runfile.sweep_table(tmp_path / "lo_sweep.csv")


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_recorded_sweep_tables_match_their_runs(corner):
    figures = RunFile(ROOT / "runs" / f"lo_sweep_{corner}.txt").figures("lo_sweep", corner)
    amplitude_mv, _ = runfile.sweep_table(ROOT / "runs" / f"lo_sweep_{corner}.csv")

    assert min(abs(amplitude_mv - figures["knee_mv"])) < 0.05


MODEL_SWEEP_RUN = """# signoff sim signoff/wignull.toml model --corner tt --samples 0 -j 3 --at lo_amp=0.25,0.1
model tt lo_amp=0.25: gain_db=10.713, transistor_gain_db=10.698, gain_error_db=0.015
model tt lo_amp=0.1: gain_db=6.2, transistor_gain_db=6.6, gain_error_db=0.4
# exit status 0 after 900 s
"""


def test_swept_figures_in_rising_order(tmp_path):
    swept = RunFile(written(tmp_path, MODEL_SWEEP_RUN)).swept("model", "tt", "lo_amp")

    assert list(swept) == [0.1, 0.25]
    assert swept[0.1]["transistor_gain_db"] == 6.6
    assert swept[0.25]["gain_db"] == 10.713


@pytest.mark.parametrize("old, new", [("lo_amp=0.1:", "lo_amp=low:"), ("lo_amp=0.1:", "lo_amp=0.25:"),
                                      ("gain_db=6.2,", "gain_db=6.2x,")])
def test_garbled_swept_lines(tmp_path, old, new):
    with pytest.raises(RunFileError):
        RunFile(written(tmp_path, MODEL_SWEEP_RUN.replace(old, new, 1))).swept("model", "tt", "lo_amp")


def test_swept_lines_missing(tmp_path):
    with pytest.raises(RunFileError):
        RunFile(written(tmp_path, MODEL_SWEEP_RUN)).swept("model", "tt", "vdd")
