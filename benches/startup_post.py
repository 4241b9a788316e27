#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py   settling time and final common mode after power-up
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import measure
from measure import MeasureError
from ngrun import transient_seconds

NODES = ["cm_in", "cm_out", "vcm", "load_cmg", "ota_cmg"]
TARGET = 0.63
BAND = 10e-3
CM_TOLERANCE = 30e-3
CHOP_PERIOD = 16 / 1.96e9
RAMP_END = 1e-6
SETTLED_RECORD = 1e-6


def read_columns(path, names):
    """wrdata of the named vectors: times and {name: values}."""
    times, columns = measure.read_columns(path, len(names))
    return times, dict(zip(names, columns))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("SIGNOFF_VDD is unset")
    target = TARGET * float(vdd)
    times, columns = read_columns(folder / "startup.dat", NODES)
    error = max(abs(measure.final_mean(times, columns[name], CHOP_PERIOD) - target) for name in ("cm_in", "cm_out"))
    print(f"cm_error_mv = {error * 1e3:.3f}")
    if error > CM_TOLERANCE:
        raise MeasureError(f"the channel came up {error * 1e3:.0f} mV away from 0.63 VDD, so it is not settled at all")
    settle = measure.settle_time(times, columns, BAND, CHOP_PERIOD)
    if times[-1] - times[0] - settle < SETTLED_RECORD:
        raise MeasureError(f"settled only {settle * 1e6:.2f} us into a {(times[-1] - times[0]) * 1e6:.2f} us record, "
                           f"which leaves less than {SETTLED_RECORD * 1e6:.1f} us to show it stays settled")
    final = measure.final_mean(times, columns["cm_in"], CHOP_PERIOD)
    excursion = max(abs(value - final) for time, value in zip(times, columns["cm_in"]) if time >= RAMP_END)
    print(f"cm_excursion_mv = {excursion * 1e3:.2f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError("run.log, the deck's output, is missing")
    print(f"tran_cpu_s = {transient_seconds(log.read_text()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
