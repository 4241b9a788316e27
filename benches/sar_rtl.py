#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sar_rtl.py   trim search logic in Verilator and Icarus
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import resource
import sys

import model
from measure import MeasureError

BENCHES = model.ROOT / "benches" / "rtl"
LISTED  = 10                  # failure lines shown from each simulator

# trim tables of the self-check
R_F       = 2.2e3             # ohm
LOOP_GAIN = 1.0e3
STEP_V    = 1.47e-3           # V, output step of the linear table
CARRY     = 1.45              # LSB, step from code 31 to 32

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")


# ==============================================================================
# Printouts
# ==============================================================================

def counts(text, names, listed=None):
    """{name: int} of a testbench's 'name = number' lines.

    Every name in names must be printed exactly once as a whole number of zero
    or more. A line that starts like a figure and holds no number is garbled.
    listed names the count that must equal the number of 'failure:' lines.
    """
    found, failures = {}, 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("failure:"):
            failures += 1
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2].strip()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"garbled line: {line!r}") from None
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the testbench printed no {', '.join(missing)}")
    result = {}
    for name in names:
        value = found[name]
        if not math.isfinite(value) or value != int(value) or value < 0:
            raise MeasureError(f"{name} = {value:g} is not a count")
        result[name] = int(value)
    if listed is not None and result[listed] != failures:
        raise MeasureError(f"{listed} = {result[listed]} against {failures} failure lines")
    return result


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("failure:")]


# Module inlining and loop unrolling are off and the C++ is built at -O0,
# because the ten lanes of the self-check otherwise make 5 MB of C++ and a
# minute of compile for a run of well under a second.
VERILATOR_FLAGS = ("-fno-inline", "--unroll-count", "1", "-MAKEFLAGS", "OPT_FAST=-O0",
                   "-MAKEFLAGS", "OPT_SLOW=-O0", "-MAKEFLAGS", "OPT_GLOBAL=-O0")


# ==============================================================================
# Benches
# ==============================================================================

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("not run by signoff: SIGNOFF_DIR unset")
    folder = pathlib.Path(folder).resolve()
    if not folder.is_dir():
        raise MeasureError(f"the run folder {folder} does not exist")
    return folder


def tables(folder):
    """A linear table and one with a long carry step into code 32, both zero at code 32."""
    transimpedance = R_F * LOOP_GAIN / (1 + LOOP_GAIN)
    lsb = STEP_V / transimpedance
    linear = [(code - 32) * lsb for code in range(64)]
    carry = [(code - 32 - (CARRY - 1 if code < 32 else 0)) * lsb for code in range(64)]
    return {"LINEAR": model.write_table(folder / "linear.txt", linear),
            "CARRY": model.write_table(folder / "carry.txt", carry),
            "LSB": lsb, "R_F": R_F, "T": LOOP_GAIN}


def self_check(folder):
    """Failures and cases of the self-check in each simulator."""
    files = [model.ROOT / "model" / f"{name}.sv" for name in model.MODEL] + [model.SAR, BENCHES / "sar_check.sv"]
    parameters = tables(folder)
    results = {}
    simulators = {"icarus": model.simulate_icarus,
                  "verilator": lambda *arguments: model.simulate_verilator(*arguments, flags=VERILATOR_FLAGS)}
    for name, simulator in simulators.items():
        text = simulator(folder / name, "sar_check", files, parameters)
        results[name] = counts(text, ("failures", "cases"), listed="failures")
        for line in failure_lines(text)[:LISTED]:
            print(f"{name} {line}")
        if results[name]["failures"] > LISTED:
            print(f"note: {results[name]['failures']} failures in {name}, all in {folder / name / 'run.log'}")
    if results["icarus"]["cases"] != results["verilator"]["cases"]:
        raise MeasureError(f"the simulators judged {results['icarus']['cases']} and {results['verilator']['cases']} cases")
    if results["icarus"]["cases"] == 0:
        raise MeasureError("the self-check judged no cases")
    return results


def main():
    folder = run_folder()
    checked = self_check(folder)

    text = model.simulate_icarus(folder / "reset", "sar_reset", [model.SAR, BENCHES / "sar_reset.sv"], {})
    reset = counts(text, ("reset_unknowns", "reset_samples"))
    if reset["reset_samples"] == 0:
        raise MeasureError("the reset test took no samples")

    text = model.simulate_icarus(folder / "holdoff", "sar_holdoff", [model.SAR, BENCHES / "sar_holdoff.sv"], {})
    holdoff = counts(text, ("holdoff_violations", "first_strobe_cycle"), listed="holdoff_violations")
    for line in failure_lines(text):
        print(f"holdoff {line}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {checked['verilator']['failures'] + checked['icarus']['failures'] + holdoff['holdoff_violations']}")
    print(f"failures_verilator = {checked['verilator']['failures']}")
    print(f"failures_icarus = {checked['icarus']['failures']}")
    print(f"cases = {checked['icarus']['cases']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"holdoff_violations = {holdoff['holdoff_violations']}")
    print(f"first_strobe_cycle = {holdoff['first_strobe_cycle']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"sar_rtl: {error}", file=sys.stderr)
        sys.exit(1)
