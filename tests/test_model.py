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
    gain = model.conversion_gain(1.0, 20e-3, 1.0, 600.0)

    assert model.db(gain) == pytest.approx(17.66, abs=0.01)


def test_conversion_gain_follows_each_factor():
    base = model.conversion_gain(0.9, 30e-3, 0.9, 400.0)

    assert model.conversion_gain(0.9, 60e-3, 0.9, 400.0) == pytest.approx(2 * base)
    assert model.conversion_gain(0.45, 30e-3, 0.9, 400.0) == pytest.approx(base / 2)
    assert model.conversion_gain(0.9, 30e-3, 0.9, 200.0) == pytest.approx(base / 2)
    with pytest.raises(ModelError):
        model.conversion_gain(0.9, 30e-3, 0.0, 400.0)


def test_an_ideal_commutator_has_unit_efficiency():
    # a differential current i into the quad gives (2/pi) i R of differential IF across R per side
    assert model.switching_efficiency(2 / math.pi * 380.0, 380.0) == pytest.approx(1.0)
    assert model.switching_efficiency(0.8 * 2 / math.pi * 380.0, 380.0) == pytest.approx(0.8)
    with pytest.raises(ModelError):
        model.switching_efficiency(-1.0, 380.0)


def test_admittance_network_recovers_its_elements():
    conductance, resistance, capacitance, block = 0.5e-3, 900.0, 200e-15, 20e-12

    def admittance(frequency, capacitance=capacitance):
        omega = 2j * math.pi * frequency
        return conductance + omega * capacitance + 1 / (resistance + 1 / (omega * block))

    found = model.admittance_network(admittance(1e3), admittance(2.4e9), 2.4e9)

    assert found[0] == pytest.approx(conductance)
    assert found[1] == pytest.approx(resistance, rel=2e-3)
    assert found[2] == pytest.approx(capacitance, rel=2e-3)
    assert model.admittance_network(admittance(1e3, -20e-15), admittance(2.4e9, -20e-15), 2.4e9)[2] < 0
    assert model.admittance_network(1e-3, 1e-3 + 1e-3j, 2.4e9)[1] == math.inf
    with pytest.raises(ModelError):
        model.admittance_network(1e-3, 0.5e-3 + 1e-3j, 2.4e9)


def test_flicker_ratio_known_answer_and_sign():
    assert model.flicker_ratio(-0.579, -0.417) == pytest.approx(1.388, abs=1e-3)
    assert model.flicker_ratio(0.2, 0.4) == pytest.approx(0.5)
    with pytest.raises(ModelError):
        model.flicker_ratio(0.5, -0.4)
    with pytest.raises(ModelError):
        model.flicker_ratio(0.5, 0.0)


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
    # a switch moving the IF by 0.4 V per volt on its gate, four of them at 1 mV sigma each: 0.8 mV
    loads, quad, gm_pair = model.offset_sigmas(0.5e-3, 400.0, 0.01, 0.4, 1e-3, 30e-3, 0.0, 2.0)

    assert loads == pytest.approx(0.5e-3 * 400 * math.sqrt(2) * 0.01)
    assert quad == pytest.approx(0.8e-3)
    assert gm_pair == 0.0
    assert model.offset_sigmas(0.5e-3, 400.0, 0.0, 0.4, 1e-3, 30e-3, 1e-3, 2.0)[2] == pytest.approx(400 * 30e-3 * 2 * 2.0 * 1e-6)
    assert model.total_sigma(3e-3, 4e-3) == pytest.approx(5e-3)


def test_offset_sigmas_adds_parallel_loads_by_their_currents():
    # 0.3 mA at 1 % beside 0.2 mA at 2 %, 400 ohm in all: sqrt(3^2 + 4^2) uA of error current
    loads = model.offset_sigmas([0.3e-3, 0.2e-3], 400.0, [0.01, 0.02], 0.4, 0.0, 30e-3, 0.0, 2.0)[0]
    assert loads == pytest.approx(400 * math.sqrt(2) * 5e-6)
    assert model.offset_sigmas([0.2e-3, 0.3e-3], 400.0, [0.02, 0.01], 0.4, 0.0, 30e-3, 0.0, 2.0)[0] == pytest.approx(loads)
    with pytest.raises(model.ModelError):
        model.offset_sigmas([0.3e-3, 0.2e-3], 400.0, [0.01], 0.4, 0.0, 30e-3, 0.0, 2.0)
    with pytest.raises(model.ModelError):
        model.offset_sigmas([0.3e-3, 0.0], 400.0, [0.01, 0.02], 0.4, 0.0, 30e-3, 0.0, 2.0)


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


# BLOCK RECORDS

WHOLE_DECK = """Wignull whole mixer converting -30 dBm at 2.401 GHz, code zero
.include harness.spice
XDUT VDD 0 RFP RFN LOP LON IREF CLK IFP IFN CMP CMP_EN T6 T5 T4 T3 T2 T1 T0 wignull
.tran 10p 650n 0 10p
.end
"""

BLOCK_DECK = """Wignull quad block switching an RF current
XCORE VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN LOGPSW1 gilbert_core_quad
.tran 10p 60n 0 10p
.end
"""


def write_record(folder, name, deck, columns):
    (folder / f"{name}.sp").write_text(deck)
    names = list(columns)
    rows = zip(*columns.values())
    (folder / f"{name}.txt").write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return folder / f"{name}.txt"


def switching_columns(if_amplitude, drain_amplitude):
    time = np.linspace(0, 80e-9, 16001)
    rf = 2.42e9
    return {"time": time, "v(ifp)": 1.6 + if_amplitude / 2 * np.cos(2 * np.pi * 20e6 * time),
            "v(ifn)": 1.6 - if_amplitude / 2 * np.cos(2 * np.pi * 20e6 * time),
            "v(gmdp)": 0.7 + drain_amplitude / 2 * np.sin(2 * np.pi * rf * time),
            "v(gmdn)": 0.7 - drain_amplitude / 2 * np.sin(2 * np.pi * rf * time)}


def test_a_parameter_is_never_read_from_a_whole_mixer_record(tmp_path):
    bench = bench_module()
    whole = write_record(tmp_path, "convert", WHOLE_DECK, switching_columns(40e-3, 16e-3))
    block = write_record(tmp_path, "switching", BLOCK_DECK, switching_columns(40e-3, 16e-3))

    assert bench.is_whole_mixer(WHOLE_DECK) and not bench.is_whole_mixer(BLOCK_DECK)
    with pytest.raises(bench.BenchError):
        bench.transimpedance(whole, 0.2e-3)
    with pytest.raises(bench.BenchError):
        bench.flicker_transfer(whole)
    (tmp_path / "switching.sp").unlink()
    with pytest.raises(bench.BenchError):
        bench.transimpedance(block, 0.2e-3)


def test_transimpedance_of_a_known_switching_record(tmp_path):
    bench = bench_module()
    record = write_record(tmp_path, "switching", BLOCK_DECK, switching_columns(40e-3, 16e-3))

    switch_ohm, drain_ohm = bench.transimpedance(record, 0.2e-3)

    assert switch_ohm == pytest.approx(200.0, rel=1e-3)
    assert drain_ohm == pytest.approx(80.0, rel=1e-3)


def test_flicker_transfer_of_known_steps(tmp_path):
    # +2 mV, then -2 mV on the gate move the IF by -1.5 and +1.5 mV: -0.75 V/V, in either order, with
    # settling before each window that the windows leave out
    bench = bench_module()
    time = np.linspace(0, 80e-9, 16001)
    lo = 3e-3 * np.sin(2 * np.pi * 4.8e9 * time)
    for plus, minus in ((-1.5e-3, 1.5e-3), (1.5e-3, -1.5e-3)):
        level = np.where(time < 40.05e-9, plus, minus) + np.where(time < 25e-9, 0.01, 0.0) + np.where(
            (time > 40.05e-9) & (time < 65e-9), 0.01, 0.0)
        record = write_record(tmp_path, "flicker", BLOCK_DECK, {"time": time, "v(ifp)": 1.6 + level / 2 + lo,
                                                                 "v(ifn)": 1.6 - level / 2 + lo})

        assert bench.flicker_transfer(record) == pytest.approx(plus / 2e-3, rel=1e-6)


def test_integrating_bias_is_read_where_the_drain_has_fallen(tmp_path):
    bench = bench_module()
    time = np.arange(0, 10e-9, 10e-12)
    drain = np.where(time < 5e-9, 1.8, 1.8 - 1.0e9 * (time - 5e-9))  # falls 1 V a nanosecond from the edge
    tail = np.where(time < 5e-9, 1.3, 0.7)
    record = write_record(tmp_path, "sense", BLOCK_DECK.replace("quad block", "sense amplifier block"),
                          {"time": time, "v(xdut.gatep)": np.full(time.size, 1.6), "v(xdut.drainp)": drain, "v(xdut.tail)": tail})

    bias = bench.integrating_bias(record)

    assert bias["instant"] == pytest.approx(0.3e-9, abs=0.02e-9)
    assert bias["vgs"] == pytest.approx(0.9)
    assert bias["vds"] == pytest.approx(0.8, abs=0.02)
    assert bias["vbs"] == pytest.approx(-0.7)


# CORE SPLIT

CORE = """* gilbert_core, extracted by Magic
.subckt gilbert_core VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN
X0 GMDP LOGN IFN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X1 IFP LOGP GMDP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X2 GMDN LOGP IFN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X3 IFP LOGN GMDN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X4 GMDP RFGP TAIL VSS sky130_fd_pr__nfet_01v8 w=18 l=0.18
X5 TAIL RFGN GMDN VSS sky130_fd_pr__nfet_01v8 w=18 l=0.18
X6 VDD IFP VSS sky130_fd_pr__res_high_po_5p73 l=5.8
Cw0 GMDP TAIL 3e-14
Cw1 RFGP TAIL 3e-15
Cw2 IFP LOGP 4e-15
.ends gilbert_core
"""


def test_split_core_gives_each_block_its_own_devices():
    bench = bench_module()

    quad, gm = bench.split_core(CORE).split(".ends gilbert_core_quad")
    quad_lines, gm_lines = quad.splitlines(), gm.splitlines()

    assert quad_lines[0].endswith("IFN LOGPSW1")
    assert "X1 IFP LOGPSW1 GMDP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3" in quad_lines
    assert not any(line.startswith(("X4", "X5")) for line in quad_lines)
    assert {line.split()[0] for line in quad_lines[1:] if line} == {"X0", "X1", "X2", "X3", "X6", "Cw0", "Cw1", "Cw2"}
    assert {line.split()[0] for line in gm_lines if line and not line.startswith(".")} == {"X4", "X5", "Cw1"}


def test_split_core_refuses_a_core_whose_quad_does_not_add_up():
    bench = bench_module()

    with pytest.raises(bench.BenchError):
        bench.split_core(CORE.replace("X2 GMDN LOGP IFN", "X2 GMDN RFGP IFN"))
    with pytest.raises(bench.BenchError):
        bench.split_core(".subckt other A\n.ends other\n")


def test_top_lines_swap_the_core_move_nodes_and_drop_blocks():
    bench = bench_module()
    text = """.param gate_ohm_rf = 5
.subckt wignull VDD VSS RFP IFP
XBIAS VDD VSS TAIL GMDP tail_mirror
XCORE VDD VSS RFGP TAIL GMDP IFP gilbert_core
XTRIM VDD VSS IFP trim_dac
RGRFP RFFP RFGP {gate_ohm_rf}
.ends wignull
"""
    lines = bench.top_lines(text, "gilbert_core_gm", moved={"XCORE": {"GMDP": "DP"}}, extra=("X",), drop={"XTRIM"})

    assert lines.splitlines() == ["VSSTIE VSS 0 dc 0", "XBIAS VDD VSS TAIL GMDP tail_mirror",
                                  "XCORE VDD VSS RFGP TAIL DP IFP X gilbert_core_gm", "RGRFP RFFP RFGP {gate_ohm_rf}"]


def test_the_if_load_goes_in_at_the_core_outputs_and_is_read_at_the_pins():
    bench = bench_module()
    text = """.subckt wignull VDD VSS IFP IFN
XCORE VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN LOADP LOADN gilbert_core
XFILTER VSS LOADP LOADN IFP IFN if_filter
.ends wignull
"""
    gm = {"current": 1.6e-3, "common": (1e-6, 4500.0, 140e-15), "bridge": (6e-4, 7800.0, -9e-15)}
    point = {"tail": 0.3, "drain": 0.6}

    ports = "VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN".split()
    loads = bench.load_nets(text, ports)
    deck = bench.quad_frozen_deck("* models", "* blocks", bench.top_lines(text, "gilbert_core_quad"), loads, point, gm,
                                  list(0.2 * np.sin(2 * np.pi * np.arange(32) / 32)), [(0, 0)], 1.8)

    assert loads == ("LOADP", "LOADN")
    assert "IZP 0 LOADP dc 0 ac 0" in deck and "IZN 0 LOADN dc 0 ac 0" in deck
    assert "mag(v(ifp,ifn))" in deck
    with pytest.raises(bench.BenchError):
        bench.load_nets(".subckt wignull A\nXBIAS A tail_mirror\n.ends wignull\n", ports)
    with pytest.raises(bench.BenchError):
        bench.load_nets(text, ports[:-2])


def test_the_if_load_nets_follow_the_core_ports_not_the_line_end():
    bench = bench_module()
    text = """.subckt wignull VDD VSS IFP IFN
XCORE VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN LOADP LOADN LSWP LSWN gilbert_core
.ends wignull
"""
    ports = "VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN LSWP LSWN".split()
    assert bench.load_nets(text, ports) == ("LOADP", "LOADN")
    assert bench.load_nets(text, [port.lower() for port in ports]) == ("LOADP", "LOADN")
    swapped = ports[:9] + ["IFN", "IFP"] + ports[11:]
    assert bench.load_nets(text, swapped) == ("LOADN", "LOADP")


def test_noise_elements_fold_into_kit_devices_but_not_plain_resistors():
    import sys
    sys.path.insert(0, str(BENCHES))
    import noise_estimate

    assert noise_estimate.device_of("xdut.xcore.xmsw1.msky130_fd_pr__nfet_01v8") == "xdut.xcore.xmsw1"
    assert noise_estimate.device_of("xdut.xinput.xrfeedrfp.rbody") == "xdut.xinput.xrfeedrfp"
    assert noise_estimate.device_of("xdut.xcore.x46.x0.rhead") == "xdut.xcore.x46.x0"
    assert noise_estimate.device_of("xdut.xinput.xrtermp.rsky130_fd_pr__res_generic_po") == "xdut.xinput.xrtermp"
    assert noise_estimate.device_of("xdut.rgrfp") == "xdut.rgrfp"
    assert noise_estimate.device_class("xdut.rgrfp", {}) == "rf"
    assert noise_estimate.device_class("xdut.rglon", {}) == "switch"
    assert noise_estimate.device_group("xdut.rglop", {}) == "gate resistance (estimate)"
    assert noise_estimate.device_of("xdut.xfilter.xrsp.rbody") == "xdut.xfilter.xrsp"
    assert noise_estimate.device_group("xdut.xfilter.xrsp", {}) == "IF filter"
    assert noise_estimate.device_class("xdut.xfilter.xrsp", {}) == "after"
