"""Operating-point table of the core and bias devices at one corner, LO at rest and frozen at its peak."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import noise_estimate as bench
from wignull import corners, netlist, noise

ROOT = bench.ROOT
PARAMETERS = ("id", "vgs", "vds", "vth", "vdsat", "gm", "gds")
BLOCKS = ("xdut.xcore.", "xdut.xbias.", "xdut.xinput.", "xdut.xtrim.xpref", "xdut.xtrim.xpc", "xdut.xloadsw.xsw")
TRIODE_MARGIN = 0.0  # V of Vds over Vdsat below which a device counts as in triode
NEAR_MARGIN = 0.05  # V, flagged as near triode

# DEVICES LEFT OUT OF THE SATURATION CHECK
# the start-up path idles with its sense device in triode and its injector off, and the mode
# logic and switches sit at a rail or pass no current
MODE_SWITCH = "mode logic or switch, at a rail or passing no current"
NOT_SATURATED = {
    "xdut.xbias.xstartpull": "start-up pull-up, a few uA in triode",
    "xdut.xbias.xstartsense": "start-up sense, holds NSTART at ground in triode",
    "xdut.xbias.xstartinj": "start-up injector, off in normal operation",
    "xdut.xloadsw.xswp": "load switch, in triode by design",
    "xdut.xloadsw.xswn": "load switch, in triode by design",
    **{f"xdut.xbias.{name}": MODE_SWITCH for name in ("xmoden", "xmodep", "xlown", "xlowp", "xcnpassn", "xcnpassp",
                                                      "xcnoff", "xblpassn", "xblpassp", "xbloff")},
}
OFF_IN_LOW_MODE = {f"xdut.xbias.{name}": "off in the low-current mode"
                   for name in ("xmtailcb", "xmtailbb", "xmtailbb2", "xpblpb", "xpblnb")}


def devices(circuits):
    paths = [circuits / f"{cell}.spice" for cell in bench.CELLS]
    paths.append(ROOT / "benches" / "include" / "sources.spice")
    subcircuits, top = netlist.read(paths, (ROOT / "benches" / "include" / "harness.spice").read_text())
    found = [device for device in netlist.flatten(subcircuits, top)
             if device.element.is_mosfet and device.path.startswith(BLOCKS)]
    if not found:
        raise noise.NoiseError("no core or bias transistors found in the netlist")
    return found


def probe(device, parameter):
    return f"@m.{device.path}.m{device.element.model}[{parameter}]"


def control(found, swing):
    lines = []
    for state, value in (("rest", 0.0), ("peak", swing)):
        lines += [f"alter vfrzp dc = {value:.9g}", f"alter vfrzn dc = {-value:.9g}", "op",
                  f"echo \"@@ {state} 0\"",
                  "print v(xdut.tail) v(xdut.gmdp) v(xdut.gmdn) v(ifp) v(ifn) v(xdut.logp) v(xdut.rfgp) v(xdut.vbp) v(xdut.xbias.vcn)"]
        for device in found:
            lines.append("print " + " ".join(probe(device, parameter) for parameter in PARAMETERS))
    return "\n".join(lines)


def rows(section, found, skipped=NOT_SATURATED):
    table = []
    for device in found:
        try:
            values = {parameter: section[probe(device, parameter)] for parameter in PARAMETERS}
        except KeyError as error:
            raise noise.NoiseError(f"{device.path}: {error.args[0]} not printed") from None
        pfet = "pfet" in device.element.model
        headroom = abs(values["vds"]) - abs(values["vdsat"])
        overdrive = (-1 if pfet else 1) * (values["vgs"] - values["vth"])
        if device.path in skipped:
            flag = "-"
        elif headroom < TRIODE_MARGIN:
            flag = "TRIODE"
        elif headroom < NEAR_MARGIN:
            flag = "near"
        else:
            flag = ""
        gain = values["gm"] / values["gds"] if values["gds"] > 0 else math.inf
        table.append((device.path.removeprefix("xdut."), 1e6 * abs(values["id"]), abs(values["vgs"]), overdrive,
                      abs(values["vds"]), abs(values["vdsat"]), headroom, gain, flag))
    return table


def report(found, sections, corner, description, mode=0):
    skipped = NOT_SATURATED | (OFF_IN_LOW_MODE if mode else {})
    print(f"operating points at {corner} ({description}), {'low-current' if mode else 'high'} mode, schematic")
    flagged = []
    for state, title in (("rest", "LO at rest (pins at 0 V through 50 ohm)"), ("peak", "LO frozen at its positive peak")):
        section = sections[(state, 0)]
        print()
        print(f"## {title}")
        nodes = ", ".join(f"{name[2:-1]} {value:.3f}" for name, value in section.items() if name.startswith("v("))
        print(f"nodes (V): {nodes}")
        print()
        print("| device | Id (uA) | |Vgs| (V) | Vgs-Vth (V) | |Vds| (V) | |Vdsat| (V) | Vds-Vdsat (V) | gm/gds | flag |")
        print("|---|---|---|---|---|---|---|---|---|")
        for path, current, vgs, overdrive, vds, vdsat, headroom, gain, flag in rows(section, found, skipped):
            print(f"| {path} | {current:.1f} | {vgs:.3f} | {overdrive:+.3f} | {vds:.3f} | {vdsat:.3f} | {headroom:+.3f} | {gain:.1f} | {flag} |")
            if flag in ("TRIODE", "near"):
                flagged.append(f"{state} {path} {flag} ({headroom * 1e3:+.0f} mV)")
    print()
    for path, reason in skipped.items():
        print(f"not checked: {path.removeprefix('xdut.')}, {reason}")
    print(f"flagged = {len(flagged)}")
    for line in flagged:
        print(f"  {line}")
    return len([line for line in flagged if "TRIODE" in line])


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits")
    parser.add_argument("--mode-low", type=int, choices=(0, 1), default=0, help="1 for the low-current mode")
    options = parser.parse_args(arguments)
    out = options.out or ROOT / "build" / "op" / options.corner

    models, _ = bench.header(options.corner, options.circuits)
    found = devices(options.circuits)
    mode = options.mode_low
    lo_log = bench.run(bench.bench("Wignull LO gate amplitude", models, bench.lo_control(), mode=mode), out, "lo")
    swing = bench.lo_amplitude() * abs(noise.sections(lo_log)[("lo", 0)]["gate_over_pin"])
    log = bench.run(bench.bench("Wignull operating points", models, control(found, swing), mode=mode), out, "op")
    report(found, noise.sections(log), options.corner, corners.find(options.corner).describe(), mode)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (noise.NoiseError, corners.CornerError, netlist.NetlistError) as error:
        print(f"op_table: {error}", file=sys.stderr)
        sys.exit(1)
