#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
IDLE_SCRIPT = ROOT / "flow" / "idle_power.tcl"
PLATFORM = "sky130hd"
DESIGN = "sar_sequencer"
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^(\S+) setup_ns (\S+) hold_ns (\S+)$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", re.MULTILINE)

# the idle current is reported at the typical library and its supply
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TYPICAL_VDD = 1.8

# OpenSTA reports a corner with no constrained path as a slack near 1e30
SLACK_LIMIT_NS = 1e6

# a flow that hangs is a failed run, not a slow one
TIMEOUT_S = 3600


class FlowError(Exception):
    pass


def parse_slack(text):
    """Return the worst (setup, hold) slack in ns over the slow and fast corners."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unexpected line in the slack report: {line!r}")
        corner, setup, hold = match.groups()
        if corner in slacks:
            raise FlowError(f"corner {corner} appears twice in the slack report")
        try:
            values = (float(setup), float(hold))
        except ValueError:
            raise FlowError(f"slack of corner {corner} is not a number: {line!r}") from None
        if not all(math.isfinite(value) and abs(value) < SLACK_LIMIT_NS for value in values):
            raise FlowError(f"corner {corner} has no constrained path: {line!r}")
        slacks[corner] = values
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"expected corners {', '.join(CORNERS)} in the slack report, found {', '.join(slacks) or 'none'}")
    setup = min(values[0] for values in slacks.values())
    hold = min(values[1] for values in slacks.values())
    return setup, hold


def count_drc(text):
    """Return the number of violations in the detailed router's DRC report."""
    count = len(DRC_ENTRY.findall(text))
    if count == 0 and text.strip():
        raise FlowError("the DRC report has text but no violation entry")
    return count


def parse_route_metrics(text):
    """Return (DRC violations, nets with antenna violations) from the routing metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"routing metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("routing metrics are not a JSON object")
    counts = []
    for key in (DRC_METRIC, ANTENNA_METRIC):
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise FlowError(f"routing metric {key} is missing or not a count: {value!r}")
        counts.append(value)
    return tuple(counts)


def route_violations(metrics_text, drc_text):
    drc, antenna = parse_route_metrics(metrics_text)
    listed = count_drc(drc_text)
    if listed != drc:
        raise FlowError(f"the router counted {drc} DRC violations but its report lists {listed}")
    return drc + antenna


def parse_power(text):
    """Return the total power in W from an OpenROAD power report."""
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowError(f"expected one total line in the power report, found {len(totals)}")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise FlowError(f"the power report's total is not a number: {totals[0]}") from None
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise FlowError(f"the power report's total is not a power: {totals[0]}")
    # each part is rounded, so the sum may miss the total slightly
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"the power report's total is not the sum of its parts: {totals[0]}")
    return total


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def measure(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    setup, hold = parse_slack(read(reports / "corner_slack.rpt"))
    idle_current = parse_power(read(reports / "idle_power.rpt")) / TYPICAL_VDD
    return violations, setup, hold, idle_current


def run_flow(work, cores):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {flow_home}")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # start clean, so that no report of an earlier run can be read
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # yosys-abc hangs where TMPDIR is long
    environment = dict(os.environ, NUM_CORES=str(cores), TMPDIR="/tmp", WORK_HOME=str(work))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIMEOUT_S} s, see {log_path}") from None
    if result.returncode != 0:
        tail = "\n".join(log_path.read_text().splitlines()[-20:])
        raise FlowError(f"the flow exited with {result.returncode}, see {log_path}\n{tail}")


def run_idle_power(work):
    """Report the routed sequencer's power at rest, with its clock gate closed, at the typical library."""
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not installed")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / TYPICAL_LIB
    if not library.is_file():
        raise FlowError(f"{library} is missing")
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    (reports / "idle_power.rpt").unlink(missing_ok=True)
    environment = dict(os.environ, TYPICAL_LIB=str(library), RESULTS_DIR=str(work / "results" / PLATFORM / DESIGN / "base"),
                       REPORTS_DIR=str(reports))
    log_path = work / "idle_power.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["openroad", "-exit", "-no_init", str(IDLE_SCRIPT)], cwd=work, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the idle power report ran past {TIMEOUT_S} s, see {log_path}") from None
    if result.returncode != 0:
        tail = "\n".join(log_path.read_text().splitlines()[-20:])
        raise FlowError(f"the idle power report exited with {result.returncode}, see {log_path}\n{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer through the OpenROAD flow on sky130hd")
    parser.add_argument("--work", type=Path,
                        help="run folder, default $SIGNOFF_DIR or build/flow")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 on a violation or a negative slack")
    args = parser.parse_args(argv)

    if args.work:
        work = args.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()

    try:
        cores = int(os.environ.get("NUM_CORES") or 1)
        if cores < 1:
            raise ValueError
    except ValueError:
        print("flow could not run: NUM_CORES is not a positive count", file=sys.stderr)
        return 2

    try:
        if not args.reports_only:
            run_flow(work, cores)
            run_idle_power(work)
        violations, setup, hold, idle_current = measure(work)
    except (FlowError, OSError) as error:
        print(f"flow could not run: {error}", file=sys.stderr)
        return 2

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"idle_current_ua = {idle_current * 1e6:.4f}")
    return 1 if args.strict and (violations or setup < 0 or hold < 0) else 0


if __name__ == "__main__":
    sys.exit(main())
