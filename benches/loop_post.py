#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_post.py   loop crossover and phase margin from double injection
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import sys

import measure
from measure import MeasureError


def read_complex(path):
    """(frequencies, values) of an ngspice wrdata file of one complex vector."""
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    frequencies, values = [], []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise MeasureError(f"{path.name} line {number}: expected frequency, real and imaginary parts")
        try:
            frequency, real, imaginary = map(float, words)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number") from None
        frequencies.append(frequency)
        values.append(complex(real, imaginary))
    if not values:
        raise MeasureError(f"{path.name} is empty")
    return frequencies, values


def loop(folder, name):
    frequencies, tv = read_complex(folder / f"{name}_tv.dat")
    again, ti = read_complex(folder / f"{name}_ti.dat")
    if again != frequencies:
        raise MeasureError(f"{name}: the two injections were swept at different frequencies")
    return measure.loop_margin(frequencies, [measure.middlebrook(v, i) for v, i in zip(tv, ti)])


def main(arguments):
    bare = "--bare" in arguments
    names = [argument for argument in arguments if argument != "--bare"]
    if not names:
        raise MeasureError("name the loops to read, such as tia, or load and ota")
    if bare and len(names) > 1:
        raise MeasureError("--bare prints one loop's figures without a prefix, so it takes one name")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".")
    for name in names:
        crossing, margin = loop(folder, name)
        prefix = "" if bare or name == "tia" else f"{name}_"
        print(f"{prefix}crossover_mhz = {crossing / 1e6:.4f}")
        print(f"{prefix}phase_margin_deg = {margin:.3f}")
    if "tia" in names:
        frequencies, gain = read_complex(folder / "gain.dat")
        print(f"gain_db = {20 * math.log10(abs(gain[0])):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
