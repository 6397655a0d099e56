#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.flow_report import (antenna_violations, layout_violations, read_text,  # noqa: E402
                                 route_violations, worst_slack)
from measure.waves import MeasureError  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
WORK = os.path.join(ROOT, "build", "flow")
THREADS = 2


class FlowError(Exception):
    pass


def run(command, log, timeout, env=None):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=WORK, stdout=handle, stderr=subprocess.STDOUT,
                                    env=env, timeout=timeout)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} not found") from None
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} stopped after {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def make_command(flow_home, *targets):
    return ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}", *targets]


def flow_settings(flow_home, names):
    log = os.path.join(WORK, "settings.log")
    run(make_command(flow_home, *[f"print-{name}" for name in names]), log, 120)
    settings = {}
    for line in read_text(log).splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.split()
    for name in names:
        if not settings.get(name):
            raise FlowError(f"the flow has no {name}")
    return settings


def layout_check(settings, gds, report):
    # global density rules hold for a whole die after its fill, not for a block
    command = ["klayout", "-b", "-r", settings["KLAYOUT_DRC_FILE"][0], "-rd", f"in_gds={gds}",
               "-rd", f"report_file={report}", "-rd", "densityRules=false", "-rd", "threads=1"]
    run(command, os.path.join(WORK, "klayout_drc.log"), 1800)
    return layout_violations(read_text(report))


def corner_slack(corner, libraries, results):
    env = dict(os.environ, LIBERTY=" ".join(libraries), NETLIST=os.path.join(results, "6_final.v"),
               SPEF=os.path.join(results, "6_final.spef"), SDC=os.path.join(ROOT, "flow", "constraint.sdc"))
    log = os.path.join(WORK, f"sta_{corner}.log")
    run(["sta", "-exit", "-no_init", "-no_splash", os.path.join(ROOT, "flow", "sta.tcl")], log, 600, env)
    return worst_slack(read_text(log))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")

    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    began = time.monotonic()
    run(make_command(flow_home, "finish"), os.path.join(WORK, "flow.log"), 3600)
    print(f"flow: {time.monotonic() - began:.0f} s to the final layout", file=sys.stderr)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "KLAYOUT_DRC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    settings = flow_settings(flow_home, names)
    results = settings["RESULTS_DIR"][0]
    reports = settings["REPORTS_DIR"][0]

    violations = route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")))
    violations += antenna_violations(read_text(os.path.join(settings["LOG_DIR"][0], "5_2_route.log")))
    violations += layout_check(settings, os.path.join(results, "6_final.gds"),
                               os.path.join(reports, "6_drc_no_density.lyrdb"))

    slow = corner_slack("slow", settings["SLOW_LIB_FILES"], results)
    fast = corner_slack("fast", settings["FAST_LIB_FILES"], results)
    print(f"flow: {time.monotonic() - began:.0f} s in all, logs in {WORK}", file=sys.stderr)

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, MeasureError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
