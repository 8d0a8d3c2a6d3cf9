"""Sequencer through the stock OpenROAD flow."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from hopbridge.runcost import command_cpu_s, print_cost

ROOT = Path(__file__).resolve().parent.parent
DESIGN_DIR = ROOT / "flow" / "hb_sequencer"
WORK_DIR = ROOT / "build" / "flow" / "hb_sequencer"
RESULTS_SUBDIR = Path("results") / "ihp-sg13g2" / "hb_sequencer" / "base"
REPORTS_SUBDIR = Path("reports") / "ihp-sg13g2" / "hb_sequencer" / "base"
LOGS_SUBDIR = Path("logs") / "ihp-sg13g2" / "hb_sequencer" / "base"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

# the views that config.mk gives CORNERS
KIT_LIB_DIR = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\bFound (\d+) net violations\b")
SETUP_WARNING = re.compile(r"^Warning: There (is|are) .*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def worst_slack(text, kind):
    """The worst slack in ns that report_worst_slack printed for kind "max" or "min"."""
    values = [value for found, value in WORST_SLACK.findall(text) if found == kind]
    if len(values) != 1:
        raise FlowError(f"expected one worst {kind} slack, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"worst {kind} slack is not a number: {values[0]!r}") from None
    if not math.isfinite(slack):
        raise FlowError(f"worst {kind} slack is {values[0]}: no path was timed")
    return slack


def setup_warnings(text):
    """Lines in which check_setup names unclocked, unconstrained or looped parts."""
    return [match.group(0) for match in SETUP_WARNING.finditer(text)]


def corner_slacks(text):
    """Setup and hold slack of one corner's timing log; fails on anything check_setup names."""
    warnings = setup_warnings(text)
    if warnings:
        raise FlowError("check_setup: " + "; ".join(warnings))
    return worst_slack(text, "max"), worst_slack(text, "min")


def worst_over_corners(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def drc_markers(text):
    """Number of markers in a DRC report of the detailed router; an empty report has none."""
    if not text.strip():
        return 0
    types = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    boxes = sum(1 for line in text.splitlines() if line.strip().startswith("bbox ="))
    if types == 0 or types != boxes:
        raise FlowError(f"DRC report not understood ({types} violation types, {boxes} boxes)")
    return types


def antenna_nets(text):
    """Nets that check_antennas found in violation."""
    counts = ANTENNA_NETS.findall(text)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna net count, found {len(counts)}")
    return int(counts[0])


def router_drc_errors(metrics):
    """The detailed router's own count of violations left, from its metrics."""
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"router metrics have no DRC count: {value!r}")
    return value


def route_violations(final_drc, final_check_log, router_metrics):
    """Violations on the final layout: DRC markers and antenna nets, at least the router's own count."""
    markers = drc_markers(final_drc)
    return max(markers, router_drc_errors(router_metrics)) + antenna_nets(final_check_log)


def run_logged(command, log, env, cwd):
    """Run a command with its output in log; fails with the log's end on a non-zero exit."""
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def flow_env():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)

    # Yosys's abc hangs under a long TMPDIR
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = str(len(os.sched_getaffinity(0)))
    return env


def run_flow(env):
    """Run every stage of the flow afresh in the work folder."""
    if WORK_DIR.exists():
        shutil.rmtree(WORK_DIR)
    WORK_DIR.mkdir(parents=True)
    make = [
        "make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={DESIGN_DIR / 'config.mk'}", f"WORK_HOME={WORK_DIR}",
    ]
    for stage in STAGES:
        start = time.monotonic()
        print(f"seq_flow: {stage} ...", flush=True)
        run_logged(make + [stage], WORK_DIR / f"make_{stage}.log", env, WORK_DIR)
        print(f"seq_flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)


def time_corners(env):
    """Setup and hold slack of the routed block at each corner, one corner to a session."""
    slacks = {}
    for corner, lib in CORNER_LIBS.items():
        corner_env = dict(env)
        corner_env["FLOW_RESULTS"] = str(WORK_DIR / RESULTS_SUBDIR)
        corner_env["FLOW_SDC"] = str(DESIGN_DIR / "constraint.sdc")
        corner_env["CORNER_LIB"] = str(Path(env["PDK_ROOT"]) / KIT_LIB_DIR / lib)
        log = WORK_DIR / f"timing_{corner}.log"
        text = run_logged(["openroad", "-exit", "-no_init", str(DESIGN_DIR / "timing.tcl")], log, corner_env, WORK_DIR)
        slacks[corner] = corner_slacks(text)
        print(f"seq_flow: {corner} corner, setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns",
              flush=True)
    return slacks


def check_layout(env):
    """Route violations of the final layout."""
    check_env = dict(env)
    check_env["FLOW_RESULTS"] = str(WORK_DIR / RESULTS_SUBDIR)
    drc_report = WORK_DIR / "final_drc.rpt"
    check_env["DRC_REPORT"] = str(drc_report)
    log = WORK_DIR / "layout_check.log"
    text = run_logged(["openroad", "-exit", "-no_init", str(DESIGN_DIR / "layout_check.tcl")], log, check_env, WORK_DIR)
    if not drc_report.exists():
        raise FlowError(f"no DRC report at {drc_report}")
    metrics_file = WORK_DIR / LOGS_SUBDIR / "5_2_route.json"
    if not metrics_file.exists():
        raise FlowError(f"no router metrics at {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    violations = route_violations(drc_report.read_text(), text, metrics)
    print(f"seq_flow: final layout checked, {violations} violations", flush=True)
    return violations


def main():
    start = time.monotonic()
    try:
        env = flow_env()
        run_flow(env)
        setup, hold = worst_over_corners(time_corners(env))
        violations = check_layout(env)
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"seq_flow: failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seq_flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
          f"{env['NUM_CORES']} cores", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")

    # report the cost, in CPU time only because the flow runs no simulation with time points
    print_cost(command_cpu_s())
    return 0


if __name__ == "__main__":
    sys.exit(main())
