"""SSB noise figure estimate of the whole mixer from frozen-LO .noise runs."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from wignull import corners, netlist, noise

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("wignull", "gilbert_core", "tail_mirror", "input_bias", "load_switch", "trim_dac", "if_filter", "sense_amp")
LO_HZ = 2.4e9
IF_HZ = 1e6
PHASES = 32
HARMONICS = 15  # 32 phases resolve c_0 ... c_15
GATE_PHASES = 4  # gate densities averaged over this many phases of the first quarter cycle
FEED_HENRY = 10  # opens the freezing sources above a few kHz

# DEVICE CLASSES
# first match wins; paths are ngspice's, lower case
CLASS_RULES = (
    (r"^rrf[pn]$", "rf"),
    (r"^xdut\.rgrf[pn]$", "rf"),
    (r"^xdut\.rglo[pn]$", "switch"),
    (r"^xdut\.xinput\.x(rterm|crf|rfeedrf|prf|mrfrep|rrftail|crfcm)", "rf"),
    (r"^rlo[pn]$", "switch"),
    (r"^xdut\.xinput\.", "switch"),
    (r"^xdut\.xcore\.xmsw", "switch"),
    (r"^xdut\.xcore\.xmgm", "before"),
    (r"^xdut\.xbias\.", "before"),
    (r"^xiref\.", "before"),
    (r".", "after"),
)
SOURCE = ("rrfp", "rrfn")

# DEVICE GROUPS
# for the summary by role
GROUP_RULES = (
    (r"^rrf[pn]$", "RF source (100 ohm)"),
    (r"^xdut\.xinput\.xrterm", "RF termination"),
    (r"^xdut\.rg(rf|lo)[pn]$", "gate resistance (estimate)"),
    (r"^xdut\.xinput\.", "input bias and feeds"),
    (r"^rlo[pn]$", "LO source"),
    (r"^xdut\.xcore\.xmsw", "switching quad"),
    (r"^xdut\.xcore\.xmgm", "gm pair"),
    (r"^xdut\.xcore\.xrl", "loads"),
    (r"^xdut\.xbias\.xpbl", "bleed sources"),
    (r"^xdut\.xbias\.xmtail", "tail"),
    (r"^(xdut\.xbias\.|xiref\.)", "bias legs and reference"),
    (r"^xdut\.xloadsw\.", "load switch"),
    (r"^xdut\.xtrim\.", "trim DAC"),
    (r"^xdut\.xfilter\.", "IF filter"),
    (r"^xdut\.xsense\.", "sense amplifier"),
    (r".", "testbench"),
)


def first_match(rules, device):
    return next(value for pattern, value in rules if re.search(pattern, device))


# EXTRACTED CORE
# Magic numbers the core's devices X0, X1 ..., so each takes its class and group from its nets.
CORE_ROLES = (
    ("sky130_fd_pr__nfet", {"rfgp", "rfgn"}, "before", "gm pair"),
    ("sky130_fd_pr__nfet", {"logp", "logn"}, "switch", "switching quad"),
    ("sky130_fd_pr__res", {"ifp", "ifn"}, "after", "loads"),
)


def core_roles(text, prefix="xdut.xcore."):
    """{device path: (class, group)} of an extracted gilbert_core subcircuit in SPICE text."""
    subcircuits, _ = netlist.parse(text)
    core = subcircuits.get("gilbert_core")
    if core is None:
        raise noise.NoiseError("no gilbert_core subcircuit in the netlist")
    roles = {}
    for element in core.elements:
        if not element.is_kit:
            continue
        touched = {element.nodes[1]} if element.is_mosfet else set(element.nodes)
        found = ("after", "core dummies")
        for model, nets, kind, name in CORE_ROLES:
            if element.model.startswith(model) and touched & nets:
                found = (kind, name)
                break
        roles[prefix + element.name] = found
    return roles


def role(device, roles):
    """The role of a device or of the extracted device it lies inside, or None."""
    path = device
    while path:
        if path in roles:
            return roles[path]
        path = path.rpartition(".")[0]
    return None


def device_class(device, roles):
    found = role(device, roles)
    return found[0] if found else first_match(CLASS_RULES, device)


def device_group(device, roles):
    found = role(device, roles)
    return found[1] if found else first_match(GROUP_RULES, device)


KIT_INNER = re.compile(r"^([mr]sky130_fd_pr__\w+|rbody|rhead)$")  # a kit device's own inner elements


def device_of(element):
    """Instance that owns a noise element: a kit device's inner model is folded into its X line,
    and a plain element (the gate resistors in wignull) stands for itself."""
    parts = element.split(".")
    if len(parts) > 1 and parts[-2].startswith("x") and KIT_INNER.match(parts[-1]):
        return ".".join(parts[:-1])
    return element


# DECKS

def header(corner, circuits):
    if "SIGNOFF_HEADER" in os.environ:
        lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                 f".include {ROOT}/circuits/wignull.spice"]
        return "\n".join(lines) + "\n", float(os.environ["SIGNOFF_TEMP"])
    found = corners.find(corner)
    cells = "".join(f".include {circuits.resolve()}/{cell}.spice\n" for cell in CELLS)
    return found.header() + cells, found.temp


def mode_low():
    """The gain mode of a run: 1 for the low-current mode (`--at mode_low=1` under signoff), else 0."""
    text = os.environ.get("SIGNOFF_MODE_LOW") or "0"
    try:
        mode = float(text)
    except ValueError:
        raise noise.NoiseError(f"SIGNOFF_MODE_LOW is {text!r}, not 0 or 1") from None
    if mode not in (0, 1):
        raise noise.NoiseError(f"SIGNOFF_MODE_LOW is {text!r}, not 0 or 1")
    return int(mode)


def bench(title, models, control, code="code_zero", fixture="", mode=None):
    return f"""{title}
{models}
.include {ROOT}/benches/include/sources.spice
.include {ROOT}/benches/include/harness.spice
.param mode_low = {mode_low() if mode is None else mode}
{f".include {ROOT}/benches/include/{code}.spice" if code else ""}
{fixture}
* RF PORT, 100 OHM SOURCE
VRF NRFP NRFN dc 0 ac 1
RRFP NRFP RFP 50
RRFN NRFN RFN 50

* LO PORT, 50 OHM PER SIDE, FROZEN AT THE GATES
* The freezing sources sit across the feeds and reach the gates through {FEED_HENRY} H, so they set
* the DC gate voltages and leave the 1 MHz and RF impedances alone. Equal and opposite offsets
* keep the feeds' currents out of the LO common-mode replica.
VLOP NLOP 0 dc 0 ac 0
VLON NLON 0 dc 0 ac 0
RLOP NLOP LOP 50
RLON NLON LON 50
VFRZP NFRZP xdut.xinput.locm dc 0
LFRZP NFRZP xdut.logp {FEED_HENRY}
VFRZN NFRZN xdut.xinput.locm dc 0
LFRZN NFRZN xdut.logn {FEED_HENRY}
RCLK CLK 0 50

.control
{control}
quit
.endc

.end
"""


def lo_control():
    return f"""alter vrf acmag = 0
alter vlop acmag = 1
alter vlon acmag = 1
alter vlon acphase = 180
op
echo "@@ lo 0"
print v(xdut.xinput.locm) v(xdut.gmdp) v(ifp)
ac lin 1 {LO_HZ:g} {LO_HZ:g}
let gate_over_pin = v(xdut.logp,xdut.logn)/v(lop,lon)
print gate_over_pin"""


def phase_control(swings, gate_phases):
    lines = []
    for index, swing in enumerate(swings):
        lines += [
            f"alter vfrzp dc = {swing:.9g}",
            f"alter vfrzn dc = {-swing:.9g}",
            "op",
            f"echo \"@@ op {index}\"",
            "print v(xdut.logp) v(xdut.logn) v(xdut.gmdp) v(xdut.gmdn) v(ifp) v(ifn)",
            f"ac lin 1 {IF_HZ:g} {IF_HZ:g}",
            f"echo \"@@ gain {index}\"",
            "let gate_to_if = v(ifp,ifn)/v(xdut.rfgp,xdut.rfgn)",
            "let gate_to_drain = v(xdut.gmdp,xdut.gmdn)/v(xdut.rfgp,xdut.rfgn)",
            "print gate_to_if gate_to_drain",
            f"ac lin 1 {LO_HZ + IF_HZ:g} {LO_HZ + IF_HZ:g}",
            "let port_to_gate = v(xdut.rfgp,xdut.rfgn)/v(rfp,rfn)",
            "let gate_to_drain_rf = v(xdut.gmdp,xdut.gmdn)/v(xdut.rfgp,xdut.rfgn)",
            "let port_over_emf = v(rfp,rfn)",
            "print port_to_gate gate_to_drain_rf port_over_emf",
            f"noise v(ifp,ifn) vrf lin 1 {IF_HZ:g} {IF_HZ:g} 1",
        ]
        lines += [f"echo \"@@ if {index}\"", "print all"]
        if index in gate_phases:
            for harmonic in range(HARMONICS + 1):
                frequency = harmonic * LO_HZ + IF_HZ
                lines.append(f"noise v(xdut.rfgp,xdut.rfgn) vrf lin 1 {frequency:.10g} {frequency:.10g} 1")
                lines += [f"echo \"@@ gate{harmonic} {index}\"", "print all", "destroy all"]
        # every analysis keeps its plot, several GB over the phases of an extracted core
        lines.append("destroy all")
    return "\n".join(lines)


def run(deck, folder, name, init=("set num_threads=1",)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in init))
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Too many iterations", log, re.M):
        raise noise.NoiseError(f"ngspice failed on {folder / name}.sp (see {name}.log)")
    return log


# COMBINATION

def densities(section, prefix="onoise"):
    return noise.group(noise.spectra(section, prefix), device_of)


def estimate(lo_log, phase_log, temperature, phases, gate_phases, roles=None, rf_scale=1.0, switch_flicker_scale=1.0):
    lo = noise.sections(lo_log)
    found = noise.sections(phase_log)

    def get(kind, index, frequency=None):
        if (kind, index) not in found:
            raise noise.NoiseError(f"section {kind} {index} missing from the phase run")
        section = found[(kind, index)]
        if frequency is not None and not math.isclose(section.get("frequency", -1.0), frequency, rel_tol=1e-9):
            raise noise.NoiseError(f"section {kind} {index} is not a noise printout at {frequency:g} Hz")
        return section

    gain = np.array([get("gain", index)["gate_to_if"] for index in range(phases)], dtype=complex)
    port_to_gate = np.mean([get("gain", index)["port_to_gate"] for index in range(phases)])

    # RF LOSS AT THE GM DRAINS
    # The switches pass gm_sw times the gm drain voltage to the IF, so the drain voltage at the RF
    # over that at the IF, per volt at the gates, scales the 1 MHz gain down to what an RF signal
    # sees, with the gm drain capacitance taking the rest.
    drain_ratio = np.array([get("gain", index)["gate_to_drain_rf"] / get("gain", index)["gate_to_drain"]
                            for index in range(phases)], dtype=complex)
    rf_gain = gain * drain_ratio
    white, flicker = {}, {}
    for index in range(phases):
        for device, (white_part, flicker_part) in densities(get("if", index, IF_HZ)).items():
            white.setdefault(device, np.zeros(phases))[index] = white_part
            flicker.setdefault(device, np.zeros(phases))[index] = flicker_part
    gate = {}
    for harmonic in range(HARMONICS + 1):
        for index in gate_phases:
            for device, (white_part, flicker_part) in densities(get(f"gate{harmonic}", index, harmonic * LO_HZ + IF_HZ)).items():
                gate.setdefault(device, np.zeros(HARMONICS + 1))[harmonic] += (white_part + flicker_part) / len(gate_phases)
    classes = {device: device_class(device, roles or {}) for device in set(white) | set(gate)}
    result = noise.combine(white, flicker, gain, gate, classes, SOURCE, temperature + 273.15, port_to_gate, rf_gain,
                           rf_scale, switch_flicker_scale)
    return result, lo[("lo", 0)], classes, drain_ratio


def report(result, lo_values, classes, lo_amp, corner, drain_ratio, roles=None):
    print(f"noise estimate at {corner}: {PHASES} frozen LO phases, {HARMONICS} LO harmonics, IF {IF_HZ / 1e6:g} MHz")
    print(f"LO {1e3 * lo_amp:.0f} mV per side at the pins, {1e3 * lo_amp * abs(lo_values['gate_over_pin']):.0f} mV at the gates")
    harmonics = ", ".join(f"{abs(value):.3f}" for value in result.harmonics[:8])
    print(f"gate-to-IF gain harmonics at the RF |c_0| ... |c_7|: {harmonics}")
    loss = -20 * math.log10(np.mean(np.abs(drain_ratio)))
    print(f"RF loss at the gm drains: {loss:.2f} dB on average over the phases")
    print()
    tables(result, classes, roles)
    print(f"gain_db = {result.gain_db:.2f}")
    print(f"output_nv_rthz = {1e9 * math.sqrt(result.output_density):.2f}")
    print(f"nf_ssb_white_db = {result.nf_ssb_white_db:.2f}")
    print(f"nf_ssb_flicker_power_db = {result.nf_ssb_flicker_power_db:.2f}")
    print(f"nf_ssb_db = {result.nf_ssb_db:.2f}")


def tables(result, classes, roles=None):
    """Shares of the output noise by device group and for the largest devices."""
    print("| group | white % | flicker % |")
    print("|---|---|---|")
    groups = {}
    for device, white_share, flicker_share in noise.shares(result):
        name = device_group(device, roles or {})
        previous = groups.get(name, (0.0, 0.0))
        groups[name] = (previous[0] + white_share, previous[1] + flicker_share)
    for name, (white_share, flicker_share) in sorted(groups.items(), key=lambda item: -sum(item[1])):
        print(f"| {name} | {white_share:.1f} | {flicker_share:.1f} |")
    print()
    print("| device | class | white % | flicker % |")
    print("|---|---|---|---|")
    for device, white_share, flicker_share in noise.shares(result)[:12]:
        print(f"| {device} | {classes[device]} | {white_share:.1f} | {flicker_share:.1f} |")
    print()


def lo_amplitude():
    text = (ROOT / "benches" / "include" / "sources.spice").read_text()
    match = re.search(r"^\.param lo_amp\s*=\s*(\S+)", text, re.M)
    if not match:
        raise noise.NoiseError("no .param lo_amp in benches/include/sources.spice")
    return float(match.group(1))


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "noise")))
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits", help="folder of the cells' schematics")
    parser.add_argument("--lo-amp", type=float, help="LO peak per side at the pins (default: lo_amp of the benches)")
    parser.add_argument("--mode-low", type=int, choices=(0, 1), help="1 for the low-current mode (default: SIGNOFF_MODE_LOW, else 0)")
    options = parser.parse_args(arguments)

    models, temperature = header(options.corner, options.circuits)
    lo_amp = options.lo_amp if options.lo_amp is not None else lo_amplitude()
    mode = options.mode_low if options.mode_low is not None else mode_low()
    lo_log = run(bench("Wignull LO gate amplitude", models, lo_control(), mode=mode), options.out, "lo")
    gate_amp = lo_amp * abs(noise.sections(lo_log)[("lo", 0)]["gate_over_pin"])

    swings = [gate_amp * math.sin(2 * math.pi * index / PHASES) for index in range(PHASES)]
    gate_phases = [index * PHASES // (4 * GATE_PHASES) for index in range(GATE_PHASES)]
    control = phase_control(swings, gate_phases)
    phase_log = run(bench("Wignull frozen-LO noise", models, control, mode=mode), options.out, "phases")
    # under signoff the core may be its extraction, whose devices are numbered
    roles = core_roles(Path(os.environ["SIGNOFF_NETLIST"]).read_text()) if "SIGNOFF_NETLIST" in os.environ else {}
    result, lo_values, classes, drain_ratio = estimate(lo_log, phase_log, temperature, PHASES, gate_phases, roles)
    report(result, lo_values, classes, lo_amp, options.corner, drain_ratio, roles)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (noise.NoiseError, corners.CornerError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
