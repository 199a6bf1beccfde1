#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def last_number(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no line for {what}")
    return int(found[-1])


def run_orfs(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set or holds no Makefile")
    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={FLOW}/config.mk",
        f"WORK_HOME={work}",
        "FLOW_VARIANT=base",
        f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}",
        "finish",
        "drc",
    ]
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped with status {status}:\n" + "\n".join(tail))


def flow_violations(work):
    logs = work / "logs/sky130hd/cal_sar/base"
    reports = work / "reports/sky130hd/cal_sar/base"
    route_log = (logs / "5_2_route.log").read_text(errors="replace")
    counts = {}

    # ROUTING DRC
    # The router's last iteration and its report file are both read, and the larger count stands.
    drc_log = last_number(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log, "the router's violations")
    drc_report = (reports / "5_route_drc.rpt").read_text(errors="replace")
    counts["routing DRC"] = max(drc_log, len(re.findall(r"(?m)^\s*violation type", drc_report)))

    # KLAYOUT DRC OF THE FLOW'S GDS
    drc_database = (reports / "6_drc.lyrdb").read_text(errors="replace")
    if "<report-database>" not in drc_database:
        raise FlowError("6_drc.lyrdb is not a KLayout report database")
    counts["KLayout DRC"] = len(re.findall(r"<item>", drc_database))

    # ANTENNA
    counts["antenna nets"] = last_number(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log, "antenna nets")
    counts["antenna pins"] = last_number(r"\[INFO ANT-0001\] Found (\d+) pin violations", route_log, "antenna pins")

    # FLOW METRICS
    metrics = json.loads((logs / "6_report.json").read_text())
    for key, name in [
        ("finish__timing__drv__max_slew", "max slew"),
        ("finish__timing__drv__max_cap", "max capacitance"),
        ("finish__timing__drv__max_fanout", "max fanout"),
        ("finish__timing__drv__setup_violation_count", "setup"),
        ("finish__timing__drv__hold_violation_count", "hold"),
        ("finish__flow__errors__count", "errors"),
    ]:
        if key not in metrics:
            raise FlowError(f"6_report.json has no {key}")
        counts[f"flow {name}"] = int(metrics[key])
    return counts


def corner_timing(work, corner, library):
    results = work / "results/sky130hd/cal_sar/base"
    environment = dict(
        os.environ,
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(FLOW / "constraint.sdc"),
        FLOW_LIB=str(library),
    )
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIB"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    report = work / f"sta_{corner}.log"
    process = subprocess.run(
        ["openroad", "-exit", "-no_splash", str(FLOW / "corner_sta.tcl")],
        env=environment, capture_output=True, text=True,
    )
    report.write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner stopped with status {process.returncode} ({report})")
    text = process.stdout
    # A warning here is most often an SDC name that matches nothing, so it fails the run.
    if re.search(r"(?m)^\[?(ERROR|Error|WARNING|Warning)", text + process.stderr):
        raise FlowError(f"OpenSTA at the {corner} corner reported an error or a warning ({report})")

    block = re.search(r"check_setup begin\n(.*?)check_setup end", text, re.S)
    if not block:
        raise FlowError(f"no constraint check at the {corner} corner")
    figures = {"unconstrained or unclocked": len([line for line in block[1].splitlines() if line.strip()])}
    for name in ("setup_slack", "hold_slack", "max_slew_violations", "max_capacitance_violations", "cells", "area_um2"):
        found = re.search(rf"(?m)^{name} (\S+)$", text)
        if not found:
            raise FlowError(f"no {name} at the {corner} corner")
        figures[name] = float(found[1])
    if max(abs(figures["setup_slack"]), abs(figures["hold_slack"])) > 1e6:
        raise FlowError(f"no timed path at the {corner} corner")
    return figures


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    run_orfs(work, work / "flow.log")
    counts = flow_violations(work)

    # TIMING, ONE CORNER A SESSION
    corners = {corner: corner_timing(work, corner, library) for corner, library in CORNER_LIBS.items()}
    for corner, figures in corners.items():
        print(f"{corner}: setup slack {figures['setup_slack']:.3f} ns, hold slack {figures['hold_slack']:.3f} ns")
        for name in ("max_slew_violations", "max_capacitance_violations", "unconstrained or unclocked"):
            counts[f"{corner} {name.replace('_', ' ')}"] = int(figures[name])

    for name, count in counts.items():
        print(f"{name}: {count}")
    slow = corners["slow"]
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {min(figures['setup_slack'] for figures in corners.values()):.3f}")
    print(f"hold_slack_ns = {min(figures['hold_slack'] for figures in corners.values()):.3f}")
    print(f"cells = {int(slow['cells'])}")
    print(f"area_um2 = {slow['area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, json.JSONDecodeError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
