#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py   1 MHz baseband tone through the model
# ------------------------------------------------------------------------------

import sys

import numpy

import blocks
import model
import ngrun
from measure import MeasureError

TONE = 1e6
SAMPLES = 4900
RF_EMF = 10e-3


def read_record(path, samples=SAMPLES):
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    try:
        values = numpy.array([float(line) for line in path.read_text().split()])
    except ValueError:
        raise MeasureError(f"{path.name} holds a line that is not a number") from None
    if len(values) != samples:
        raise MeasureError(f"{path.name} holds {len(values)} of {samples} samples")
    return values


def tone_figures(values, sample_rate, tone):
    """Fundamental in dBV and largest spur in dBc of a coherent record, DC left out."""
    bins = numpy.abs(numpy.fft.rfft(values)) / len(values) * 2
    fundamental = round(tone * len(values) / sample_rate)
    if abs(tone * len(values) / sample_rate - fundamental) > 1e-6:
        raise MeasureError("the tone is not coherent with the record")
    others = numpy.delete(bins, [0, fundamental])
    spur = int(numpy.argmax(others))
    spur_bin = spur + (1 if spur < fundamental - 1 else 2)
    return {"fundamental_dbv": 20 * numpy.log10(bins[fundamental]),
            "spur_dbc": 20 * numpy.log10(max(others[spur], 1e-300) / bins[fundamental]),
            "spur_mhz": spur_bin * sample_rate / len(values) / 1e6}, bins


def plot(path, bins, sample_rate, figures):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequencies = numpy.arange(len(bins)) * sample_rate / (2 * (len(bins) - 1)) / 1e6
    level = 20 * numpy.log10(numpy.maximum(bins, 1e-15))
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequencies[1:], level[1:], linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("OUTP - OUTN (dBV)")
    axes.set_title(f"1 MHz tone, model, fundamental {figures['fundamental_dbv']:.1f} dBV", fontsize=9)
    axes.set_ylim(-200, 0)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    setting = ngrun.Setting()
    parameters, _ = blocks.signal_path(setting)
    record = setting.folder / "spectrum.txt"
    found = model.icarus(setting.folder, "spectrum", dict(parameters, RF_EMF=RF_EMF, F_TONE=TONE, RECORD=record))
    rate, = ngrun.need(found, "sample_rate_mhz")
    figures, bins = tone_figures(read_record(record), rate * 1e6, TONE)
    plot(setting.folder / "spectrum.png", bins, rate * 1e6, figures)
    print("note: the model is linear and noiseless in time, so the largest spur is its numerical floor")
    print(f"fundamental_dbv = {figures['fundamental_dbv']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.1f}")
    print(f"spur_mhz = {figures['spur_mhz']:.3f}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
