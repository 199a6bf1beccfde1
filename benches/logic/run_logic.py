#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/logic"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
VIEWS = {"rtl": "RTL", "netlist": "routed netlist"}
RESULTS = {
    "cal_sar_tb": r"^cal_sar_tb: (\d+) failures in (\d+) calibrations$",
    "reset_tb": r"^reset_tb: (\d+) unknown output bits in (\d+) samples$",
}


class BenchError(Exception):
    pass


def simulate(work, testbench, view, design, defines=()):
    name = f"{testbench} on the {VIEWS[view]}"
    image = work / f"{testbench}_{view}.vvp"
    log = work / f"{testbench}_{view}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", *defines, "-s", testbench, "-o", str(image), *map(str, design), str(BENCH / f"{testbench}.sv")],
        capture_output=True, text=True,
    )
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compile_run.stdout}{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log.write_text(run.stdout + run.stderr)
    found = re.search(RESULTS[testbench], run.stdout, re.M)
    if run.returncode != 0 or not found:
        raise BenchError(f"{name} ended with status {run.returncode} and no result line ({log})")
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{name}: {line}")
    print(found[0].replace(testbench, name, 1))
    return int(found[1])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl = [ROOT / "rtl/cal_sar.sv"]

    # RTL
    failures = simulate(work, "cal_sar_tb", "rtl", rtl)
    unknowns = simulate(work, "reset_tb", "rtl", rtl)

    # GATE NETLIST
    # The whole flow is run, not only synthesis, so that the netlist under test holds what the flow
    # adds after synthesis (port buffers, hold buffers, the clock tree and tie cells). It takes
    # about a minute here, and it writes into this bench's own folder.
    flow_log = work / "flow.log"
    with open(flow_log, "w") as output:
        status = subprocess.run(
            [sys.executable, str(ROOT / "flow/run_flow.py")],
            stdout=output, stderr=subprocess.STDOUT, env=dict(os.environ, SIGNOFF_DIR=str(work)),
        ).returncode
    netlist = work / "orfs/results/sky130hd/cal_sar/base/6_final.v"
    if status != 0 or not netlist.is_file():
        raise BenchError(f"the flow gave no gate netlist (status {status}, {flow_log})")
    gates = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", netlist]
    failures += simulate(work, "cal_sar_tb", "netlist", gates, GATE_DEFINES)
    unknowns += simulate(work, "reset_tb", "netlist", gates, GATE_DEFINES)

    # FIGURES
    # Both count the RTL and the routed netlist together.
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
