#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_post.py   loop crossover and phase margin from double injection, and the
#                OTA's gain in its TIA loading
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import sys

import measure
from measure import MeasureError

# the ota_loop deck's sweeps: voltage and current injection, feedback factor, unloaded ratio
TIA_FILES = ("tia_tv", "tia_ti", "tia_beta", "unloaded")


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


def ota_gain(folder):
    """(|T|, beta, A_loaded, A_unloaded) at the lowest frequency of the TIA loop's sweep.

    T is the double-injection loop gain and beta = v(op,on) / v(outp,outn) the
    feedback factor from the break to the OTA's inputs, so the OTA's gain into
    Rf and the mixer's output is |T| / beta. The ratio v(aop,aon) / v(op,on) on
    the OTA's side of the break holds the drop across the OTA's own output
    resistance, so it is the OTA's gain at its own outputs, unloaded.
    """
    sweeps = {name: read_complex(folder / f"{name}.dat") for name in TIA_FILES}
    start = sweeps["tia_tv"][0][0]
    for name, (frequencies, _) in sweeps.items():
        if frequencies[0] != start:
            raise MeasureError(f"{name}.dat starts at {frequencies[0]:g} Hz, tia_tv.dat at {start:g} Hz")
    tv, ti, beta, unloaded = (sweeps[name][1][0] for name in TIA_FILES)
    loop_gain = measure.middlebrook(tv, ti)
    if loop_gain.real <= 0:
        raise MeasureError(f"the TIA loop gain at {start:g} Hz is not positive: {loop_gain:g}")
    if not 0 < abs(beta) < 1:
        raise MeasureError(f"the feedback factor at {start:g} Hz is {abs(beta):g}, outside 0 to 1")
    return abs(loop_gain), abs(beta), abs(loop_gain) / abs(beta), abs(unloaded)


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
        loop_gain, beta, loaded, unloaded = ota_gain(folder)
        print(f"loop_gain_db = {20 * math.log10(loop_gain):.3f}")
        print(f"feedback_factor = {beta:.4f}")
        print(f"gain_db = {20 * math.log10(loaded):.3f}")
        print(f"gain_unloaded_db = {20 * math.log10(unloaded):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
