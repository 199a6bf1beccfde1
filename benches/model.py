"""Wignull model from block runs at one corner, and its gain against the whole mixer with the core extracted."""
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import noise_estimate as frozen
from wignull import measure, model, netlist, noise, wrdata

ROOT = frozen.ROOT
LO_HZ = frozen.LO_HZ
IF_HZ = frozen.IF_HZ
PHASES = frozen.PHASES
SWEEP_V = 0.025 * np.arange(1, 9)  # differential gate offsets for the gm pair's odd terms
LOAD_HZ = (1e4, 1e8)  # IF impedance for the load and its pole
SWITCH_IF_HZ = 20e6  # IF of the short LO transient that sets the switching efficiency
SWITCH_S = (10e-9, 60e-9)  # its window, one IF period after the LO has settled
DAC_PHASES = range(0, PHASES, 4)
TRIM_PINS = ("TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")
ARRAY = 60  # devices of each kind in the mismatch run
DAC_ARRAY = 30  # copies of each DAC cell
NUDGE_V = 1e-3  # gate step for gm in the mismatch run
COMPARATOR_BIAS = {"vgs": 0.6, "vds": 0.9}  # input pair integrating at low overdrive
YIELD_DRAWS = 10000
YIELD_SEED = 2401  # fixed, so the yield repeats run to run
CONVERT_S = (150e-9, 1150e-9)  # gain window of the whole-mixer run, one IF period

# The command's HOME is the caller's, so the runs take the settings of signoff's own deck runs here
# to step the whole mixer as the mixer bench does.
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class BenchError(RuntimeError):
    """A block run that failed or printed what the model cannot read."""


# DECKS

def models_header():
    """The corner's header and cells, with the core's extraction required."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: the model runs as a signoff command bench")
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    text = cells.read_text() if cells.is_file() else ""
    if not re.search(r"^\*\s*gilbert_core, extracted", text, re.M) or ".subckt gilbert_core" not in text:
        raise BenchError(f"{cells} holds no extracted gilbert_core: the model compares against the drawn core")
    return text


def trim_fixture():
    lines = ["* TRIM CODE FROM DC SOURCES"]
    for pin in TRIM_PINS:
        lines += [f"V{pin} N{pin} 0 dc 0", f"R{pin} N{pin} {pin} 100"]
    lines.append("RCMPEN CMP_EN 0 100")
    return "\n".join(lines) + "\n"


RF_FREEZE = f"""* RF GATES FROZEN
* As at the LO gates, the offsets reach the gm gates through {frozen.FEED_HENRY} H and leave the RF path alone.
VFRZRP NFRZRP xdut.xinput.rfcm dc 0
LFRZRP NFRZRP xdut.rfgp {frozen.FEED_HENRY}
EFRZRN NFRZRN xdut.xinput.rfcm NFRZRP xdut.xinput.rfcm -1
LFRZRN NFRZRN xdut.rfgn {frozen.FEED_HENRY}

* IF TEST CURRENTS
IZP 0 IFP dc 0 ac 0
IZN 0 IFN dc 0 ac 0
"""


def freeze(swing):
    return [f"alter vfrzp dc = {swing:.9g}", f"alter vfrzn dc = {-swing:.9g}"]


def phase_control(swings, gate_phases, vdd):
    lines = [frozen.phase_control(swings, gate_phases)]
    lines += ["alter vrf acmag = 0"]

    # GM PAIR ODD TERMS, RISING QUARTER CYCLE
    for index in range(PHASES // 4 + 1):
        lines += freeze(swings[index])
        lines.append(f"echo \"@@ sweep {index}\"")
        for step, offset in enumerate(np.r_[SWEEP_V, -SWEEP_V]):
            lines += [f"alter vfrzrp dc = {offset / 2:.9g}", "op", f"let sweep{step} = v(ifp) - v(ifn)", f"print sweep{step}",
                      "destroy all"]
        lines.append("alter vfrzrp dc = 0")

    # IF IMPEDANCE, FULLY SWITCHED
    full = int(np.argmax(swings))
    lines += freeze(swings[full])
    lines += ["alter izp acmag = 1", "alter izn acmag = 1", "alter izn acphase = 180", "op",
              f"echo \"@@ load {full}\"", "print v(ifp) v(ifn) v(xdut.tail) v(xdut.gmdp) v(xdut.rfgp) v(xdut.logp) v(xdut.ibdac)"]
    for position, frequency in enumerate(LOAD_HZ):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let load{position} = mag(v(ifp,ifn)) / 2", f"print load{position}"]
    lines += [f"ac lin 1 {SWITCH_IF_HZ:g} {SWITCH_IF_HZ:g}", "let load_switch = mag(v(ifp,ifn)) / 2", "print load_switch"]
    lines += ["alter izp acmag = 0", "alter izn acmag = 0", "alter vrf acmag = 1"]
    for position, frequency in enumerate((LO_HZ + IF_HZ, LO_HZ + SWITCH_IF_HZ)):
        lines += [f"ac lin 1 {frequency:.10g} {frequency:.10g}",
                  f"let port{position} = v(xdut.rfgp,xdut.rfgn)/v(rfp,rfn)",
                  f"let drain{position} = v(xdut.gmdp,xdut.gmdn)/v(xdut.rfgp,xdut.rfgn)",
                  f"print port{position} drain{position}"]
    lines += ["alter vrf acmag = 0"]

    # DAC STEPS, OVER THE CYCLE
    codes = [(0, 0)] + [(0, 1 << bit) for bit in range(model.SAR_BITS)] + [(1, 1 << (model.SAR_BITS - 1))]
    for index in DAC_PHASES:
        lines += freeze(swings[index])
        lines.append(f"echo \"@@ dac {index}\"")
        for position, (sign, magnitude) in enumerate(codes):
            bits = [sign] + [magnitude >> bit & 1 for bit in range(model.SAR_BITS - 1, -1, -1)]
            lines += [f"alter v{pin.lower()} dc = {vdd * bit:g}" for pin, bit in zip(TRIM_PINS, bits)]
            lines += ["op", f"let code{position} = v(ifp) - v(ifn)", f"print code{position}", "destroy all"]
        lines += [f"alter v{pin.lower()} dc = 0" for pin in TRIM_PINS]
    return "\n".join(lines), codes


def bias_deck(models, point):
    return f"""Wignull bias and bleed currents at the operating point of the core
{models}
.include {ROOT}/benches/include/sources.spice

VDD VDD 0 {{vdd}}
XIREF IREF iref_source
VTAIL TAIL 0 dc {point['v(xdut.tail)']:.9g}
VGMDP GMDP 0 dc {point['v(xdut.gmdp)']:.9g}
VGMDN GMDN 0 dc {point['v(xdut.gmdp)']:.9g}
RDAC IBDAC VDD 1k
XBIAS VDD 0 IREF TAIL VBP IBDAC GMDP GMDN tail_mirror

.control
op
echo "@@ bias 0"
let tail = -i(vtail)
let bleed = i(vgmdp)
print tail bleed
quit
.endc

.end
"""


# MISMATCH ARRAYS

def kit_line(subcircuits, cell, predicate):
    """Model and parameters of the first kit device of a subcircuit that passes predicate(element)."""
    if cell not in subcircuits:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    for element in subcircuits[cell].elements:
        if element.is_kit and predicate(element):
            return element.model, element.parameters
    raise BenchError(f"no such device in {cell}")


def mismatch_header():
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    if count != 1:
        raise BenchError("the corner header has no single '.param MC_MM_SWITCH=0' line to switch mismatch on")
    return switched


def mismatch_deck(text, point, vdd):
    subcircuits, _ = netlist.parse(text)
    load = kit_line(subcircuits, "gilbert_core", lambda e: e.model.startswith("sky130_fd_pr__res") and "ifp" in e.nodes)
    switch = kit_line(subcircuits, "gilbert_core", lambda e: e.is_mosfet and e.nodes[1] == "logp")
    gm = kit_line(subcircuits, "gilbert_core", lambda e: e.is_mosfet and e.nodes[1] == "rfgp")
    comparator = kit_line(subcircuits, "sense_amp", lambda e: e.name == "xinputp")
    cells = [kit_line(subcircuits, "trim_dac", lambda e, bit=bit: e.name == f"xpc{bit}") for bit in range(model.SAR_BITS)]
    v = point
    lines = [f"VLOAD NLOAD 0 dc {vdd - v['v(ifp)']:.9g}"]
    for index in range(ARRAY):
        lines += [f"VRL{index} NLOAD NRL{index} dc 0", f"XRL{index} NRL{index} 0 0 {load[0]} {load[1]}"]

    # NFETS, SOURCE AT GROUND
    nfets = {"sw": (switch, v["v(xdut.logp)"] - v["v(xdut.gmdp)"], v["v(ifp)"] - v["v(xdut.gmdp)"], -v["v(xdut.gmdp)"]),
             "gm": (gm, v["v(xdut.rfgp)"] - v["v(xdut.tail)"], v["v(xdut.gmdp)"] - v["v(xdut.tail)"], -v["v(xdut.tail)"]),
             "cm": (comparator, COMPARATOR_BIAS["vgs"], COMPARATOR_BIAS["vds"], 0.0)}
    for kind, (device, vgs, vds, vbs) in nfets.items():
        lines += [f"VG{kind} NG{kind} 0 dc {vgs:.9g}", f"VD{kind} ND{kind} 0 dc {vds:.9g}", f"VB{kind} NB{kind} 0 dc {vbs:.9g}"]
        for index in range(ARRAY):
            lines += [f"V{kind}{index} ND{kind} N{kind}{index} dc 0",
                      f"X{kind}{index} N{kind}{index} NG{kind} 0 NB{kind} {device[0]} {device[1]}"]

    # DAC CELLS, SOURCE AT GROUND
    lines += [f"VGDAC NGDAC 0 dc {v['v(xdut.ibdac)'] - vdd:.9g}", f"VDDAC NDDAC 0 dc {v['v(ifp)'] - vdd:.9g}"]
    for bit, device in enumerate(cells):
        for index in range(DAC_ARRAY):
            lines += [f"VC{bit}x{index} NDDAC NC{bit}x{index} dc 0", f"XC{bit}x{index} NC{bit}x{index} NGDAC 0 0 {device[0]} {device[1]}"]

    nudge = [f"alter vg{kind} dc = {nfets[kind][1] + NUDGE_V:.9g}" for kind in nfets]
    return f"""Wignull device mismatch at the operating points of the blocks
{mismatch_header()}
{chr(10).join(lines)}

.control
op
echo "@@ array 0"
print all
{chr(10).join(nudge)}
op
echo "@@ array 1"
print all
quit
.endc

.end
"""


def array_currents(section, prefix, count):
    found = []
    for index in range(count):
        name = f"v{prefix}{index}#branch"
        if name not in section:
            raise BenchError(f"{name} missing from the mismatch run")
        found.append(section[name])
    values = np.abs(np.array(found, dtype=float))
    if not np.all(values > 0):
        raise BenchError(f"{prefix}: a device carries no current")
    return values


def threshold_sigma(nominal, nudged):
    """Threshold sigma (V) of one device: its current spread over the array's mean gm."""
    gm = np.mean(nudged - nominal) / NUDGE_V
    if not gm > 0:
        raise BenchError("no transconductance in the mismatch run")
    return float(np.std(nominal, ddof=1) / gm)


# WHOLE MIXER, CORE EXTRACTED

def convert_deck(models, name, lo_amp, if_hz=IF_HZ, window=None):
    window = window or CONVERT_S
    return f"""Wignull whole mixer converting -30 dBm at {(LO_HZ + if_hz) / 1e9:.4g} GHz, code zero
{models}
.include {ROOT}/benches/include/sources.spice
.include {ROOT}/benches/include/harness.spice
.include {ROOT}/benches/include/code_zero.spice

XLO LOP LON lo_drive amp={lo_amp:.9g}
XRF RFP RFN rf_drive dbm=-30 freq={LO_HZ + if_hz:.10g}
RCLK CLK 0 50

* the mixer deck's solver settings, for the same steps
.options reltol=1e-4 klu
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 10p {window[1] * 1e9:g}n 0 10p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {name}.txt v(ifp) v(ifn) v(rfp) v(rfn)
quit
.endc

.end
"""


def converted_gain(path, if_hz=IF_HZ, window=None):
    """Differential IF over RF port amplitude (V/V) of a conversion run."""
    window = window or CONVERT_S
    names = ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)")
    record = wrdata.read(path, names)
    time = record["time"]
    if_amplitude, _, _ = measure.sine_fit(time, record["v(ifp)"] - record["v(ifn)"], if_hz, *window)
    rf_amplitude, _, _ = measure.sine_fit(time, record["v(rfp)"] - record["v(rfn)"], LO_HZ + if_hz, *window)
    return if_amplitude / rf_amplitude


# FIGURES

def residual_limit():
    limits = tomllib.loads((ROOT / "signoff" / "wignull.limits.toml").read_text())
    rows = [row for row in limits.get("spec", []) if row.get("name") == "residual_offset"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BenchError("no single residual_offset row with a max in signoff/wignull.limits.toml")
    return rows[0]["max"] * 1e-3


def section(found, kind, index):
    if (kind, index) not in found:
        raise BenchError(f"section {kind} {index} missing from the block runs")
    return found[(kind, index)]


def value(values, name, where):
    if name not in values:
        raise BenchError(f"{name} missing from {where}")
    return values[name]


def main():
    text = models_header()
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    models, _ = frozen.header(corner, ROOT / "circuits")
    roles = frozen.core_roles(text)

    # LO AT THE GATES
    # lo_amp from `--at lo_amp=...` for the recorded LO sweep, else the benches' own
    lo_amp = float(os.environ["SIGNOFF_LO_AMP"]) if os.environ.get("SIGNOFF_LO_AMP") else frozen.lo_amplitude()
    lo_log = frozen.run(frozen.bench("Wignull LO gate amplitude", models, frozen.lo_control()), folder, "lo", SPICE_INIT)
    gate_amp = lo_amp * abs(value(section(noise.sections(lo_log), "lo", 0), "gate_over_pin", "the LO run"))

    # FROZEN-LO PHASES
    swings = [gate_amp * math.sin(2 * math.pi * index / PHASES) for index in range(PHASES)]
    gate_phases = [index * PHASES // (4 * frozen.GATE_PHASES) for index in range(frozen.GATE_PHASES)]
    control, codes = phase_control(swings, gate_phases, vdd)
    deck = frozen.bench("Wignull frozen-LO block runs", models, control, code=None, fixture=trim_fixture() + RF_FREEZE)
    phase_log = frozen.run(deck, folder, "phases", SPICE_INIT)
    found = noise.sections(phase_log)
    estimate, lo_values, classes, drain_ratio = frozen.estimate(lo_log, phase_log, temperature, PHASES, gate_phases, roles)

    gains = np.array([value(section(found, "gain", index), "gate_to_if", "the phase run") for index in range(PHASES)])
    port_to_gate = abs(np.mean([value(section(found, "gain", index), "port_to_gate", "the phase run") for index in range(PHASES)]))
    full = int(np.argmax(swings))
    load_values = section(found, "load", full)
    point = {name: value(load_values, name, "the load run") for name in
             ("v(ifp)", "v(ifn)", "v(xdut.tail)", "v(xdut.gmdp)", "v(xdut.rfgp)", "v(xdut.logp)", "v(xdut.ibdac)")}
    load_low, load_high = (value(load_values, f"load{position}", "the load run") for position in range(len(LOAD_HZ)))

    # CONVERSION GAIN
    # The frozen phases give the quad's steering, but the gm drains hold their charge over an LO
    # cycle, which the frozen phases ignore. So the efficiency with the RF loss comes from 50 ns of
    # the core switching at 20 MHz IF, brought back to 2.401 GHz by the frozen AC at the full swing.
    eta = model.switching_efficiency(gains)
    loss = model.rf_loss(gains, drain_ratio)
    gm = np.max(np.abs(gains)) / load_low
    pole = model.one_pole(load_low, load_high, LOAD_HZ[1])
    frozen.run(convert_deck(models, "switching", lo_amp, SWITCH_IF_HZ, SWITCH_S), folder, "switching", SPICE_INIT)
    switched = converted_gain(folder / "switching.txt", SWITCH_IF_HZ, SWITCH_S)
    port = [abs(value(load_values, f"port{position}", "the load run")) for position in range(2)]
    drain = [abs(value(load_values, f"drain{position}", "the load run")) for position in range(2)]
    load_switch = value(load_values, "load_switch", "the load run")
    eta_lo = switched / (port[1] * 2 / math.pi * gm * load_switch) * drain[0] / drain[1]
    gain = model.conversion_gain(port_to_gate, gm, eta_lo, 1.0, load_low, pole, IF_HZ)

    # THIRD-ORDER DISTORTION
    # The quad is symmetric, so phase k and its mirrors (PHASES/2 - k, and both of them half a cycle on,
    # with the sign reversed) share the terms of the rising quarter cycle.
    quarter = []
    for index in range(PHASES // 4 + 1):
        values = section(found, "sweep", index)
        outputs = [value(values, f"sweep{step}", "the sweep run") for step in range(2 * SWEEP_V.size)]
        quarter.append(model.odd_coefficients(np.r_[SWEEP_V, -SWEEP_V], np.array(outputs)))
    b1, b3 = [], []
    for index in range(PHASES):
        folded = index % (PHASES // 2)
        folded = min(folded, PHASES // 2 - folded)
        sign = 1 if index % PHASES < PHASES // 2 else -1
        b1.append(sign * quarter[folded][0])
        b3.append(sign * quarter[folded][1])
    rf_values = section(found, "gain", full)
    port_over_emf = abs(value(rf_values, "port_over_emf", "the phase run"))
    iip3_gate = model.mixer_iip3_amplitude(np.array(b1), np.array(b3))
    iip3 = model.available_dbm(iip3_gate, port_to_gate, port_over_emf)

    # DAC STEPS
    shifts = []
    for index in DAC_PHASES:
        values = section(found, "dac", index)
        level = [value(values, f"code{position}", "the DAC run") for position in range(len(codes))]
        shifts.append(np.array(level[1:]) - level[0])
    shifts = np.mean(shifts, axis=0)
    steps = np.abs(shifts[:model.SAR_BITS])
    if not np.all(steps > 0) or np.sign(shifts[-1]) == np.sign(shifts[model.SAR_BITS - 1]):
        raise BenchError("the DAC steps are zero or the sign bit does not reverse the MSB")

    # BIAS AND LOADS
    bias_log = frozen.run(bias_deck(models, point), folder, "bias", SPICE_INIT)
    bias = section(noise.sections(bias_log), "bias", 0)
    tail, bleed = value(bias, "tail", "the bias run"), value(bias, "bleed", "the bias run")
    switch_current = tail / 2 - bleed

    # MISMATCH
    array_log = frozen.run(mismatch_deck(text, point, vdd), folder, "mismatch", SPICE_INIT)
    arrays = noise.sections(array_log)
    nominal, nudged = section(arrays, "array", 0), section(arrays, "array", 1)
    load_currents = array_currents(nominal, "rl", ARRAY)
    load_sigma = float(np.std(load_currents, ddof=1) / np.mean(load_currents))
    load_ohm_drawn = (vdd - point["v(ifp)"]) / np.mean(load_currents)
    load_current = (vdd - point["v(ifp)"]) / load_ohm_drawn
    sigmas = {kind: threshold_sigma(array_currents(nominal, kind, ARRAY), array_currents(nudged, kind, ARRAY))
              for kind in ("sw", "gm", "cm")}
    switch_fingers = sum(1 for device, role in roles.items() if role[1] == "switching quad") / 4
    gm_fingers = sum(1 for device, role in roles.items() if role[1] == "gm pair") / 2
    switch_sigma = sigmas["sw"] / math.sqrt(switch_fingers)
    gm_sigma = sigmas["gm"] / math.sqrt(gm_fingers)
    comparator_sigma = math.sqrt(2) * sigmas["cm"]
    step_sigmas = []
    for bit in range(model.SAR_BITS):
        currents = np.abs([value(nominal, f"vc{bit}x{index}#branch", "the mismatch run") for index in range(DAC_ARRAY)])
        step_sigmas.append(float(np.std(currents, ddof=1) / np.mean(currents)))

    # OFFSET BEFORE TRIM
    rising = [index % PHASES for index in range(-PHASES // 4, PHASES // 4 + 1)]
    axis = gains[full] / abs(gains[full])
    steering = np.array([(gains[index] / axis).real for index in rising]) / abs(gains[full])
    swing = 2 * np.array([swings[index] for index in rising])
    slope = model.mean_slope(swing, steering, 2 * gate_amp)
    loads, quad, gm_pair = model.offset_sigmas(load_current, load_low, load_sigma, switch_current, slope,
                                               switch_sigma, gm, gm_sigma)
    offset_sigma = model.total_sigma(loads, quad, gm_pair)

    # CALIBRATION YIELD
    limit = residual_limit()
    cal_yield, worst = model.calibration_yield(offset_sigma, comparator_sigma, steps, np.array(step_sigmas),
                                               limit, YIELD_DRAWS, YIELD_SEED)

    # TRANSISTORS
    frozen.run(convert_deck(models, "convert", lo_amp), folder, "convert", SPICE_INIT)
    transistor = model.db(converted_gain(folder / "convert.txt"))
    gain_db = model.db(gain)

    print(f"model at {corner}: block runs with the Gilbert core extracted, {PHASES} frozen LO phases")
    print(f"LO {1e3 * lo_amp:.0f} mV per side at the pins, {1e3 * gate_amp:.1f} mV at the gates")
    print()
    print("| parameter | value |")
    print("|---|---|")
    for name, figure in (("RF port to gm gates at 2.4 GHz", f"{port_to_gate:.4f}"),
                         ("gm pair transconductance, differential", f"{1e3 * gm:.2f} mS"),
                         ("switching efficiency with the RF loss, 20 MHz IF transient", f"{eta_lo:.4f}"),
                         ("frozen-LO switching efficiency and RF loss", f"{eta:.4f} and {-model.db(loss):.2f} dB"),
                         ("IF load, differential half", f"{load_low:.1f} ohm"),
                         ("IF pole", f"{pole / 1e6:.0f} MHz"),
                         ("tail and bleed currents", f"{1e3 * tail:.3f} and {1e3 * bleed:.3f} mA"),
                         ("switch pair current", f"{1e3 * switch_current:.3f} mA"),
                         ("mean steering slope <s'>", f"{slope:.3f} 1/V"),
                         ("gm pair IIP3 at the gates", f"{1e3 * iip3_gate:.1f} mV peak"),
                         ("load resistor sigma", f"{100 * load_sigma:.3f} %"),
                         ("switch and gm device threshold sigma", f"{1e3 * switch_sigma:.3f} and {1e3 * gm_sigma:.3f} mV"),
                         ("comparator offset sigma", f"{1e3 * comparator_sigma:.3f} mV"),
                         ("DAC steps, LSB to MSB", ", ".join(f"{1e3 * step:.3f}" for step in steps) + " mV"),
                         ("DAC step sigmas, LSB to MSB", ", ".join(f"{100 * sigma:.2f}" for sigma in step_sigmas) + " %"),
                         ("offset sigma from loads, quad and gm pair", f"{1e3 * loads:.3f}, {1e3 * quad:.3f} and {1e3 * gm_pair:.5f} mV")):
        print(f"| {name} | {figure} |")
    print()
    frozen.tables(estimate, classes, roles)
    print(f"gain_db = {gain_db:.3f}")
    print(f"transistor_gain_db = {transistor:.3f}")
    print(f"gain_error_db = {model.gain_error(gain_db, transistor):.3f}")
    print(f"iip3_dbm = {iip3:.2f}")
    print(f"nf_ssb_white_db = {estimate.nf_ssb_white_db:.2f}")
    print(f"nf_ssb_db = {estimate.nf_ssb_db:.2f}")
    print(f"offset_sigma_mv = {1e3 * offset_sigma:.3f}")
    print(f"comparator_sigma_mv = {1e3 * comparator_sigma:.3f}")
    print(f"lsb_mv = {1e3 * steps[0]:.3f}")
    print(f"residual_worst_mv = {1e3 * worst:.3f}")
    print(f"cal_yield_pct = {cal_yield:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, noise.NoiseError, model.ModelError, measure.MeasurementError, wrdata.WrdataError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
