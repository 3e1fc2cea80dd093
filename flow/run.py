#!/usr/bin/env python3
# ============================================================================
# run.py   stock OpenROAD flow on the counters
# ============================================================================

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
THREADS = 2


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    work.mkdir(parents=True, exist_ok=True)
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"ALNAIR_ROOT={ROOT}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow stopped:\n" + "\n".join(tail))


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        figures[name] = float(value)
    return figures


def route_violations(path):
    metrics = json.loads(path.read_text())
    keys = ("detailedroute__route__drc_errors",
            "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"{path.name} lacks {', '.join(missing)}")
    return sum(int(metrics[key]) for key in keys)


def leakage_nw(path):
    """Total leakage of each corner from the flow's final power report."""
    text = path.read_text()
    start = text.find("finish report_power")
    if start < 0:
        raise FlowError(f"{path.name} has no power report")
    leakage = {}
    corner = None
    for line in text[start:].splitlines():
        found = re.match(r"Corner: (\w+)", line)
        if found:
            corner = found.group(1)
        elif line.startswith("Total") and corner:
            leakage[corner] = float(line.split()[3]) * 1e9
            corner = None
    if set(leakage) != {"slow", "fast"}:
        raise FlowError(f"{path.name} gives leakage for {sorted(leakage)}")
    return leakage


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    run_flow(work)

    design = Path("ihp-sg13g2", "counters", "base")
    reports = work / "reports" / design
    logs = work / "logs" / design
    figures = read_figures(reports / "figures.txt")
    leakage = leakage_nw(reports / "6_finish.rpt")

    print(f"setup_slack_ns = {min(figures['setup_slack_slow_ns'], figures['setup_slack_fast_ns']):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_slow_ns'], figures['hold_slack_fast_ns']):.4f}")
    print(f"route_violations = {route_violations(logs / '5_2_route.json')}")
    print(f"mc_delay_ns = {figures['mc_delay_ns']:.4f}")
    print(f"leakage_slow_nw = {leakage['slow']:.1f}")
    print(f"leakage_fast_nw = {leakage['fast']:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {(usage.ru_utime + usage.ru_stime) / 60:.2f} min")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
