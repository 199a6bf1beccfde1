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
RF_HZ = LO_HZ + IF_HZ
PHASES = frozen.PHASES
SWEEP_V = 0.025 * np.arange(1, 9)  # differential gate offsets for the gm pair's odd terms
OUTPUT_HZ = (1e6, LO_HZ)  # gm pair output admittance: conductance low, the rest at the LO
DC_BLOCK_F = 20e-12  # under 4 ohm at the LO against the kilohms it blocks
SWITCH_IF_HZ = 20e6  # IF of the quad's switching transient
SWITCH_S = (30e-9, 80e-9)  # its window, one IF period once the LO and the IF filter have settled
SWITCH_RF_DBM = -30  # RF level that sets the quad's injected current
FLICKER_V = 2e-3  # DC step on one switch gate
FLICKER_S = ((30e-9, 40e-9), (70e-9, 80e-9))  # windows at +step and -step
DAC_PHASES = range(0, PHASES, 4)
TRIM_PINS = ("TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")
ARRAY = 60  # devices of each kind in the mismatch run
DAC_ARRAY = 30  # copies of each DAC cell
SWITCHED_OFF_V = 10e-3  # a load resistor with less across it is switched off
NUDGE_V = 1e-3  # gate step for gm in the mismatch run
SENSE_PERIOD_S = 50e-9
SENSE_EDGE_S = 5e-9  # first rising CLK edge of the sense amplifier run
SENSE_STOP_S = 10e-9  # the pair has integrated and the latch decided well before
INTEGRATED_V = 0.3  # drain fall at which the comparator's pair bias is read
YIELD_DRAWS = 10000
YIELD_SEED = 2401  # fixed, so the yield repeats run to run
CONVERT_S = (40e-9, 540e-9)  # gain window of the whole-mixer comparison, half an IF period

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


# CORE SPLIT
# The extraction is one subcircuit, so the block runs take it apart: the quad keeps its loads,
# dummies and every wiring capacitor, and the gm pair only the capacitors among its gates, tail and
# the rails, so that the two together hold each element of the extraction once but those few.

def core_devices(text):
    """The extracted gilbert_core's element lines, and each MOSFET's role: gm, switch1 (SW1), switch."""
    match = re.search(r"^\.subckt gilbert_core ([^\n]*)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no gilbert_core subcircuit in the netlist")
    ports = match.group(1).split()
    lines = netlist.logical_lines(match.group(2))
    roles = []
    for line in lines:
        element = netlist._element(line.split())
        role = None
        if element is not None and element.is_mosfet:
            drain, gate, source, _ = element.nodes
            if gate in ("rfgp", "rfgn"):
                role = "gm"
            elif gate in ("logp", "logn"):
                role = "switch1" if gate == "logp" and "gmdp" in (drain, source) else "switch"
        roles.append(role)
    counts = {kind: roles.count(kind) for kind in ("gm", "switch1", "switch")}
    if not counts["gm"] or not counts["switch1"] or counts["switch"] != 3 * counts["switch1"]:
        raise BenchError(f"the extracted core's gm and switch fingers do not add up: {counts}")
    return ports, lines, roles


def split_core(text):
    """gilbert_core_quad (gm pair left out, SW1's gate on an extra last port) and gilbert_core_gm
    (quad and gm drain capacitors left out), from the extracted gilbert_core."""
    ports, lines, roles = core_devices(text)
    quad, gm = [], []
    for line, role in zip(lines, roles):
        words = line.split()
        nodes = [word.lower() for word in words[1:3]]
        if role == "gm":
            gm.append(line)
        elif role == "switch1":
            words[2] = "LOGPSW1"
            quad.append(" ".join(words))
        elif role == "switch":
            quad.append(line)
        else:
            quad.append(line)
            if words[0][0] in "cC" and not {"gmdp", "gmdn", "ifp", "ifn", "logp", "logn", "lswp", "lswn"} & set(nodes):
                gm.append(line)
    head = " ".join(ports)
    return (f".subckt gilbert_core_quad {head} LOGPSW1\n" + "\n".join(quad) + "\n.ends gilbert_core_quad\n\n"
            f".subckt gilbert_core_gm {head}\n" + "\n".join(gm) + "\n.ends gilbert_core_gm\n")


# TOP LEVEL OF THE BLOCKS
# The block decks take the wignull subcircuit's own lines, gate resistors and wire loads included,
# with the core replaced and some nodes moved, so they stay wired as the whole circuit is.

def load_nets(text, ports):
    """The nets on the core's IF outputs in the wignull subcircuit, where its loads meet the IF filter.

    ports: the gilbert_core subcircuit's ports, whose IFP and IFN give the places on the XCORE line.
    """
    names = [port.upper() for port in ports]
    if "IFP" not in names or "IFN" not in names:
        raise BenchError(f"the core's ports {' '.join(ports)} have no IFP and IFN")
    for line in top_lines(text, "gilbert_core").splitlines():
        words = line.split()
        if words and words[0].upper() == "XCORE":
            nodes = words[1:-1]
            if len(nodes) != len(names):
                raise BenchError(f"XCORE has {len(nodes)} nodes for the core's {len(names)} ports")
            return nodes[names.index("IFP")], nodes[names.index("IFN")]
    raise BenchError("no XCORE in the wignull subcircuit")


def top_lines(text, core, moved=None, extra=(), drop=()):
    match = re.search(r"^\.subckt wignull [^\n]*$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no wignull subcircuit in circuits/wignull.spice")
    moved = moved or {}
    lines = []
    for line in netlist.logical_lines(match.group(1)):
        words = line.split()
        name = words[0].upper()
        if name in drop:
            continue
        if name in moved:
            words = [words[0]] + [moved[name].get(word, word) for word in words[1:]]
        if name == "XCORE":
            words = words[:-1] + list(extra) + [core]
        lines.append(" ".join(words))
    return "VSSTIE VSS 0 dc 0\n" + "\n".join(lines) + "\n"


def block_deck(title, models, blocks, body, control, analysis=""):
    return f"""{title}
{models}
{blocks}
.include {ROOT}/benches/include/sources.spice

VDD VDD 0 {{vdd}}
XIREF IREF iref_source
VMODE MODE_LOW 0 {{vdd*{frozen.mode_low()}}}
{body}
{analysis}
.control
{control}
quit
.endc

.end
"""


def gm_deck(models, blocks, top, drain_v):
    body = f"""{top}
* RF PORT, 100 OHM SOURCE
VRF NRFP NRFN dc 0 ac 0
RRFP NRFP RFP 50
RRFN NRFN RFN 50
RLOP LOP 0 50
RLON LON 0 50

* DRAINS HELD
* the gm devices' drains apart from the bleed sources, both at the quad's DC level
VHP DP 0 dc {drain_v:.9g} ac 0
VHN DN 0 dc {drain_v:.9g} ac 0
VBLP GMDP 0 dc {drain_v:.9g}
VBLN GMDN 0 dc {drain_v:.9g}
RIBDAC IBDAC VDD 1k
"""
    control = f"""op
echo "@@ gm 0"
let gm_current = -i(vhp)
let bleed = i(vblp)
print gm_current bleed v(tail) v(rfgp) v(ibdac)
alter vrf acmag = 1
ac lin 1 {RF_HZ:.10g} {RF_HZ:.10g}
let port_to_gate = v(rfgp,rfgn)/v(rfp,rfn)
let port_over_emf = v(rfp,rfn)
let transconductance = (i(vhn) - i(vhp))/v(rfgp,rfgn)
print port_to_gate port_over_emf transconductance
alter vrf acmag = 0
alter vhp acmag = 1
alter vhn acmag = 1
"""
    for mode, phase in (("common", 0), ("differential", 180)):
        control += f"alter vhn acphase = {phase}\n"
        for position, frequency in enumerate(OUTPUT_HZ):
            control += f"""ac lin 1 {frequency:.10g} {frequency:.10g}
let {mode}{position} = -i(vhp)
print {mode}{position}
"""
    return block_deck("Wignull gm pair block: input network, gate resistance, gm pair with its drains held",
                      models, blocks, body, control)


def admittance_lines(name, node, other, network, reference=None):
    conductance, resistance, capacitance = network
    control = f"{node} {reference}" if reference else f"{node} {other}"
    lines = [f"G{name} {node} {other} {control} {conductance:.9g}", f"C{name} {node} {other} {capacitance:.9g}"]
    if math.isfinite(resistance):
        lines += [f"R{name} {node} N{name} {resistance:.9g}", f"C{name}DC N{name} {other} {DC_BLOCK_F:g}"]
    return "\n".join(lines)


def quad_body(top, point, gm, lines="", step="dc 0"):
    """The quad fed by the gm pair's DC current and output admittance, the LO through its real feed."""
    return f"""{top}
{trim_fixture()}
* DC AND OUTPUT ADMITTANCE OF THE GM PAIR
* The pair's tail holds its common-mode current, so each drain sees the common-mode admittance to
* ground and the two drains the rest of the differential one between them. Each is exact at 1 MHz
* and at the LO: a conductance, a capacitance and a resistance behind a DC block. A conductance
* to ground acts about the DC level only, so it is a VCCS from a held reference.
VTAIL TAIL 0 dc {point['tail']:.9g}
VSW1 LOGPSW1 LOGP {step}
VREF NREF 0 dc {point['drain']:.9g}
{admittance_lines("COMP", "GMDP", "0", gm['common'], "NREF")}
{admittance_lines("COMN", "GMDN", "0", gm['common'], "NREF")}
{admittance_lines("BRIDGE", "GMDP", "GMDN", gm['bridge'])}
{lines}
RRFP RFP 0 50
RRFN RFN 0 50
RCLK CLK 0 50
CIFP IFP 0 1p
CIFN IFN 0 1p
"""


def quad_frozen_deck(models, blocks, top, loads, point, gm, swings, codes, vdd):
    lines = f"""IGMP GMDP 0 dc {gm['current']:.9g}
IGMN GMDN 0 dc {gm['current']:.9g}

* LO PORT, 50 OHM PER SIDE, FROZEN AT THE GATES
VLOP NLOP 0 dc 0
VLON NLON 0 dc 0
RLOP NLOP LOP 50
RLON NLON LON 50
VFRZP NFRZP xinput.locm dc 0
LFRZP NFRZP LOGP {frozen.FEED_HENRY}
VFRZN NFRZN xinput.locm dc 0
LFRZN NFRZN LOGN {frozen.FEED_HENRY}

* IF LOAD
* The current goes in at the load nodes and the IF is read at the pins, so the IF filter's
* transfer is part of the load, as it is for the quad's own current.
IZP 0 {loads[0]} dc 0 ac 0
IZN 0 {loads[1]} dc 0 ac 0
"""
    control = []
    for index, swing in enumerate(swings):
        control += [f"alter vfrzp dc = {swing:.9g}", f"alter vfrzn dc = {-swing:.9g}", "alter vsw1 dc = 0", "op",
                    f"echo \"@@ frozen {index}\"", "let level = v(ifp) - v(ifn)",
                    "print level v(ifp) v(gmdp) v(logp) v(ibdac) v(lswp)",
                    f"alter vsw1 dc = {FLICKER_V:.9g}", "op", "let stepped = v(ifp) - v(ifn)", "print stepped", "destroy all"]
    full = int(np.argmax(swings))
    control += [f"alter vfrzp dc = {swings[full]:.9g}", f"alter vfrzn dc = {-swings[full]:.9g}", "alter vsw1 dc = 0",
                "alter izp acmag = 1", "alter izn acmag = 1", "alter izn acphase = 180", f"echo \"@@ load {full}\""]
    for position, frequency in enumerate((IF_HZ, SWITCH_IF_HZ)):
        control += [f"ac lin 1 {frequency:g} {frequency:g}", f"let load{position} = mag(v(ifp,ifn)) / 2", f"print load{position}"]
    control += ["alter izp acmag = 0", "alter izn acmag = 0"]

    # DAC STEPS, OVER THE CYCLE
    for index in DAC_PHASES:
        control += [f"alter vfrzp dc = {swings[index]:.9g}", f"alter vfrzn dc = {-swings[index]:.9g}", f"echo \"@@ dac {index}\""]
        for position, (sign, magnitude) in enumerate(codes):
            bits = [sign] + [magnitude >> bit & 1 for bit in range(model.SAR_BITS - 1, -1, -1)]
            control += [f"alter v{pin.lower()} dc = {vdd * bit:g}" for pin, bit in zip(TRIM_PINS, bits)]
            control += ["op", f"let code{position} = v(ifp) - v(ifn)", f"print code{position}", "destroy all"]
        control += [f"alter v{pin.lower()} dc = 0" for pin in TRIM_PINS]
    return block_deck("Wignull quad block, LO frozen: DC transfer of one switch gate, IF load, DAC steps",
                      models, blocks, quad_body(top, point, gm, lines), "\n".join(control))


def quad_transient_deck(title, name, models, blocks, top, point, gm, lo_amp, sources, stop_s, step="dc 0"):
    lines = f"""{sources}
XLO LOP LON lo_drive amp={lo_amp:.9g}
"""
    control = f"""set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {name}.txt v(ifp) v(ifn) v(gmdp) v(gmdn)
"""
    # the mixer deck's solver settings, for the same steps
    analysis = f".options reltol=1e-4 klu\n.save v(ifp) v(ifn) v(gmdp) v(gmdn)\n.tran 10p {stop_s * 1e9:g}n 0 10p\n"
    return block_deck(title, models, blocks, quad_body(top, point, gm, lines, step), control, analysis)


def switch_sources(gm, current):
    frequency = LO_HZ + SWITCH_IF_HZ
    return (f"* GM PAIR DC AND RF CURRENT AT LO + {SWITCH_IF_HZ / 1e6:g} MHz, {1e6 * current:.2f} uA differential\n"
            f"IGMP GMDP 0 dc {gm['current']:.9g} sin({gm['current']:.9g} {current / 2:.9g} {frequency:.10g})\n"
            f"IGMN GMDN 0 dc {gm['current']:.9g} sin({gm['current']:.9g} {-current / 2:.9g} {frequency:.10g})\n")


def flicker_step():
    """SW1's gate offset: +FLICKER_V, then -FLICKER_V, stepped as the first window closes.

    The IF filter settles a step with a time constant of about 5 ns, so the second window opens
    30 ns after it, within 0.1% of the settled level.
    """
    (_, first), _ = FLICKER_S
    return f"pwl(0 {FLICKER_V:g} {first * 1e9:g}n {FLICKER_V:g} {first * 1e9 + 0.1:g}n {-FLICKER_V:g})"


def sense_deck(models, common_mode):
    return f"""Wignull sense amplifier block at the IF common mode: the input pair while it integrates
{models}

VDD VDD 0 {{vdd}}
* half a millivolt apart, so the latch leaves its balance point
VINP NINP 0 dc {common_mode + 0.25e-3:.9g}
VINN NINN 0 dc {common_mode - 0.25e-3:.9g}
RINP NINP INP 780  $ the core's load and the IF filter's series resistor
RINN NINN INN 780
CINP INP 0 1p
CINN INN 0 1p
VEN CMP_EN 0 dc {{vdd}}
VCLK NCLK 0 pulse(0 {{vdd}} {SENSE_EDGE_S * 1e9:g}n 200p 200p {SENSE_PERIOD_S * 0.5e9 - 0.2:g}n {SENSE_PERIOD_S * 1e9:g}n)
RCLK NCLK CLK 50
XDUT VDD 0 INP INN CLK CMP_EN CMP sense_amp

.options reltol=1e-4
.tran 10p {SENSE_STOP_S * 1e9:g}n 0 10p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata sense.txt v(xdut.gatep) v(xdut.drainp) v(xdut.tail)
quit
.endc

.end
"""


# FROZEN WHOLE CIRCUIT
# the noise estimate's phases, with the gm pair's odd terms over the rising quarter cycle

def freeze(swing):
    return [f"alter vfrzp dc = {swing:.9g}", f"alter vfrzn dc = {-swing:.9g}"]


RF_FREEZE = f"""* RF GATES FROZEN
* As at the LO gates, the offsets reach the gm gates through {frozen.FEED_HENRY} H and leave the RF path alone.
VFRZRP NFRZRP xdut.xinput.rfcm dc 0
LFRZRP NFRZRP xdut.rfgp {frozen.FEED_HENRY}
EFRZRN NFRZRN xdut.xinput.rfcm NFRZRP xdut.xinput.rfcm -1
LFRZRN NFRZRN xdut.rfgn {frozen.FEED_HENRY}
"""


def phase_control(swings, gate_phases):
    lines = [frozen.phase_control(swings, gate_phases)]
    lines += ["alter vrf acmag = 0"]
    for index in range(PHASES // 4 + 1):
        lines += freeze(swings[index])
        lines.append(f"echo \"@@ sweep {index}\"")
        for step, offset in enumerate(np.r_[SWEEP_V, -SWEEP_V]):
            lines += [f"alter vfrzrp dc = {offset / 2:.9g}", "op", f"let sweep{step} = v(ifp) - v(ifn)", f"print sweep{step}",
                      "destroy all"]
        lines.append("alter vfrzrp dc = 0")
    return "\n".join(lines)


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


def load_kinds(subcircuits, point, vdd):
    """{array prefix: (device, DC drop)} of the core's load resistors on IFP that carry current:
    the load from VDD, and the switched load from LSWP where its switch is on."""
    kinds = {}
    for prefix, top, level in (("rl", "vdd", vdd), ("rs", "lswp", point["lswp"])):
        device = kit_line(subcircuits, "gilbert_core",
                          lambda e, top=top: e.model.startswith("sky130_fd_pr__res") and {top, "ifp"} <= set(e.nodes))
        drop = level - point["ifp"]
        if drop > SWITCHED_OFF_V:
            kinds[prefix] = (device, drop)
    if "rl" not in kinds:
        raise BenchError(f"the load from VDD to IFP carries no current: {vdd - point['ifp']:g} V across it")
    return kinds


def mismatch_deck(subcircuits, loads, point, comparator, vdd):
    switch = kit_line(subcircuits, "gilbert_core", lambda e: e.is_mosfet and e.nodes[1] == "logp")
    gm = kit_line(subcircuits, "gilbert_core", lambda e: e.is_mosfet and e.nodes[1] == "rfgp")
    pair = kit_line(subcircuits, "sense_amp", lambda e: e.name == "xinputp")
    cells = [kit_line(subcircuits, "trim_dac", lambda e, bit=bit: e.name == f"xpc{bit}") for bit in range(model.SAR_BITS)]
    v = point
    lines = []
    for prefix, (device, drop) in loads.items():
        lines.append(f"VDROP{prefix} NDROP{prefix} 0 dc {drop:.9g}")
        for index in range(ARRAY):
            lines += [f"V{prefix}{index} NDROP{prefix} N{prefix}{index} dc 0",
                      f"X{prefix}{index} N{prefix}{index} 0 0 {device[0]} {device[1]}"]

    # NFETS, SOURCE AT GROUND
    nfets = {"sw": (switch, v["logp"] - v["drain"], v["ifp"] - v["drain"], -v["drain"]),
             "gm": (gm, v["rfgp"] - v["tail"], v["drain"] - v["tail"], -v["tail"]),
             "cm": (pair, comparator["vgs"], comparator["vds"], comparator["vbs"])}
    for kind, (device, vgs, vds, vbs) in nfets.items():
        lines += [f"VG{kind} NG{kind} 0 dc {vgs:.9g}", f"VD{kind} ND{kind} 0 dc {vds:.9g}", f"VB{kind} NB{kind} 0 dc {vbs:.9g}"]
        for index in range(ARRAY):
            lines += [f"V{kind}{index} ND{kind} N{kind}{index} dc 0",
                      f"X{kind}{index} N{kind}{index} NG{kind} 0 NB{kind} {device[0]} {device[1]}"]

    # DAC CELLS, SOURCE AT GROUND
    lines += [f"VGDAC NGDAC 0 dc {v['ibdac'] - vdd:.9g}", f"VDDAC NDDAC 0 dc {v['ifp'] - vdd:.9g}"]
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

def convert_deck(models, name, lo_amp):
    return f"""Wignull whole mixer converting -30 dBm at {RF_HZ / 1e9:.4g} GHz, code zero
{models}
.include {ROOT}/benches/include/sources.spice
.include {ROOT}/benches/include/harness.spice
.include {ROOT}/benches/include/code_zero.spice
.param mode_low = {frozen.mode_low()}

XLO LOP LON lo_drive amp={lo_amp:.9g}
XRF RFP RFN rf_drive dbm=-30 freq={RF_HZ:.10g}
RCLK CLK 0 50

* the mixer deck's solver settings, for the same steps
.options reltol=1e-4 klu
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 10p {CONVERT_S[1] * 1e9:g}n 0 10p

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


def converted_gain(path):
    """Differential IF over RF port amplitude (V/V) of the whole-mixer comparison run."""
    names = ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)")
    record = wrdata.read(path, names)
    time = record["time"]
    if_amplitude, _, _ = measure.sine_fit(time, record["v(ifp)"] - record["v(ifn)"], IF_HZ, *CONVERT_S, cycles_needed=0.5)
    rf_amplitude, _, _ = measure.sine_fit(time, record["v(rfp)"] - record["v(rfn)"], RF_HZ, *CONVERT_S)
    return if_amplitude / rf_amplitude


# BLOCK RECORDS
# A model parameter read from the whole mixer that it is then compared with could never miss, so
# every transient record that a parameter comes from must have been written by a block deck.

def is_whole_mixer(deck):
    """True for a deck that instantiates the whole wignull and runs a transient."""
    lines = netlist.logical_lines(deck)
    instantiates = any(re.match(r"^x\S*\s.*\swignull$", line.split("$")[0].strip().lower()) for line in lines)
    transient = any(re.match(r"^\.?tran\s", line.strip().lower()) for line in lines)
    return instantiates and transient


def block_record(path, names):
    """A wrdata record for a model parameter, refused when its deck is a run of the whole mixer."""
    path = Path(path)
    deck = path.with_suffix(".sp")
    if not deck.is_file():
        raise BenchError(f"{path} has no deck beside it, so it cannot be shown to come from a block run")
    if is_whole_mixer(deck.read_text()):
        raise BenchError(f"{path} comes from a whole-mixer run, which a model parameter must never be read from")
    return wrdata.read(path, names)


def transimpedance(path, current):
    """Differential IF at the switching IF over the injected RF current (ohm), and the gm drain
    voltage at the RF over it, from the quad's switching run."""
    record = block_record(path, ("v(ifp)", "v(ifn)", "v(gmdp)", "v(gmdn)"))
    time = record["time"]
    if_amplitude, _, _ = measure.sine_fit(time, record["v(ifp)"] - record["v(ifn)"], SWITCH_IF_HZ, *SWITCH_S)
    drain, _, _ = measure.sine_fit(time, record["v(gmdp)"] - record["v(gmdn)"], LO_HZ + SWITCH_IF_HZ, *SWITCH_S)
    return if_amplitude / current, drain / current


def flicker_transfer(path):
    """IF DC moved per volt of DC on SW1's gate with the LO running, from the step run."""
    record = block_record(path, ("v(ifp)", "v(ifn)"))
    time = record["time"]
    levels = [measure.cycle_average(time, record["v(ifp)"] - record["v(ifn)"], 1 / LO_HZ, start,
                                    round((stop - start) * LO_HZ)) for start, stop in FLICKER_S]
    return (levels[0] - levels[1]) / (2 * FLICKER_V)


def integrating_bias(path):
    """Vgs, Vds and Vbs of the comparator's input pair halfway through its integration.

    Once the clock rises, the pair's drains fall from the precharge level until the latch nfets,
    whose gates sit at that level, take over about one threshold lower. The bias is read where a
    drain has fallen by INTEGRATED_V, half of that.
    """
    record = block_record(path, ("v(xdut.gatep)", "v(xdut.drainp)", "v(xdut.tail)"))
    time = record["time"]
    start = np.searchsorted(time, SENSE_EDGE_S)
    precharge = float(record["v(xdut.drainp)"][start])
    instant = measure.crossing(time[start:], record["v(xdut.drainp)"][start:], precharge - INTEGRATED_V, rising=False)
    gate, drain, tail = (float(np.interp(instant, time, record[name])) for name in
                         ("v(xdut.gatep)", "v(xdut.drainp)", "v(xdut.tail)"))
    return {"vgs": gate - tail, "vds": drain - tail, "vbs": -tail, "instant": instant - SENSE_EDGE_S}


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


def over_phases(found, kind, name, where):
    """One printed value of each LO phase's section, as an array in phase order."""
    return np.array([value(section(found, kind, index), name, where) for index in range(PHASES)])


def run(deck, folder, name):
    return frozen.run(deck, folder, name, SPICE_INIT)


def main():
    text = models_header()
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    models, _ = frozen.header(corner, ROOT / "circuits")
    roles = frozen.core_roles(text)
    blocks = split_core(text)
    wignull = (ROOT / "circuits" / "wignull.spice").read_text()

    # LO AT THE GATES
    # lo_amp from `--at lo_amp=...` for the recorded LO sweep, else the benches' own
    lo_amp = float(os.environ["SIGNOFF_LO_AMP"]) if os.environ.get("SIGNOFF_LO_AMP") else frozen.lo_amplitude()
    lo_log = run(frozen.bench("Wignull LO gate amplitude", models, frozen.lo_control()), folder, "lo")
    gate_amp = lo_amp * abs(value(section(noise.sections(lo_log), "lo", 0), "gate_over_pin", "the LO run"))
    swings = [gate_amp * math.sin(2 * math.pi * index / PHASES) for index in range(PHASES)]
    full = int(np.argmax(swings))

    # FROZEN-LO PHASES OF THE WHOLE CIRCUIT
    # noise and the gm pair's odd terms
    gate_phases = [index * PHASES // (4 * frozen.GATE_PHASES) for index in range(frozen.GATE_PHASES)]
    deck = frozen.bench("Wignull frozen-LO phases", models, phase_control(swings, gate_phases), fixture=RF_FREEZE)
    phase_log = run(deck, folder, "phases")
    found = noise.sections(phase_log)
    drain_v = float(np.mean(over_phases(found, "op", "v(xdut.gmdp)", "the phase run")))

    # GM PAIR BLOCK
    top = top_lines(wignull, "gilbert_core_gm", moved={"XCORE": {"GMDP": "DP", "GMDN": "DN"}}, drop={"XTRIM", "XSENSE"})
    gm_log = run(gm_deck(models, blocks, top, drain_v), folder, "gm")
    gm_values = section(noise.sections(gm_log), "gm", 0)
    port_to_gate = abs(value(gm_values, "port_to_gate", "the gm run"))
    port_over_emf = abs(value(gm_values, "port_over_emf", "the gm run"))
    transconductance = abs(value(gm_values, "transconductance", "the gm run"))
    common, differential = ([value(gm_values, f"{mode}{position}", "the gm run") for position in range(len(OUTPUT_HZ))]
                            for mode in ("common", "differential"))
    gm = {"current": value(gm_values, "gm_current", "the gm run"),
          "common": model.admittance_network(*common, OUTPUT_HZ[1]),
          "bridge": model.admittance_network(*((dm - cm) / 2 for dm, cm in zip(differential, common)), OUTPUT_HZ[1])}
    if not (gm["common"][2] > 0 and gm["common"][2] + 2 * gm["bridge"][2] > 0):
        raise BenchError(f"the gm pair's drains show no positive capacitance: {gm}")
    point = {"tail": value(gm_values, "v(tail)", "the gm run"), "rfgp": value(gm_values, "v(rfgp)", "the gm run"), "drain": drain_v}
    bleed = value(gm_values, "bleed", "the gm run")

    # QUAD BLOCK, LO FROZEN
    top = top_lines(wignull, "gilbert_core_quad", extra=("LOGPSW1",))
    codes = [(0, 0)] + [(0, 1 << bit) for bit in range(model.SAR_BITS)] + [(1, 1 << (model.SAR_BITS - 1))]
    subcircuits, _ = netlist.parse(text)
    if "gilbert_core" not in subcircuits:
        raise BenchError("no gilbert_core subcircuit in the netlist")
    core_ports = subcircuits["gilbert_core"].ports
    quad_log = run(quad_frozen_deck(models, blocks, top, load_nets(wignull, core_ports), point, gm, swings, codes, vdd), folder,
                   "quad_frozen")
    quad = noise.sections(quad_log)
    levels = over_phases(quad, "frozen", "level", "the frozen quad run")
    stepped = over_phases(quad, "frozen", "stepped", "the frozen quad run")
    frozen_transfer = float(np.mean(stepped - levels) / FLICKER_V)
    at_full = section(quad, "frozen", full)
    point |= {"ifp": value(at_full, "v(ifp)", "the frozen quad run"), "logp": value(at_full, "v(logp)", "the frozen quad run"),
              "ibdac": value(at_full, "v(ibdac)", "the frozen quad run"), "lswp": value(at_full, "v(lswp)", "the frozen quad run")}
    common_mode = float(np.mean(over_phases(quad, "frozen", "v(ifp)", "the frozen quad run")))
    load_values = section(quad, "load", full)
    load_if, load_switch = (value(load_values, f"load{position}", "the IF load run") for position in range(2))

    shifts = []
    for index in DAC_PHASES:
        values = section(quad, "dac", index)
        level = [value(values, f"code{position}", "the DAC run") for position in range(len(codes))]
        shifts.append(np.array(level[1:]) - level[0])
    shifts = np.mean(shifts, axis=0)
    steps = np.abs(shifts[:model.SAR_BITS])
    if not np.all(steps > 0) or np.sign(shifts[-1]) == np.sign(shifts[model.SAR_BITS - 1]):
        raise BenchError("the DAC steps are zero or the sign bit does not reverse the MSB")

    # QUAD BLOCK, LO RUNNING
    current = transconductance * port_to_gate * port_over_emf * measure.available_emf(SWITCH_RF_DBM, model.SOURCE_OHM)
    run(quad_transient_deck("Wignull quad block switching an RF current", "switching", models, blocks, top, point, gm,
                            lo_amp, switch_sources(gm, current), SWITCH_S[1]), folder, "switching")
    switch_ohm, drain_ohm = transimpedance(folder / "switching.txt", current)
    eta = model.switching_efficiency(switch_ohm, load_switch)
    dc_only = f"IGMP GMDP 0 dc {gm['current']:.9g}\nIGMN GMDN 0 dc {gm['current']:.9g}\n"
    run(quad_transient_deck("Wignull quad block with a DC step on one switch gate", "flicker", models, blocks, top,
                            point, gm, lo_amp, dc_only, FLICKER_S[-1][1], flicker_step()), folder, "flicker")
    dynamic_transfer = flicker_transfer(folder / "flicker.txt")
    flicker_gain = model.flicker_ratio(dynamic_transfer, frozen_transfer)

    # CONVERSION GAIN
    gain = model.conversion_gain(port_to_gate, transconductance, eta, load_if)
    gain_db = model.db(gain)

    # NOISE
    # The frozen phases give the RF path a lower switching gain than the quad's transient, so the
    # noise that passes the quad as the signal does is scaled to the block-run gain, and the
    # switches' flicker to their transfer with the LO running.
    estimate_frozen, _, classes, _ = frozen.estimate(lo_log, phase_log, temperature, PHASES, gate_phases, roles)
    rf_scale = (gain_db - estimate_frozen.gain_db)
    estimate, _, classes, _ = frozen.estimate(lo_log, phase_log, temperature, PHASES, gate_phases, roles,
                                              rf_scale=10 ** (rf_scale / 10), switch_flicker_scale=flicker_gain**2)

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
    iip3_gate = model.mixer_iip3_amplitude(np.array(b1), np.array(b3))
    iip3 = model.available_dbm(iip3_gate, port_to_gate, port_over_emf)

    # COMPARATOR AT ITS OWN OPERATING POINT
    run(sense_deck(models, common_mode), folder, "sense")
    comparator = integrating_bias(folder / "sense.txt")

    # MISMATCH
    load_resistors = load_kinds(subcircuits, point, vdd)
    array_log = run(mismatch_deck(subcircuits, load_resistors, point, comparator, vdd), folder, "mismatch")
    arrays = noise.sections(array_log)
    nominal, nudged = section(arrays, "array", 0), section(arrays, "array", 1)
    load_currents, load_sigmas = [], []
    for prefix in load_resistors:
        currents = array_currents(nominal, prefix, ARRAY)
        load_currents.append(float(np.mean(currents)))
        load_sigmas.append(float(np.std(currents, ddof=1) / np.mean(currents)))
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
    # A switch's threshold error moves the IF as a DC step on its gate does with the LO running.
    gains = over_phases(found, "gain", "gate_to_if", "the phase run")
    rising = [index % PHASES for index in range(-PHASES // 4, PHASES // 4 + 1)]
    axis = gains[full] / abs(gains[full])
    steering = np.array([(gains[index] / axis).real for index in rising]) / abs(gains[full])
    swing = 2 * np.array([swings[index] for index in rising])
    slope = model.mean_slope(swing, steering, 2 * gate_amp)
    loads, quad_sigma, gm_pair = model.offset_sigmas(load_currents, load_if, load_sigmas, abs(dynamic_transfer),
                                                     switch_sigma, transconductance, gm_sigma, slope)
    offset_sigma = model.total_sigma(loads, quad_sigma, gm_pair)

    # CALIBRATION YIELD
    limit = residual_limit()
    cal_yield, worst = model.calibration_yield(offset_sigma, comparator_sigma, steps, np.array(step_sigmas),
                                               limit, YIELD_DRAWS, YIELD_SEED)

    # TRANSISTORS
    run(convert_deck(models, "convert", lo_amp), folder, "convert")
    transistor = model.db(converted_gain(folder / "convert.txt"))

    mode = "low-current mode" if frozen.mode_low() else "high mode"
    print(f"model at {corner}, {mode}: block runs with the Gilbert core extracted, {PHASES} frozen LO phases for noise and IIP3")
    print(f"LO {1e3 * lo_amp:.0f} mV per side at the pins, {1e3 * gate_amp:.1f} mV at the gates")
    print("gate resistance (estimate) per RF and LO gate node: "
          + " and ".join(f"{float(ohms):g}" for ohms in re.findall(r"^\.param gate_ohm_(?:rf|lo) = (\S+)", wignull, re.M)) + " ohm")
    print()
    print("| parameter | value |")
    print("|---|---|")
    for name, figure in (("RF port to gm gates at 2.401 GHz", f"{port_to_gate:.4f}"),
                         ("gm pair transconductance, drains held, differential", f"{1e3 * transconductance:.2f} mS"),
                         ("gm pair output, common mode per side: G, C and R behind a DC block",
                          f"{1e6 * gm['common'][0]:.1f} uS, {1e15 * gm['common'][2]:.1f} fF, {gm['common'][1]:.0f} ohm"),
                         ("gm pair output, between the drains: G, C and R behind a DC block",
                          f"{1e6 * gm['bridge'][0]:.1f} uS, {1e15 * gm['bridge'][2]:.1f} fF, {gm['bridge'][1]:.0f} ohm"),
                         ("gm drain impedance in the switching run, differential", f"{drain_ohm:.1f} ohm"),
                         ("quad transimpedance at 20 MHz IF", f"{switch_ohm:.1f} ohm"),
                         ("switching efficiency with the RF loss", f"{eta:.4f}"),
                         ("IF load, load nodes to pins, differential half, at 1 and 20 MHz", f"{load_if:.1f} and {load_switch:.1f} ohm"),
                         ("gm pair and bleed currents", f"{1e3 * gm['current']:.3f} and {1e3 * bleed:.3f} mA"),
                         ("one switch gate to IF, frozen and LO running", f"{frozen_transfer:.4f} and {dynamic_transfer:.4f}"),
                         ("switch flicker transfer over the frozen estimate", f"{flicker_gain:.3f}"),
                         ("RF path gain over the frozen estimate", f"{rf_scale:+.2f} dB"),
                         ("mean steering slope <s'>", f"{slope:.3f} 1/V"),
                         ("gm pair IIP3 at the gates", f"{1e3 * iip3_gate:.1f} mV peak"),
                         ("comparator pair bias while integrating", f"Vgs {comparator['vgs']:.3f}, Vds {comparator['vds']:.3f}, "
                                                                    f"Vbs {comparator['vbs']:.3f} V"),
                         ("load resistor currents and sigmas, each kind that conducts",
                          ", ".join(f"{1e6 * current:.0f} uA {100 * sigma:.3f} %" for current, sigma in zip(load_currents, load_sigmas))),
                         ("switch and gm device threshold sigma", f"{1e3 * switch_sigma:.3f} and {1e3 * gm_sigma:.3f} mV"),
                         ("comparator input pair offset sigma", f"{1e3 * comparator_sigma:.3f} mV"),
                         ("DAC steps, LSB to MSB", ", ".join(f"{1e3 * step:.3f}" for step in steps) + " mV"),
                         ("DAC step sigmas, LSB to MSB", ", ".join(f"{100 * sigma:.2f}" for sigma in step_sigmas) + " %"),
                         ("offset sigma from loads, quad and gm pair", f"{1e3 * loads:.3f}, {1e3 * quad_sigma:.3f} and {1e3 * gm_pair:.5f} mV")):
        print(f"| {name} | {figure} |")
    print()
    frozen.tables(estimate, classes, roles)
    print(f"gain_db = {gain_db:.3f}")
    print(f"transistor_gain_db = {transistor:.3f}")
    print(f"gain_error_db = {model.gain_error(gain_db, transistor):.3f}")
    print(f"iip3_dbm = {iip3:.2f}")
    print(f"nf_ssb_frozen_db = {estimate_frozen.nf_ssb_db:.2f}")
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
