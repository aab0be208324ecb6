#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py -- datapath through the OpenROAD flow, slack and violations
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
CORES = 2
DESIGN = "islark_dp"

SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$", re.MULTILINE)
ROUTE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ANTENNA = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", re.MULTILINE)
CELLS = re.compile(r"^\s*Standard cell\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    """A step that failed or a figure that could not be read."""


def run(command, log, **settings):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, **settings)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The last match is taken where a tool repeats a report.
def read_figure(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"no {what} in the tool's output")
    return found[-1]


def read_slacks(text):
    slacks = dict(SLACK.findall(text))
    if set(slacks) != {"max", "min"}:
        raise FlowError("OpenSTA printed no setup or no hold slack")
    return float(slacks["max"]), float(slacks["min"])


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def orfs(flow_home, *targets):
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]


def liberty(flow_home, corner):
    text = run(orfs(flow_home, f"print-{corner.upper()}_LIB_FILES"), WORK / f"{corner}_lib.log")
    match = re.search(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", text, re.MULTILINE)
    if not match or not Path(match.group(1)).is_file():
        raise FlowError(f"no {corner} Liberty file from {CONFIG}")
    return match.group(1)


# Each corner is timed alone, with its own Liberty and the derate of the SDC.
def slacks(results, lib, corner):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(
        f"read_liberty {lib}\n"
        f"read_verilog {results / '6_final.v'}\n"
        f"link_design {DESIGN}\n"
        f"read_sdc {SDC}\n"
        "set_propagated_clock [all_clocks]\n"
        f"read_spef {results / '6_final.spef'}\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
    )
    return read_slacks(run(["sta", "-no_init", "-no_splash", "-exit", str(script)], WORK / f"sta_{corner}.log"))


def final_checks(results):
    script = WORK / "final.tcl"
    script.write_text(
        f"read_db {results / '6_final.odb'}\n"
        "check_antennas\n"
        "report_design_area\n"
        "report_cell_usage\n"
    )
    return run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)],
               WORK / "final.log")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = os.environ["FLOW_HOME"]
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    results = WORK / "results" / "sky130hd" / DESIGN / "base"

    # stock flow
    # abc hangs where TMPDIR is long, so yosys gets /tmp.
    start = time.monotonic()
    run(orfs(flow_home), WORK / "orfs.log", env={**os.environ, "TMPDIR": "/tmp"})
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # slack at each corner
    figures = {}
    for corner in ("slow", "fast"):
        setup, hold = slacks(results, liberty(flow_home, corner), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    # violations
    route_log = WORK / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no {route_log.name}")
    route = int(read_figure(ROUTE, route_log.read_text(errors="replace"), "detailed-route violation count"))
    final = final_checks(results)
    antenna = int(read_figure(ANTENNA, final, "antenna violation count"))
    cells, area = read_figure(CELLS, final, "standard cell count")
    print(f"standard cells: {cells}, {area} um^2")
    print(f"detailed-route violations: {route}, antenna violations: {antenna}")
    figures["route_violations"] = route + antenna

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
