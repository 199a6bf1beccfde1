import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wignull.measure import MeasurementError
from wignull.runfile import RunFileError

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
LO = 2.4e9  # Hz

CLOSING = "Not a sign-off. Schematic of tail_mirror, input_bias, trim_dac, sense_amp; runs in build/x/spec\n"


def tool(name):
    spec = importlib.util.spec_from_file_location(name, TOOLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_tool(name, *arguments):
    return subprocess.run([sys.executable, str(TOOLS / f"{name}.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def recorded(path, figures_line, status=0):
    path.write_text(f"# signoff sim\n{figures_line}\n{CLOSING}# exit status {status} after 1 s\n")
    return path


def write_wrdata(path, time, vectors):
    names = ["time", *vectors]
    columns = np.column_stack([time, *vectors.values()])
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in columns)
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return path


def cosine(time, amplitude, frequency):
    return amplitude * np.cos(2 * np.pi * frequency * time)


# LO SWEEP

def sweep_run(folder, corner="tt", knee=240.6):
    recorded(folder / f"lo_sweep_{corner}.txt",
             f"lo_sweep {corner}: knee_mv={knee}, chosen_mv=250, gain_at_chosen_db=10.6")
    (folder / f"lo_sweep_{corner}.csv").write_text("lo_pin_mv,gain_db\n95.3,7.9\n191.8,10.2\n240.6,10.6\n289.6,10.9\n")
    return folder / f"lo_sweep_{corner}.txt"


def test_lo_sweep_plot_is_written(tmp_path):
    runs = [sweep_run(tmp_path, "tt"), sweep_run(tmp_path, "slow_cold", knee=191.8)]

    result = run_tool("plot_lo_sweep", tmp_path / "sweep.png", *runs)

    assert result.returncode == 0, result.stderr
    assert (tmp_path / "sweep.png").stat().st_size > 1000


def test_lo_sweep_plot_without_its_table(tmp_path):
    run = sweep_run(tmp_path)
    (tmp_path / "lo_sweep_tt.csv").unlink()

    result = run_tool("plot_lo_sweep", tmp_path / "sweep.png", run)

    assert result.returncode != 0
    assert "lo_sweep_tt.csv: cannot be read" in result.stderr
    assert not (tmp_path / "sweep.png").exists()


def test_lo_sweep_plot_of_a_garbled_run(tmp_path):
    run = sweep_run(tmp_path)
    run.write_text(run.read_text().replace("chosen_mv=250", "chosen_mv=25o"))

    result = run_tool("plot_lo_sweep", tmp_path / "sweep.png", run)

    assert result.returncode != 0
    assert "is not a number" in result.stderr


# TWO-TONE SPECTRUM

def test_spectrum_levels_of_known_tones():
    plot = tool("plot_spectrum")
    time = np.arange(0, 230e-9 + 1e-15, 50e-12)
    differential = (cosine(time, 0.1, 20e6) + cosine(time, 0.05, 30e6)
                    + cosine(time, 0.001, 10e6) + cosine(time, 0.002, 40e6))
    record = {"time": time, "v(ifp)": 0.9 + differential / 2, "v(ifn)": 0.9 - differential / 2}

    levels = plot.tone_levels(*plot.if_spectrum(record))

    assert levels[20e6] == pytest.approx(-20.0, abs=0.01)
    assert levels[30e6] == pytest.approx(20 * np.log10(0.05), abs=0.01)
    assert levels[10e6] == pytest.approx(-60.0, abs=0.01)
    assert levels[40e6] == pytest.approx(20 * np.log10(0.002), abs=0.01)


@pytest.mark.parametrize("im3_low, im3_high, worst", [(-60.0, -56.0, -8.0), (-56.0, -60.0, -7.0)])
def test_spectrum_iip3_takes_the_worse_pairing(im3_low, im3_high, worst):
    plot = tool("plot_spectrum")

    iip3 = plot.iip3_from_levels({20e6: -20.0, 30e6: -22.0, 10e6: im3_low, 40e6: im3_high})

    assert iip3 == pytest.approx(worst, abs=1e-9)


def spectrum_inputs(folder, iip3_dbm):
    time = np.arange(0, 230e-9 + 1e-15, 50e-12)
    differential = (cosine(time, 0.1, 20e6) + cosine(time, 0.1, 30e6)
                    + cosine(time, 0.001, 10e6) + cosine(time, 0.001, 40e6))
    record = write_wrdata(folder / "iip3.txt", time, {"v(ifp)": 0.9 + differential / 2, "v(ifn)": 0.9 - differential / 2})
    run = recorded(folder / "iip3_tt.txt", f"iip3 tt: iip3_dbm={iip3_dbm}, gain_db=10.3")
    return run, record


def test_spectrum_plot_is_written(tmp_path):
    run, record = spectrum_inputs(tmp_path, -5.0)

    result = run_tool("plot_spectrum", run, record, tmp_path / "spectrum.png", "tt")

    assert result.returncode == 0, result.stderr
    assert (tmp_path / "spectrum.png").stat().st_size > 1000


def test_spectrum_plot_refuses_a_record_of_another_run(tmp_path):
    run, record = spectrum_inputs(tmp_path, -4.61)

    result = run_tool("plot_spectrum", run, record, tmp_path / "spectrum.png", "tt")

    assert result.returncode != 0
    assert "printed -4.61 dBm" in result.stderr


def test_spectrum_plot_of_a_missing_record(tmp_path):
    run, _ = spectrum_inputs(tmp_path, -5.0)

    result = run_tool("plot_spectrum", run, tmp_path / "absent.txt", tmp_path / "spectrum.png", "tt")

    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_spectrum_plot_of_a_garbled_record(tmp_path):
    run, record = spectrum_inputs(tmp_path, -5.0)
    lines = record.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")

    result = run_tool("plot_spectrum", run, record, tmp_path / "spectrum.png", "tt")

    assert result.returncode != 0
    assert "is not a number" in result.stderr


# CALIBRATION WAVEFORM

def test_lo_cycle_trace_removes_the_lo():
    plot = tool("plot_calibration")
    time = np.linspace(0, 100 / LO, 20001)
    level = np.where(time < 50 / LO, -0.03, 0.002)

    centres, means = plot.lo_cycle_trace(time, level + cosine(time, 0.2, LO) + cosine(time, 0.05, 2 * LO))

    assert len(means) == 100
    assert centres[0] == pytest.approx(0.5 / LO) and centres[-1] == pytest.approx(99.5 / LO)
    assert means[:49] == pytest.approx(-0.03, abs=1e-5)
    assert means[51:] == pytest.approx(0.002, abs=1e-5)


def test_rising_edge_and_rf_start():
    plot = tool("plot_calibration")
    time = np.linspace(0, 1e-6, 100001)
    logic = np.where(time < 385e-9, 0.0, 1.8)
    rf = np.where(time < 600e-9, 0.0, cosine(time, 0.014, 2.401e9))

    assert plot.rising_edge(time, logic) == pytest.approx(385e-9, abs=1e-11)
    assert plot.rf_start(time, rf) == pytest.approx(600e-9, abs=1e-10)
    with pytest.raises(MeasurementError, match="never rises"):
        plot.rising_edge(time, np.zeros_like(time))


def calibration_inputs(folder, offset_before_mv):
    time = np.arange(0, 700e-9, 50e-12)
    offset = np.where(time < 300e-9, -0.0295, 0.0003)
    rf = np.where(time < 600e-9, 0.0, cosine(time, 0.014, 2.401e9))
    if_diff = offset + cosine(time, 0.01, LO) + np.where(time < 600e-9, 0.0, cosine(time, 0.045, 1e6))
    vectors = {
        "v(ifp)": 1.2 + if_diff / 2, "v(ifn)": 1.2 - if_diff / 2, "v(rfp)": rf / 2, "v(rfn)": -rf / 2,
        "v(cal_en)": np.where(time < 100e-9, 0.0, 1.8), "v(cal_done)": np.where(time < 485e-9, 0.0, 1.8),
    }
    record = write_wrdata(folder / "mixer.txt", time, vectors)
    run = recorded(folder / "mixer_tt.txt", f"mixer tt: offset_before_mv={offset_before_mv}, offset_after_mv=0.3, "
                                            "cal_done_ns=385.0, cal_time_ns=385.0, gain_db=10.5")
    return run, record


def test_calibration_plot_is_written(tmp_path):
    run, record = calibration_inputs(tmp_path, -29.5)

    result = run_tool("plot_calibration", run, record, tmp_path / "calibration.png", "tt")

    assert result.returncode == 0, result.stderr
    assert (tmp_path / "calibration.png").stat().st_size > 1000


def test_calibration_plot_refuses_a_record_of_another_run(tmp_path):
    run, record = calibration_inputs(tmp_path, -28.3)

    result = run_tool("plot_calibration", run, record, tmp_path / "calibration.png", "tt")

    assert result.returncode != 0
    assert "before trim" in result.stderr


def test_calibration_plot_of_a_record_without_cal_done(tmp_path):
    run, record = calibration_inputs(tmp_path, -29.5)
    text = record.read_text().replace("v(cal_done)", "v(cal_dne)", 1)
    record.write_text(text)

    result = run_tool("plot_calibration", run, record, tmp_path / "calibration.png", "tt")

    assert result.returncode != 0
    assert "v(cal_done)" in result.stderr


def test_calibration_plot_of_a_failed_run(tmp_path):
    run, record = calibration_inputs(tmp_path, -29.5)
    run.write_text(run.read_text().replace("exit status 0", "exit status 1"))

    result = run_tool("plot_calibration", run, record, tmp_path / "calibration.png", "tt")

    assert result.returncode != 0
    assert "status 1" in result.stderr


# NOISE CHART

def test_noise_groups_drawn_largest_first():
    plot = tool("plot_noise")

    drawn, silent = plot.drawn_groups([("loads", 7.5, 0.0), ("tail", 0.0, 0.0), ("switching quad", 6.9, 20.4),
                                       ("gm pair", 49.6, 0.0)])

    assert [name for name, _, _ in drawn] == ["gm pair", "switching quad", "loads"]
    assert silent == ["tail"]
    with pytest.raises(RunFileError):
        plot.drawn_groups([("tail", 0.0, 0.0)])


def test_noise_chart_of_the_recorded_run(tmp_path):
    result = run_tool("plot_noise", ROOT / "runs" / "noise_tt.txt", tmp_path / "noise.png", "--source", "schematic")

    assert result.returncode == 0, result.stderr
    assert (tmp_path / "noise.png").stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "| group | white % | flicker % |\n|---|---|---|\n| gm pair | 49.6 |\n"])
def test_noise_chart_of_a_garbled_run(tmp_path, text):
    run = tmp_path / "noise.txt"
    run.write_text(text + "# exit status 0 after 1 s\n")

    result = run_tool("plot_noise", run, tmp_path / "noise.png", "--source", "schematic")

    assert result.returncode != 0
    assert "plot_noise.py:" in result.stderr


def test_noise_chart_of_a_missing_run(tmp_path):
    result = run_tool("plot_noise", tmp_path / "absent.txt", tmp_path / "noise.png", "--source", "schematic")

    assert result.returncode != 0
    assert "cannot be read" in result.stderr
