#!/usr/bin/env python3
"""Sinc3 decimator through the stock OpenROAD flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "decimator" / "config.mk"
DESIGN = "sulcus_sinc3"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2

# The flow's own metric and the per-corner lines are rounded apart.
METRIC_TOLERANCE_NS = 1e-3


class FlowError(RuntimeError):
    pass


def read_period(sdc_text):
    """Period of the one clock in the flow's final SDC."""
    periods = re.findall(r"^\s*create_clock\b.*?-period\s+(\S+)", sdc_text, re.MULTILINE)
    if len(periods) != 1:
        raise FlowError(f"final SDC creates {len(periods)} clocks, expected 1")
    try:
        return float(periods[0])
    except ValueError:
        raise FlowError(f"clock period {periods[0]!r} is no number") from None


def read_corner_slacks(log_text, corners=CORNERS):
    """Worst slack of each corner and check from the final report's log."""
    slacks = {}
    for corner, check, value in re.findall(r"^worst_slack (\S+) (\S+) (\S+)\s*$",
                                           log_text, re.MULTILINE):
        key = (corner, check)
        if key in slacks:
            raise FlowError(f"worst {check} slack of {corner} printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst {check} slack of {corner} is {value!r}") from None
        # OpenSTA gives an unconstrained check a slack of about 1e30
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"worst {check} slack of {corner} is {value}: nothing timed")
        slacks[key] = slack

    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"worst {check} slack of {corner} missing from the final report")
    return slacks


def worst_slack(slacks, check):
    values = [slack for (corner, kind), slack in slacks.items() if kind == check]
    if not values:
        raise FlowError(f"no {check} slack")
    return min(values)


def read_metric(metrics_text, key):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics are no JSON: {error}") from None
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is {value!r}")
    return value


def read_route_violations(metrics_text, drc_report_text):
    """Detailed-router violations, from its metric and its marker report, which must agree."""
    count = read_metric(metrics_text, "detailedroute__route__drc_errors")
    if count != int(count) or count < 0:
        raise FlowError(f"router violation count {count} is no count")
    markers = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if markers != count:
        raise FlowError(f"router metric gives {int(count)} violations, its report {markers}")
    return int(count)


def check_against_metric(worst, metric, check):
    if abs(worst - metric) > METRIC_TOLERANCE_NS:
        raise FlowError(f"worst {check} slack {worst} over the corners differs from "
                        f"the flow's metric {metric}")


def run_flow(flow_home, work):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"]
    log = work / "flow.log"
    print(f"flow: {' '.join(command)}", flush=True)
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True)
        except OSError as error:
            raise FlowError(f"can't run make: {error}") from None
        header = False
        last = ""
        for line in process.stdout:
            stream.write(line)
            # report each step as its elapsed-time table appears, and skip the summary at the end
            if header and line.strip() and line.split()[0] > last:
                last = line.split()[0]
                print(f"flow: {last} done", flush=True)
            header = line.startswith("Log ") and "Elapsed" in line
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"flow exited with {process.returncode}, see {log}")


def read_file(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error}") from None


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = base / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    print(f"flow bench in {work}", flush=True)

    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no flow in {flow_home}")
        run_flow(flow_home, work)

        results = work / "results" / PLATFORM / DESIGN / VARIANT
        logs = work / "logs" / PLATFORM / DESIGN / VARIANT
        reports = work / "reports" / PLATFORM / DESIGN / VARIANT

        period = read_period(read_file(results / "6_final.sdc"))
        slacks = read_corner_slacks(read_file(logs / "6_report.log"))
        for (corner, check), slack in sorted(slacks.items()):
            print(f"flow: {corner} {check} slack {slack:.4f} ns", flush=True)
        setup = worst_slack(slacks, "setup")
        hold = worst_slack(slacks, "hold")
        final_metrics = read_file(logs / "6_report.json")
        check_against_metric(setup, read_metric(final_metrics, "finish__timing__setup__ws"), "setup")
        check_against_metric(hold, read_metric(final_metrics, "finish__timing__hold__ws"), "hold")
        violations = read_route_violations(read_file(logs / "5_2_route.json"),
                                           read_file(reports / "5_route_drc.rpt"))
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"period_ns = {period:g}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
