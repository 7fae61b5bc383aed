#!/usr/bin/env python3

import json
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "selftest" / "config.mk"
RTL = ROOT / "rtl" / "sram_selftest.sv"
TOOLS = ("make", "openroad", "yosys", "klayout")
STAGE_DIRS = ("logs", "objects", "reports", "results")
PLATFORM = "ihp-sg13g2"
NICKNAME = "selftest"
VARIANT = "base"
CORNERS = ("slow", "fast")

# A slack this large is the timer's "no path", never a real figure of a 20 ns design.
UNTIMED_NS = 1000.0
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


# METRICS

def load_metrics(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no metrics file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def worst_slack(metrics, check, path):
    """Worst slack of one check (setup or hold) over the corners, in ns.

    The per-corner figures come from corner_slack.tcl. The flow's own figure over all corners must agree with
    their worst, so that a corner left out of the session cannot pass unseen.
    """
    slacks = [number(metrics, f"finish__timing__{check}__ws__corner:{corner}", path) for corner in CORNERS]
    worst = min(slacks)
    overall = number(metrics, f"finish__timing__{check}__ws", path)
    if abs(worst - overall) > AGREEMENT_NS:
        raise FlowError(
            f"{path}: worst {check} slack of the corners ({worst:g} ns) differs from the flow's ({overall:g} ns)")
    if abs(worst) >= UNTIMED_NS:
        raise FlowError(f"{path}: {check} slack {worst:g} ns, so no path was timed")
    return worst


def read_figures(logs):
    """Routing violations and worst setup and hold slack from the logs folder of one flow run."""
    logs = pathlib.Path(logs)
    route_path = logs / "5_2_route.json"
    route = load_metrics(route_path)
    drc_errors = count(route, "detailedroute__route__drc_errors", route_path)
    antenna_nets = count(route, "detailedroute__antenna__violating__nets", route_path)
    report_path = logs / "6_report.json"
    report = load_metrics(report_path)
    return {
        "route_violations": drc_errors + antenna_nets,
        "setup_slack_ns": worst_slack(report, "setup", report_path),
        "hold_slack_ns": worst_slack(report, "hold", report_path),
    }


def format_figures(figures):
    return "\n".join([
        f"route_violations = {figures['route_violations']}",
        f"setup_slack_ns = {figures['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {figures['hold_slack_ns']:.4f}",
    ])


# FLOW

def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return pathlib.Path(signoff_dir).resolve() / "flow"
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")
    if not RTL.is_file():
        raise FlowError(f"{RTL}: no RTL")

    # A stale run would let make skip steps, so every stage folder starts empty.
    for name in STAGE_DIRS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"selftest_flow: make took {cpu:.0f} s of CPU and {wall:.0f} s of wall time", file=sys.stderr)

    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"make exited with {status}, see {log}:\n" + "\n".join(tail))


def main():
    work = work_home()
    try:
        run_flow(work)
        final_report = work / "reports" / PLATFORM / NICKNAME / VARIANT / "6_finish.rpt"
        if not final_report.is_file():
            raise FlowError(f"{final_report}: no final report")
        figures = read_figures(work / "logs" / PLATFORM / NICKNAME / VARIANT)
    except FlowError as error:
        print(f"selftest_flow: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


def cpu_line():
    """This process's and its waited-for children's CPU time, the figure that benches.runtimes reads."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}"


if __name__ == "__main__":
    try:
        status = main()
    finally:
        print(cpu_line())
    sys.exit(status)
