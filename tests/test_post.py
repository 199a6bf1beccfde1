import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wignull import measure
from wignull.measure import MeasurementError
from wignull.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post"
LO = 2.4e9  # Hz
RF = 2.42e9  # Hz
IF = 20e6  # Hz
RF_PORT_V = 0.014
PIN_SCALE = 0.96  # LO amplitude at the pins over the envelope level
LEVELS = 0.05 * np.arange(1, 15)  # V, the deck's envelope
GAINS_DB = [3.0, 7.0, 9.0, 10.0, 10.5, 10.8, 11.0, 11.1, 11.2, 11.25, 11.28, 11.3, 11.3, 11.3]


def post_module(name):
    spec = importlib.util.spec_from_file_location(name, POST / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST / f"{name}.py")], capture_output=True, text=True, cwd=ROOT,
                          env=environment)


def figures(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}


# DECKS

@pytest.mark.parametrize("token, value", [("10p", 1e-11), ("1650n", 1.65e-6), ("20u", 2e-5), ("2meg", 2e6),
                                          ("1.15e-06", 1.15e-6), ("5ns", 5e-9), ("3M", 3e-3), ("-0.5", -0.5)])
def test_spice_numbers_with_scales(token, value):
    assert post_module("deck").number(token) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("token", ["", "p10", "1..5n", "{vdd}"])
def test_spice_number_garbled_is_refused(token):
    with pytest.raises(NetlistError):
        post_module("deck").number(token)


TRANSIENTS = """title
.tran 10p 600n 0 5p
.control
run
tran 10n 20u 0 10n uic
run
.endc
"""


def test_transients_count_each_run_and_each_tran_command():
    found = post_module("deck").transients(TRANSIENTS)

    assert np.array(found) == pytest.approx(np.array([(6e-7, 5e-12), (6e-7, 5e-12), (2e-5, 1e-8)]), rel=1e-12)


def test_transient_of_a_deck_without_control_runs_once():
    found = post_module("deck").transients("run\n.tran 5p 230n\n")

    assert np.array(found) == pytest.approx(np.array([(2.3e-7, 5e-12)]), rel=1e-12)


@pytest.mark.parametrize("deck", ["title\n.tran 5p\n", "title\n.tran 5p 230n\n.tran 5p 300n\n", "title\n.tran 0 230n\n"])
def test_transients_garbled_are_refused(deck):
    with pytest.raises(NetlistError):
        post_module("deck").transients(deck)


# MIXER GAIN OVER HALF AN IF PERIOD

@pytest.mark.parametrize("phase", [0.0, 1.2, -2.5])
def test_the_mixer_gain_window_recovers_the_amplitude_over_half_a_period(phase):
    mixer = post_module("mixer")
    time = np.arange(0, 1.2e-6, 10e-12)
    values = 0.045 * np.cos(2 * np.pi * 1e6 * time + phase) + 0.002 + 0.01 * np.cos(2 * np.pi * LO * time)

    amplitude, _, _ = measure.sine_fit(time, values, mixer.IF_HZ, *mixer.GAIN_S, cycles_needed=0.5)

    assert (mixer.GAIN_S[1] - mixer.GAIN_S[0]) * mixer.IF_HZ == pytest.approx(0.5)
    assert amplitude == pytest.approx(0.045, rel=1e-3)


# LO SWEEP

def sweep_record(path, levels=LEVELS, end=840e-9):
    time = np.arange(0, end + 1e-15, 25e-12)
    step = np.minimum((time // 60e-9).astype(int), len(levels) - 1)
    lo = PIN_SCALE * np.asarray(levels)[step] * np.sin(2 * np.pi * LO * time)
    rf = RF_PORT_V * np.cos(2 * np.pi * RF * time)
    if_diff = 10 ** (np.asarray(GAINS_DB)[step] / 20) * RF_PORT_V * np.cos(2 * np.pi * IF * time)
    columns = np.column_stack((time, 1.2 + if_diff / 2, 1.2 - if_diff / 2, rf / 2, -rf / 2, lo, -lo))
    header = "time v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon)"
    np.savetxt(path, columns, fmt="%.12e", header=header, comments="")


@pytest.fixture
def sweep(tmp_path):
    (tmp_path / "run.sp").write_text((ROOT / "benches" / "lo_sweep.sp").read_text())
    sweep_record(tmp_path / "lo_sweep.txt")
    return tmp_path


def test_lo_sweep_reads_each_step(sweep):
    result = run_post("lo_sweep", sweep)

    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["knee_mv"] == pytest.approx(1e3 * PIN_SCALE * 0.25, abs=0.5)
    assert printed["knee_steps_inside"] == 4
    assert printed["plateau_gain_db"] == pytest.approx(11.3, abs=0.01)
    assert (sweep / "lo_sweep.csv").read_text().startswith("lo_pin_mv,gain_db\n")


def test_lo_sweep_refuses_a_record_cut_short(sweep):
    sweep_record(sweep / "lo_sweep.txt", end=800e-9)

    result = run_post("lo_sweep", sweep)

    assert result.returncode != 0
    assert "the record ends at 800.000 ns" in result.stderr


def test_lo_sweep_refuses_a_record_with_a_step_missing(sweep):
    sweep_record(sweep / "lo_sweep.txt", levels=np.delete(0.05 * np.arange(1, 16), 6))

    result = run_post("lo_sweep", sweep)

    assert result.returncode != 0
    assert "step 7 reaches" in result.stderr


def test_lo_sweep_refuses_a_deck_with_a_step_missing(sweep):
    deck = (sweep / "run.sp").read_text().replace("+ 360.5n 0.35 420n 0.35 420.5n 0.4 480n 0.4",
                                                   "+ 420.5n 0.4 480n 0.4")
    assert deck != (sweep / "run.sp").read_text()
    (sweep / "run.sp").write_text(deck)

    result = run_post("lo_sweep", sweep)

    assert result.returncode != 0
    assert "the deck holds 13 LO steps" in result.stderr


def test_lo_sweep_refuses_a_deck_that_runs_longer(sweep):
    (sweep / "run.sp").write_text((sweep / "run.sp").read_text().replace(".tran 10p 840n", ".tran 10p 900n"))

    result = run_post("lo_sweep", sweep)

    assert result.returncode != 0
    assert "stops at ['900 ns']" in result.stderr


# TWO-TONE TONES

def two_tone_record(path, tone_hz, gains_db, im3_v):
    """IF record of two tones at tone_hz and tone_hz + 10 MHz with the given gains, and IM3 products beside them."""
    time = np.arange(0, 160e-9 + 1e-15, 5e-12)
    port = 0.5 * np.sqrt(0.8 * 10 ** (-25 / 10))
    upper_hz = tone_hz + 10e6
    rf = port * (np.cos(2 * np.pi * (LO + tone_hz) * time) + np.cos(2 * np.pi * (LO + upper_hz) * time))
    if_diff = port * (10 ** (gains_db[0] / 20) * np.cos(2 * np.pi * tone_hz * time)
                      + 10 ** (gains_db[1] / 20) * np.cos(2 * np.pi * upper_hz * time))
    if_diff += im3_v * (np.cos(2 * np.pi * (tone_hz - 10e6) * time) + np.cos(2 * np.pi * (upper_hz + 10e6) * time))
    lo = 0.285 * np.sin(2 * np.pi * LO * time)
    columns = np.column_stack((time, 1.5 + if_diff / 2, 1.5 - if_diff / 2, lo, rf / 2, -rf / 2))
    np.savetxt(path, columns, fmt="%.12e", header="time v(ifp) v(ifn) v(lop) v(rfp) v(rfn)", comments="")


@pytest.fixture
def two_tone(tmp_path):
    (tmp_path / "run.sp").write_text((ROOT / "benches" / "iip3.sp").read_text())
    return tmp_path


def test_two_tone_reads_the_deck_tones_by_default(two_tone):
    two_tone_record(two_tone / "iip3.txt", 20e6, (9.8, 8.5), 1e-4)

    result = run_post("iip3", two_tone)

    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_db"] == pytest.approx(9.8, abs=0.01)
    assert found["gain_upper_db"] == pytest.approx(8.5, abs=0.01)
    assert {"iip3_im3_10mhz_dbm", "iip3_im3_40mhz_dbm"} <= set(found)


def test_two_tone_follows_moved_tones(two_tone, monkeypatch):
    two_tone_record(two_tone / "iip3.txt", 30e6, (8.5, 7.2), 1e-4)
    monkeypatch.setenv("SIGNOFF_TONE_MHZ", "30.0")

    found = figures(run_post("iip3", two_tone).stdout)

    assert found["gain_db"] == pytest.approx(8.5, abs=0.01)
    assert found["gain_upper_db"] == pytest.approx(7.2, abs=0.01)
    assert {"iip3_im3_20mhz_dbm", "iip3_im3_50mhz_dbm"} <= set(found)


@pytest.mark.parametrize("tone", ["25", "10"])
def test_two_tone_refuses_tones_off_the_window_bins(two_tone, monkeypatch, tone):
    two_tone_record(two_tone / "iip3.txt", 20e6, (9.8, 8.5), 1e-4)
    monkeypatch.setenv("SIGNOFF_TONE_MHZ", tone)

    assert run_post("iip3", two_tone).returncode != 0


def test_two_tone_refuses_a_deck_without_its_tone(two_tone):
    two_tone_record(two_tone / "iip3.txt", 20e6, (9.8, 8.5), 1e-4)
    (two_tone / "run.sp").write_text("title\n.end\n")

    assert run_post("iip3", two_tone).returncode != 0
