#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RESULTS = Path("results/ihp-sg13g2/huitone_count/base")
LOGS = Path("logs/ihp-sg13g2/huitone_count/base")
REPORTS = Path("reports/ihp-sg13g2/huitone_count/base")
DRC_METRIC = "detailedroute__route__drc_errors"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_violations(drc_report, route_metrics):
    """Violations after detailed routing, from the report and the router's own metric, which must agree."""
    listed = len(re.findall(r"(?m)^violation type:", read_text(drc_report)))
    try:
        metrics = json.loads(read_text(route_metrics))
    except json.JSONDecodeError as error:
        raise FlowError(f"{route_metrics} is not JSON: {error}") from None
    counted = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise FlowError(f"{route_metrics} has no integer {DRC_METRIC}")
    if counted != listed:
        raise FlowError(f"{drc_report} lists {listed} violations, the router counted {counted}")
    return counted


def slacks(timing_text):
    """{(check, corner): slack in ns} from the report script's lines, each exactly once."""
    found = {}
    for check, corner, value in re.findall(rf"(?m)^(\w+)_slack_ns (\w+) = (\S+)$", timing_text):
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{check} slack at {corner} is not a number: {value}")
        if (check, corner) in found:
            raise FlowError(f"{check} slack at {corner} is reported twice")
        found[(check, corner)] = float(value)
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return found


def net_load(timing_text, net="divclk"):
    """Pin and wire capacitance of a net in fF, the larger of a range, from report_net in pF."""
    block = re.search(rf"(?ms)^Net {net}\n(.*?)(?:\n\n|\Z)", timing_text)
    if not block:
        raise FlowError(f"no report of net {net}")
    load = {}
    for kind in ("Pin", "Wire"):
        match = re.search(rf"(?m)^ {kind} capacitance: ({NUMBER})(?:-({NUMBER}))?$", block[1])
        if not match:
            raise FlowError(f"no {kind.lower()} capacitance for net {net}")
        load[kind.lower()] = 1e3 * float(match[2] or match[1])
    return load


def figures(work):
    work = Path(work)
    timing = read_text(work / "timing.txt")
    found = slacks(timing)
    load = net_load(timing)
    result = {
        "route_violations": route_violations(work / REPORTS / "5_route_drc.rpt", work / LOGS / "5_2_route.json"),
        "setup_slack_ns": min(found[("setup", corner)] for corner in CORNERS),
        "hold_slack_ns": min(found[("hold", corner)] for corner in CORNERS),
    }
    for (check, corner), value in sorted(found.items()):
        result[f"{check}_slack_{corner}_ns"] = value
    result["divclk_pin_ff"] = load["pin"]
    result["divclk_wire_ff"] = load["wire"]
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", help="flow folder; default $SIGNOFF_DIR/flow, else build/flow")
    parser.add_argument("--read-only", action="store_true", help="read the reports of a flow already run")
    options = parser.parse_args()

    work = options.work
    if work is None:
        base = os.environ.get("SIGNOFF_DIR")
        work = os.path.join(base, "flow") if base else str(ROOT / "build" / "flow")

    if not options.read_only:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), work], cwd=ROOT)
        if run.returncode != 0:
            print(f"flow_bench: the flow failed (exit {run.returncode})", file=sys.stderr)
            return 1

    try:
        result = figures(work)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
