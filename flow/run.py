#!/usr/bin/env python3
# Sequencer through the stock OpenROAD flow

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import reports

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")


def say(text):
    print(f"flow: {text}", flush=True)


def fail(text):
    say(f"failed, {text}")
    sys.exit(1)


def make_command(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]


def flow_variables(make, names):
    done = subprocess.run([*make, "-s", *(f"print-{name}" for name in names)], capture_output=True, text=True)
    found = dict(line.split(": ", 1) for line in done.stdout.splitlines() if ": " in line)
    if done.returncode or not all(found.get(name) for name in names):
        fail(f"make could not print {', '.join(names)}")
    return found


def run_logged(command, log, env=None):
    with open(log, "a") as stream:
        stream.write(f"$ {' '.join(map(str, command))}\n")
        stream.flush()
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode


def tail(log, lines=15):
    for line in Path(log).read_text(errors="replace").splitlines()[-lines:]:
        say(f"| {line}")


def run_stages(make, work):
    log = work / "flow.log"
    for stage in STAGES:
        start = time.monotonic()
        say(f"{stage} ...")
        if run_logged([*make, stage], log):
            tail(log)
            fail(f"stage {stage}, see {log}")
        say(f"{stage} done in {time.monotonic() - start:.0f} s")


def run_openroad(script, log, settings):
    env = os.environ | settings
    if run_logged(["openroad", "-exit", "-no_init", FLOW / script], log, env):
        tail(log)
        fail(f"{script}, see {log}")


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer through ORFS and print its figures")
    parser.add_argument("work", nargs="?", default=ROOT / "build" / "flow" / "run", type=Path)
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    work = args.work.resolve()
    make = make_command(work, args.cores)
    begun = time.monotonic()

    # start from an empty run folder
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.log"):
        old.unlink()
    say(f"run folder {work}")

    # run the stock flow
    paths = flow_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    run_stages(make, work)

    # time each corner alone on the final layout
    timing_logs = {}
    for corner in CORNERS:
        say(f"timing at the {corner} corner")
        timing_logs[corner] = work / f"timing_{corner}.log"
        run_openroad("timing.tcl", timing_logs[corner], {
            "FLOW_LIBERTY": paths[f"{corner.upper()}_LIB_FILES"],
            "FLOW_RESULTS": paths["RESULTS_DIR"],
            "FLOW_SDC": str(FLOW / "lf_sequencer.sdc")})

    # check antennas
    say("antenna check")
    antenna_log = work / "antennas.log"
    run_openroad("antennas.tcl", antenna_log, {
        "FLOW_RESULTS": paths["RESULTS_DIR"],
        "FLOW_ANTENNA_REPORT": str(work / "antennas.rpt")})

    # read the reports
    try:
        found = reports.figures(
            Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt",
            Path(paths["LOG_DIR"]) / "5_2_route.log",
            antenna_log,
            timing_logs)
    except reports.ReportError as error:
        fail(str(error))
    say(f"finished in {time.monotonic() - begun:.0f} s")
    print(f"violations = {found['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {found[f'slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    main()
