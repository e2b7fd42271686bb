#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flows" / "logic_flow.mk"
DESIGN = "lane_logic"
PLATFORM = "sky130hd"


class FlowError(Exception):
    pass


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number for {key} (found {value!r})")
    return float(value)


def worst_slack(metrics, kind, path):
    """The worst of the stage's slack over every corner that the flow reported."""
    pattern = re.compile(rf"^finish__timing__{kind}__ws(__corner:\w+)?$")
    keys = [key for key in metrics if pattern.match(key)]
    if f"finish__timing__{kind}__ws" not in keys:
        raise FlowError(f"{path} has no finish__timing__{kind}__ws")
    return min(number(metrics, key, path) for key in keys)


def figures(logs):
    """Setup and hold slack of the finished block and the detailed router's violations."""
    final = logs / "6_report.json"
    route = logs / "5_2_route.json"
    metrics = read_metrics(final)
    routed = read_metrics(route)
    violations = number(routed, "detailedroute__route__drc_errors", route)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{route} gives {violations} violations")
    return {
        "setup_slack_ns": worst_slack(metrics, "setup", final),
        "hold_slack_ns": worst_slack(metrics, "hold", final),
        "route_violations": int(violations),
    }


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, LOGIC_ROOT=str(ROOT))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}, see {work / 'flow.log'}")


def main():
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="the flow's work folder")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    try:
        if not args.reports_only:
            run_flow(work)
        found = figures(work / "logs" / PLATFORM / DESIGN / "base")
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
