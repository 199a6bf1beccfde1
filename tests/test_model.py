import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from wignull import model, noise
from wignull.model import ModelError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def bench_module():
    import sys
    sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(phases=32, gain=1.0):
    phase = (np.arange(phases) + 0.5) / phases
    return np.where(phase < 0.5, gain, -gain)


# CONVERSION GAIN

def test_textbook_gilbert_cell_gain():
    # A complete 2.4 GHz double-balanced Gilbert mixer project in TSMC 180 nm with Cadence IC618,
    # sections 2.3 (gm pair of about 20 mS, 600 ohm loads) and 3.3 (Gc = (2/pi) gm RL):
    # (2/pi) 0.02 S 600 ohm = 7.64, or 17.66 dB, for ideal switches.
    gain = model.conversion_gain(1.0, 20e-3, 1.0, 1.0, 600.0, 1e15, 1e6)

    assert model.db(gain) == pytest.approx(17.66, abs=0.01)


def test_conversion_gain_follows_each_factor_and_the_if_pole():
    base = model.conversion_gain(0.9, 30e-3, 0.9, 0.8, 400.0, 1e12, 1e6)

    assert model.conversion_gain(0.9, 60e-3, 0.9, 0.8, 400.0, 1e12, 1e6) == pytest.approx(2 * base)
    assert model.conversion_gain(0.9, 30e-3, 0.9, 0.8, 400.0, 1e6, 1e6) == pytest.approx(base / math.sqrt(2))


def test_ideal_commutator_has_unit_efficiency_and_a_sine_pi_over_four():
    phase = 2 * np.pi * np.arange(32) / 32

    assert abs(model.first_harmonic(square())) == pytest.approx(4 / math.pi, rel=0.01)
    assert model.switching_efficiency(square(gain=3.0)) == pytest.approx(1.0, rel=0.01)
    assert model.switching_efficiency(np.sin(phase)) == pytest.approx(math.pi / 4, rel=1e-9)


def test_rf_loss_is_the_drain_ratio_when_it_is_flat():
    assert model.rf_loss(square(), np.full(32, 0.8 + 0.1j)) == pytest.approx(abs(0.8 + 0.1j))


def test_one_pole_known_answer_and_refuses_a_rising_impedance():
    assert model.one_pole(400.0, 400.0 / math.sqrt(2), 1e8) == pytest.approx(1e8)
    with pytest.raises(ModelError):
        model.one_pole(400.0 / math.sqrt(2), 400.0, 1e8)


def test_gain_error_is_the_same_in_both_orders():
    assert model.gain_error(10.2, 10.6) == pytest.approx(0.4)
    assert model.gain_error(10.6, 10.2) == pytest.approx(0.4)


# THIRD-ORDER DISTORTION

def test_iip3_of_typed_coefficients():
    # RF Microelectronics (Razavi), Basic Concepts in RF Design, Intermodulation:
    # A_IIP3 = sqrt(4/3 |a1/a3|), so a1 = 10 and a3 = -3 give 2.108 V.
    assert model.iip3_amplitude(10.0, -3.0) == pytest.approx(2.108, abs=1e-3)


def test_square_law_pair_iip3_from_its_transfer():
    # dI = (beta/2) u sqrt(4I/beta - u^2) expands to sqrt(beta I) u - beta^1.5/(8 sqrt(I)) u^3,
    # so A_IIP3 = sqrt(32 I / (3 beta)) = 0.653 V at I = 1 mA, beta = 25 mA/V^2.
    tail, beta = 1e-3, 25e-3
    offsets = np.r_[np.linspace(0.005, 0.06, 12), -np.linspace(0.005, 0.06, 12)]
    currents = beta / 2 * offsets * np.sqrt(4 * tail / beta - offsets**2)

    b1, b3 = model.odd_coefficients(offsets, currents + 2e-6 * offsets**2)

    assert b1 == pytest.approx(math.sqrt(beta * tail), rel=1e-3)
    assert model.iip3_amplitude(b1, b3) == pytest.approx(math.sqrt(32 * tail / (3 * beta)), rel=0.01)


def test_commutated_iip3_is_that_of_the_pair_when_the_terms_switch_alike():
    first, third = square(gain=0.5), square(gain=-0.1)

    assert model.mixer_iip3_amplitude(first, third) == pytest.approx(model.iip3_amplitude(0.5, -0.1))


def test_available_power_of_the_source():
    # 1 V at the gates, gates at the port, port at half the EMF: 2 V EMF into 100 ohm is 5 mW
    assert model.available_dbm(1.0, 1.0, 0.5) == pytest.approx(10 * math.log10(5), abs=1e-6)


def test_odd_fit_refuses_unpaired_or_too_few_inputs():
    with pytest.raises(ModelError):
        model.odd_coefficients(np.array([0.1, 0.2, 0.3, -0.1, -0.2, -0.25]), np.zeros(6))
    with pytest.raises(ModelError):
        model.odd_coefficients(np.array([0.1, 0.2, -0.1, -0.2]), np.zeros(4))


# OFFSET

def test_mean_slope_of_an_ideal_switch():
    amplitude = 0.4
    theta = np.linspace(-math.pi / 2, math.pi / 2, 2001)
    swing = amplitude * np.sin(theta)
    steering = np.sign(swing)

    assert model.mean_slope(swing, steering, amplitude) == pytest.approx(2 / (math.pi * amplitude), rel=0.01)


def test_offset_sigmas_known_answers():
    loads, quad, gm_pair = model.offset_sigmas(0.5e-3, 400.0, 0.01, 0.5e-3, 2.0, 1e-3, 30e-3, 0.0)

    assert loads == pytest.approx(0.5e-3 * 400 * math.sqrt(2) * 0.01)
    assert quad == pytest.approx(2 * 400 * 0.5e-3 * 2.0 * 1e-3)
    assert gm_pair == 0.0
    assert model.total_sigma(3e-3, 4e-3) == pytest.approx(5e-3)


# CALIBRATION

STEPS = 1e-3 * np.array([1, 2, 4, 8, 16, 32], dtype=float)


@pytest.mark.parametrize("offset, sign, magnitude", [(10.3e-3, 1, 10), (-25.3e-3, 0, 25), (0.4e-3, 1, 0)])
def test_sar_search_finds_the_code(offset, sign, magnitude):
    found = model.sar_search(offset, 0.0, STEPS)

    assert found[:2] == (sign, magnitude)
    assert abs(found[2]) <= 1e-3


@pytest.mark.parametrize("offset", [80e-3, -80e-3])
def test_sar_search_stops_at_full_scale_beyond_the_range(offset):
    sign, magnitude, left = model.sar_search(offset, 0.0, STEPS)

    assert magnitude == 63
    assert left == pytest.approx(math.copysign(17e-3, offset))


def test_sar_search_settles_on_the_comparator_offset():
    _, _, left = model.sar_search(0.0, 3e-3, STEPS)

    assert left == pytest.approx(-3e-3, abs=1e-3)


def test_calibration_yield_counts_the_draws_past_the_limit():
    assert model.calibration_yield(1e-3, 1e-3, STEPS, np.full(6, 0.01), 12e-3, 2000, 1)[0] == 100.0
    share, worst = model.calibration_yield(40e-3, 0.0, STEPS, np.zeros(6), 12e-3, 4000, 1)
    expected = 100 * math.erf((63e-3 + 12e-3) / (40e-3 * math.sqrt(2)))

    assert share == pytest.approx(expected, abs=2.0)
    assert worst > 12e-3


def test_calibration_refuses_a_wrong_number_of_steps():
    with pytest.raises(ModelError):
        model.sar_search(0.0, 0.0, STEPS[:5])


# BLOCK-RUN OUTPUT

def test_missing_section_fails():
    bench = bench_module()
    found = noise.sections("@@ gain 0\ngate_to_if = 1.0,0.5\n")

    with pytest.raises(bench.BenchError):
        bench.section(found, "gain", 1)
    with pytest.raises(bench.BenchError):
        bench.value(found[("gain", 0)], "port_to_gate", "the phase run")


def test_garbled_block_run_output_fails():
    with pytest.raises(noise.NoiseError):
        noise.sections("@@ array 0\nvrl0#branch = 1.2e-3x\n")
    with pytest.raises(ModelError):
        model.first_harmonic(np.array([1.0, np.nan, -1.0, -1.0]))


def test_mismatch_array_with_a_missing_device_fails():
    bench = bench_module()
    section = {f"vrl{index}#branch": -1e-3 for index in range(3)}

    assert bench.array_currents(section, "rl", 3) == pytest.approx([1e-3] * 3)
    with pytest.raises(bench.BenchError):
        bench.array_currents(section, "rl", 4)


def test_model_refuses_a_netlist_without_the_extracted_core(tmp_path, monkeypatch):
    bench = bench_module()
    cells = tmp_path / "cells.spice"
    cells.write_text("* gilbert_core, schematic\n.subckt gilbert_core A B\n.ends gilbert_core\n")
    for name, setting in (("SIGNOFF_HEADER", cells), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_DIR", tmp_path),
                          ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(setting))

    with pytest.raises(bench.BenchError):
        bench.models_header()
    cells.unlink()
    with pytest.raises(bench.BenchError):
        bench.models_header()


def test_extracted_core_devices_take_their_roles_from_their_nets():
    import sys
    sys.path.insert(0, str(BENCHES))
    import noise_estimate

    text = """* gilbert_core, extracted by Magic
.subckt gilbert_core VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN
X0 GMDP LOGN IFN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X2 GMDP RFGP TAIL VSS sky130_fd_pr__nfet_01v8 w=18 l=0.18
X13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X46 VDD IFN VSS sky130_fd_pr__res_high_po_5p73 l=5.8
X44 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=5.8
.ends gilbert_core
"""
    roles = noise_estimate.core_roles(text)

    assert roles["xdut.xcore.x0"] == ("switch", "switching quad")
    assert roles["xdut.xcore.x2"] == ("before", "gm pair")
    assert roles["xdut.xcore.x46"] == ("after", "loads")
    assert roles["xdut.xcore.x13"][1] == roles["xdut.xcore.x44"][1] == "core dummies"
    assert noise_estimate.device_group("xdut.xcore.x46.x0", roles) == "loads"
    assert noise_estimate.device_group("xdut.xbias.xpblp", roles) == "bleed sources"
    with pytest.raises(noise.NoiseError):
        noise_estimate.core_roles(".subckt other A B\n.ends other\n")
