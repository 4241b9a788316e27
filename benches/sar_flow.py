#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sar_flow.py   SAR trim logic through ORFS, routed slack and violations
# ------------------------------------------------------------------------------

import contextlib
import json
import math
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING_SCRIPT = FLOW / "final_timing.tcl"

CORNERS = ("slow", "fast")
DEFAULT_CORES = 2
# A clean run took under 3 minutes on two cores. The budgets add up to less
# than the bench's 30 minutes in signoff, because signoff's time-out kills only
# the bench's own process group and each tool here runs in a group of its own.
SETTINGS_SECONDS = 2 * 60
FLOW_SECONDS = 22 * 60
TIMING_SECONDS = 2 * 60
# beyond this OpenSTA is reporting its infinity, so no path was timed
LARGEST_SLACK_NS = 1e3

# CTS balances its tree with dummy loads whose outputs drive no net, so they
# are the only drivers allowed to lack parasitics
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")
ERROR_LINE = re.compile(r"(?m)^(\[ERROR [^\]]*\].*|Error:.*|ERROR:.*)$")
WARNING_LINE = re.compile(r"(?m)^(\[WARNING [^\]]*\].*|Warning:.*)$")


# ==============================================================================
# Report reading
# ==============================================================================

def read_report(path, what, empty_ok=False):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{what} was not written ({path})")
    text = path.read_text(errors="replace")
    if not empty_ok and not text.strip():
        raise MeasureError(f"{what} is empty ({path})")
    return text


def make_variables(text, names):
    """{name: value} from the lines of the flow's print-NAME targets."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z][A-Z0-9_]*): (.*)$", line)
        if match:
            found[match[1]] = match[2].strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise MeasureError(f"the flow's configuration does not set {', '.join(missing)}")
    return {name: found[name] for name in names}


def single(text, pattern, what):
    hits = re.findall(pattern, text, re.MULTILINE)
    if len(hits) != 1:
        raise MeasureError(f"the timing log holds {len(hits)} lines of {what}, not one")
    return hits[0]


def whole(word, what):
    if not re.fullmatch(r"\d+", word):
        raise MeasureError(f"{what} is not a count: {word!r}")
    return int(word)


def real(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {word!r}")
    return value


def slack(word, what):
    value = real(word, what)
    if abs(value) >= LARGEST_SLACK_NS:
        raise MeasureError(f"{what} is {word} ns, so no path was timed")
    return value


def unannotated(text):
    """Drivers without parasitics other than the tree's dummy loads; any partial one counts too."""
    match = re.search(r"(?m)^Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", text)
    if not match:
        raise MeasureError("the timing log lacks the parasitic annotation report")
    pins = match[2].split()
    if int(match[1]) != len(pins):
        raise MeasureError(f"the annotation report counts {match[1]} unannotated drivers but lists {len(pins)}")
    partial = whole(single(text, r"^Found (\S+) partially unannotated drivers\.", "partial annotation"), "partially unannotated drivers")
    return [pin for pin in pins if not DUMMY_LOAD.match(pin)], partial


def timing_log(text, corner):
    """Figures of one run of final_timing.tcl."""
    errors = ERROR_LINE.findall(text)
    if errors:
        raise MeasureError(f"the timing run at {corner} failed: {errors[0].strip()}")
    # a port name that matches nothing only warns, and drops its constraint
    warnings = WARNING_LINE.findall(text)
    if warnings:
        raise MeasureError(f"the timing run at {corner} warned: {warnings[0].strip()}")
    logged = single(text, r"^timing corner (\S+)\s*$", "the corner")
    if logged != corner:
        raise MeasureError(f"the timing log is of corner {logged}, not {corner}")
    bare, partial = unannotated(text)
    if bare or partial:
        raise MeasureError(f"{len(bare) + partial} drivers at {corner} lack parasitics, such as {(bare or ['a partial one'])[0]}")
    if single(text, r"^check_setup (\S+)\s*$", "check_setup") != "1":
        raise MeasureError(f"check_setup at {corner} found unconstrained or unclocked paths")
    return {
        "setup": slack(single(text, r"^worst slack max (\S+)\s*$", "setup slack"), "setup slack"),
        "hold": slack(single(text, r"^worst slack min (\S+)\s*$", "hold slack"), "hold slack"),
        "antenna_nets": whole(single(text, r"^\[INFO ANT-0002\] Found (\S+) net violations\.", "antenna nets"), "antenna nets"),
        "antenna_pins": whole(single(text, r"^\[INFO ANT-0001\] Found (\S+) pin violations\.", "antenna pins"), "antenna pins"),
        "cells": whole(single(text, r"^cells (\S+)\s*$", "the cell count"), "cell count"),
        "core_area_um2": real(single(text, r"^core_area_um2 (\S+)\s*$", "the core area"), "core area"),
    }


def route_drc(text):
    """Entries in the detailed router's DRC report; an empty report is a clean route."""
    entries = re.findall(r"(?m)^violation type:", text)
    if not entries and text.strip():
        raise MeasureError("the route's DRC report is neither empty nor a list of violations")
    return len(entries)


def route_metric(text):
    """The detailed router's own count of violations left, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"the route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasureError(f"the route metrics hold no DRC count: {count!r}")
    return count


def worst(figures):
    """(lowest value, its corner) of {corner: value}."""
    if not figures:
        raise MeasureError("no corner was timed")
    corner = min(figures, key=lambda name: figures[name])
    return figures[corner], corner


# ==============================================================================
# Runs
# ==============================================================================

RUNNING = set()


def stop(number, _frame):
    for group in list(RUNNING):
        with contextlib.suppress(ProcessLookupError):
            os.killpg(group, signal.SIGKILL)
    print(f"sar_flow: stopped by signal {number}", file=sys.stderr)
    os._exit(128 + number)


def run(command, folder, log, seconds, what, environment=None):
    """Run one tool with its output in log; a failure or a time-out raises. Returns the log text."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        RUNNING.add(process.pid)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            code = None
        finally:
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            RUNNING.discard(process.pid)
    if code is None:
        raise MeasureError(f"{what} ran past {seconds / 60:.0f} minutes (see {log})")
    text = log.read_text(errors="replace")
    if code:
        errors = ERROR_LINE.findall(text)
        raise MeasureError(f"{what} failed with exit code {code}: {errors[0].strip() if errors else 'no error line'} (see {log})")
    return text


def cores():
    word = os.environ.get("SAR_FLOW_CORES", "").strip()
    if not word:
        return DEFAULT_CORES
    if not re.fullmatch(r"[1-9]\d*", word):
        raise MeasureError(f"SAR_FLOW_CORES must be a positive whole number, not {word!r}")
    return int(word)


def setting():
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise MeasureError("SIGNOFF_DIR is unset: give the bench a run folder outside the sources")
    flow_home = os.environ.get("FLOW_HOME", "").strip()
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise MeasureError(f"FLOW_HOME does not hold the ORFS Makefile: {flow_home!r}")
    missing = [tool for tool in ("make", "yosys", "openroad") if not shutil.which(tool)]
    if missing:
        raise MeasureError(f"not installed: {', '.join(missing)}")
    for path in (CONFIG, SDC, TIMING_SCRIPT):
        if not path.is_file():
            raise MeasureError(f"{path.relative_to(ROOT)} is missing")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder, pathlib.Path(flow_home).resolve()


def main(arguments):
    if arguments:
        raise MeasureError(f"unknown arguments {arguments}")
    start = time.monotonic()
    folder, flow_home = setting()
    count = cores()

    # A run always starts from an empty work folder, because make would take
    # an older run's results as up to date.
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()

    # yosys's ABC hangs on a long TMPDIR
    environment = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={count}"]

    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = run(make + ["-s"] + [f"print-{name}" for name in names], work, folder / "variables.log", SETTINGS_SECONDS,
                  "reading the flow's settings", environment)
    variables = make_variables(printed, names)
    if variables["CORNERS"].split() != list(CORNERS):
        raise MeasureError(f"the flow's CORNERS are {variables['CORNERS']!r}, not {' '.join(CORNERS)}")
    results = pathlib.Path(variables["RESULTS_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])

    # ==========================================================================
    # Flow
    # ==========================================================================

    run(make, work, folder / "flow.log", FLOW_SECONDS, "the flow", environment)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"the flow wrote no {name} (see {folder / 'flow.log'})")

    drc = route_drc(read_report(reports / "5_route_drc.rpt", "the route's DRC report", empty_ok=True))
    drc_metric = route_metric(read_report(logs / "5_2_route.json", "the route metrics"))
    if drc != drc_metric:
        raise MeasureError(f"the route's DRC report lists {drc} violations, its metrics {drc_metric}")

    # ==========================================================================
    # Timing, one Liberty corner at a time
    # ==========================================================================

    figures = {}
    for corner in CORNERS:
        timing = dict(environment, TIMING_CORNER=corner, TIMING_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"],
                      TIMING_RESULTS=str(results), TIMING_REPORTS=str(folder), TIMING_SDC=str(SDC))
        log = folder / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", str(TIMING_SCRIPT)], work, log, TIMING_SECONDS,
            f"the timing run at {corner}", timing)
        figures[corner] = timing_log(read_report(log, f"the timing log at {corner}"), corner)

    setup, _ = worst({corner: found["setup"] for corner, found in figures.items()})
    hold, _ = worst({corner: found["hold"] for corner, found in figures.items()})
    antenna_nets = max(found["antenna_nets"] for found in figures.values())
    antenna_pins = max(found["antenna_pins"] for found in figures.values())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("note: timing reads 6_final.odb and the flow's single SPEF extraction at each Liberty corner, "
          "with a 5% derate late and early")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna_nets}")
    for corner, found in figures.items():
        print(f"setup_slack_{corner}_ns = {found['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"cells = {figures[CORNERS[0]]['cells']}")
    print(f"core_area_um2 = {figures[CORNERS[0]]['core_area_um2']:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(number, stop)
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
