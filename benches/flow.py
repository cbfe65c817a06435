#!/usr/bin/env python3
"""Test-mode counter through the stock OpenROAD flow, timed routed at both corners."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

RESULTS = "results/ihp-sg13g2/ishwake_test/base"
LOGS = "logs/ihp-sg13g2/ishwake_test/base"
CONFIG = pathlib.Path("flow/config.mk")
LIBERTY = {
    "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def route_violations(log):
    """Violations left by the detailed router, from its last count in the log."""
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router did not finish")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    return int(counts[-1])


def worst_slack(report, check):
    """Worst slack in ns from report_worst_slack, check being 'max' or 'min'."""
    found = re.findall(rf"^worst slack {check} (\S+)\s*$", report, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one worst {check} slack, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"worst {check} slack is not a number: {found[0]}")
    return float(found[0])


def derate_percent(report):
    """Smallest derate on the late and early paths, cells and nets apart, in percent."""
    ratios = {}
    pattern = rf"^derate (late|early) cell {NUMBER} net {NUMBER}\s*$"
    for label, cell, net in re.findall(pattern, report, re.MULTILINE):
        if label in ratios:
            raise FlowError(f"{label} derate printed twice")
        ratios[label] = (float(cell), float(net))
    if set(ratios) != {"late", "early"}:
        raise FlowError("late and early derates were not both read back")

    margins = [ratio - 1.0 for ratio in ratios["late"]]
    margins += [1.0 - ratio for ratio in ratios["early"]]
    return 100.0 * min(margins)


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log_path}")
    return log_path.read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            print(f"flow: {tool} is missing", file=sys.stderr)
            return 1

    if not os.environ.get("SIGNOFF_DIR"):
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # A fresh build, so that no figure comes from an earlier run.
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    timing = work / "timing"
    timing.mkdir(parents=True)
    platform = pathlib.Path(flow_home, "platforms/ihp-sg13g2")
    environment = dict(os.environ, FLOW_RESULTS=str(work / RESULTS), TIMING_DIR=str(timing))

    try:
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
             f"WORK_HOME={work}", "NUM_CORES=1", "route"], work / "flow.log")
        violations = route_violations((work / LOGS / "5_2_route.log").read_text())

        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             "flow/extract.tcl"], timing / "extract.log", environment)

        figures = {"route_violations": violations}
        derates = []
        for corner, liberty in LIBERTY.items():
            environment["TIMING_LIBERTY"] = str(platform / liberty)
            report = run(["sta", "-no_init", "-no_splash", "-exit", "flow/timing.tcl"],
                         timing / f"{corner}.log", environment)
            derates.append(derate_percent(report))
            figures[f"setup_slack_{corner}_ns"] = worst_slack(report, "max")
            figures[f"hold_slack_{corner}_ns"] = worst_slack(report, "min")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {used.ru_utime + used.ru_stime:.0f} CPU s", file=sys.stderr)

    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_pct = {min(derates):.1f}")
    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
