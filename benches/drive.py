#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drive.py   LO and chopper drive into their loads, pin capacitance
# ------------------------------------------------------------------------------

import sys

import blocks
import measure
import ngrun
from measure import MeasureError
from ngrun import TCHOP, TLO

# ==============================================================================
# Run plan
# ==============================================================================

# windows are whole periods at the end of each transient
LO_STOP = 12 * TLO
LO_WINDOW = (LO_STOP - 8 * TLO, LO_STOP)
CHOP_STOP = 3 * TCHOP
CHOP_WINDOW = (CHOP_STOP - 2 * TCHOP, CHOP_STOP)
DIVIDER_STOP = 4 * TCHOP
DIVIDER_WINDOW = (DIVIDER_STOP - 2 * TCHOP, DIVIDER_STOP)
PERIOD_TOLERANCE = 0.01

# step ceilings
# Against 2 ps, a 5 ps ceiling moved the chopper crossing by 0.0007 VDD at tt
# in 40 % of the time. The divider run reports only its duty, which moved by
# 0.006 % at 10 ps, and 2 ps would cost it about 60 s of CPU.
LO_CEILING = 2e-12
CHOP_CEILING = 5e-12
DIVIDER_CEILING = 10e-12

# chopper runs: stop, window, step ceiling
CHOP_RUNS = {"pin":     (CHOP_STOP, CHOP_WINDOW, CHOP_CEILING),
             "divider": (DIVIDER_STOP, DIVIDER_WINDOW, DIVIDER_CEILING)}

CAP_FREQUENCY = 100e6
LO_PINS = ("lip", "lin")
CHOP_PINS = ("cip", "cin", "chsel")


# ==============================================================================
# Waveform arithmetic
# ==============================================================================

def whole_periods(times, a, b, vdd, period):
    """Number of whole periods that the checked record spans."""
    if len(times) < 3:
        raise MeasureError(f"a record of {len(times)} points is too short")
    if len(a) != len(times) or len(b) != len(times):
        raise MeasureError(f"{len(a)} and {len(b)} values against {len(times)} times")
    for name, values in (("time", times), ("first signal", a), ("second signal", b)):
        for value in values:
            measure.finite(value, name)
    if measure.finite(vdd, "VDD") <= 0 or measure.finite(period, "period") <= 0:
        raise MeasureError("VDD and the period must be positive")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times must not fall")
    count = (times[-1] - times[0]) / period
    whole = round(count)
    if whole < 1 or abs(count - whole) > PERIOD_TOLERANCE:
        raise MeasureError(f"the record spans {count:.3f} periods, not a whole number")
    return whole


def crossings(times, a, b, vdd, period):
    """[(time, level, a rising)] of every crossing of a and b, exactly two a period."""
    periods = whole_periods(times, a, b, vdd, period)
    found = []
    for index in range(1, len(times)):
        before, after = a[index - 1] - b[index - 1], a[index] - b[index]
        if (before > 0) != (after > 0):
            share = before / (before - after)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            level = a[index - 1] + share * (a[index] - a[index - 1])
            found.append((time, level, after > 0))
    if len(found) != 2 * periods:
        raise MeasureError(f"{len(found)} crossings in {periods} periods, expected {2 * periods}")
    return found


def lowest_crossing(times, a, b, vdd, period):
    """Lowest level at which a and b cross, over VDD."""
    return min(level for _, level, _ in crossings(times, a, b, vdd, period)) / vdd


def highest_crossing(times, a, b, vdd, period):
    """Highest level at which a and b cross, over VDD."""
    return max(level for _, level, _ in crossings(times, a, b, vdd, period)) / vdd


def time_where(times, conditions):
    """Time over which every condition is positive; each is sampled and taken as linear between samples."""
    total = 0.0
    for index in range(1, len(times)):
        start, end = 0.0, 1.0
        for values in conditions:
            before, after = values[index - 1], values[index]
            if before > 0 and after > 0:
                continue
            if before <= 0 and after <= 0:
                start, end = 1.0, 0.0
                break
            root = before / (before - after)
            if before > 0:
                end = min(end, root)
            else:
                start = max(start, root)
        if end > start:
            total += (end - start) * (times[index] - times[index - 1])
    return total


def duty(times, a, b, vdd, period):
    """Share of the record with a above b."""
    crossings(times, a, b, vdd, period)
    difference = [first - second for first, second in zip(a, b)]
    return time_where(times, [difference]) / (times[-1] - times[0])


def overlap(times, a, b, vdd, period, high=True):
    """Mean time per crossing that a and b are both above VDD/2 (high) or both below it."""
    count = len(crossings(times, a, b, vdd, period))
    sign = 1 if high else -1
    conditions = [[sign * (value - vdd / 2) for value in signal] for signal in (a, b)]
    return time_where(times, conditions) / count


def delay(times, a, b, vdd, period, reference):
    """Mean delay from the reference's rising mid-level crossing to the next crossing where a rises over b."""
    periods = whole_periods(times, a, b, vdd, period)
    if len(reference) != len(times):
        raise MeasureError(f"{len(reference)} reference values against {len(times)} times")
    for value in reference:
        measure.finite(value, "reference")
    rises = [time for time, _, rising in crossings(times, a, b, vdd, period) if rising]
    edges = []
    for index in range(1, len(times)):
        before, after = reference[index - 1] - vdd / 2, reference[index] - vdd / 2
        if before <= 0 < after:
            edges.append(times[index - 1] + before / (before - after) * (times[index] - times[index - 1]))
    if len(edges) != periods:
        raise MeasureError(f"{len(edges)} rising reference edges in {periods} periods")
    delays = []
    for edge in edges:
        later = [time for time in rises if time > edge]
        if later:
            delays.append(later[0] - edge)
    if len(delays) < max(1, periods - 1):
        raise MeasureError(f"only {len(delays)} reference edges are followed by a crossing in the record")
    if max(delays) >= period:
        raise MeasureError(f"a delay of {max(delays) * 1e12:.0f} ps is not shorter than the period")
    return sum(delays) / len(delays)


def window(times, columns, start, stop):
    """The record between start and stop, with points interpolated at both ends."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"the record from {times[0]:.4g} to {times[-1]:.4g} s does not hold the window {start:.4g} to {stop:.4g} s")

    def at(time):
        index = next(index for index in range(1, len(times)) if times[index] >= time)
        span = times[index] - times[index - 1]
        share = (time - times[index - 1]) / span if span > 0 else 1.0
        return [values[index - 1] + share * (values[index] - values[index - 1]) for values in columns]

    inner = [index for index, time in enumerate(times) if start < time < stop]
    picked_times = [start] + [times[index] for index in inner] + [stop]
    first, last = at(start), at(stop)
    picked = [[first[column]] + [values[index] for index in inner] + [last[column]] for column, values in enumerate(columns)]
    return picked_times, picked


def pin_capacitance(found, pin, states=("low", "high")):
    """Larger of a pin's capacitances at its DC levels, from the AC run's readings."""
    readings = ngrun.need(found, *(f"{pin}_{state}_cap" for state in states))
    for level, value in zip(states, readings):
        if measure.finite(value, f"{pin} capacitance") <= 0:
            raise MeasureError(f"{pin} reads {value * 1e15:.2f} fF held {level}: a pin capacitance must be positive")
    return max(readings)


# ==============================================================================
# Decks
# ==============================================================================

def lo_circuit():
    return """
XBIAS IBS   VBMIX VBLOAD VBOTA VCM VDD 0 bias
XLO   LIP   LIN   LOP   LON   LOC   VDDC  0     lo_drive
XMIX  RFP   RFN   LOP   LON   OP    ON    VBMIX VDD 0 mixer
* OP and ON held at VCM, where the load's CMFB keeps them
Eop   OP    0     VCM   0     1
Eon   ON    0     VCM   0     1
* unused bias outputs into diodes like those of their blocks
XDL   VBLOAD VBLOAD 0   0     sg13_lv_nmos w=16u l=2u ng=8
XDO   VBOTA VBOTA 0     0     sg13_lv_nmos w=16u l=2u ng=8
"""


def chop_circuit(setting, mode):
    """The chopper drive into the joined load, with lo_drive clocking its divider."""
    clocks = ngrun.clock_pulses(setting)
    vdd = setting.vdd
    if mode == "pin":
        sources = [f"Vcip  CIPS  0     pulse({' '.join(clocks['vcip'])})",
                   f"Vcin  CINS  0     pulse({' '.join(clocks['vcin'])})",
                   f"Vlip  LIPS  0     dc {vdd} ac 0", "Vlin  LINS  0     dc 0 ac 0", "Vsel  CHSEL 0     dc 0 ac 0"]
    elif mode == "divider":
        sources = [f"Vcip  CIPS  0     {vdd}", "Vcin  CINS  0     0",
                   f"Vlip  LIPS  0     pulse({' '.join(clocks['vlip'])})",
                   f"Vlin  LINS  0     pulse({' '.join(clocks['vlin'])})",
                   "* the operating point sees the chopper held by its pins",
                   f"Vsel  CHSEL 0     pwl(0 0 100p {vdd})"]
    elif mode == "held":
        sources = [f"Vcip  CIPS  0     dc {vdd} ac 0", "Vcin  CINS  0     dc 0 ac 0",
                   f"Vlip  LIPS  0     dc {vdd} ac 0", "Vlin  LINS  0     dc 0 ac 0", "Vsel  CHSEL 0     dc 0 ac 0"]
    else:
        raise MeasureError(f"unknown chopper mode {mode!r}")
    return blocks.load_fixture(setting) + "\n".join(["* pins", *sources,
        "Rcip  CIPS  CIP   100", "Rcin  CINS  CIN   100", "Rlip  LIPS  LIP   50", "Rlin  LINS  LIN   50",
        "", "* drive cells, the quad gates on LOP and LON",
        "XLO   LIP   LIN   LOP   LON   LOC   VDD   0     lo_drive",
        "XCHD  CIP   CIN   CHSEL LOC   CHP   CHN   VDD   0     chop_drive",
        "Clop  LOP   0     0.3p", "Clon  LON   0     0.3p", ""])


def transient_control(name, stop, nodes, ceiling):
    # run 10 ps past the window, so that its end lies inside the record
    return f"""
.save {' '.join(f'v({node})' for node in nodes)}
.control
tran 1p {stop + 10e-12:.6e} 0 {ceiling:.3e}
wrdata {name}.dat {' '.join(f'v({node})' for node in nodes)}
rusage trantime
.endc
"""


def capacitance_control(pins, levels, vdd, low_only=()):
    """Control lines that read each pin's capacitance at both DC levels, the others held at their own.

    pins maps a pin node to its source, levels the node to its held level in
    volts; the pins in low_only are read at 0 V alone. ngspice gives a
    source's current from its positive node through the source, so the
    current into the pin is -i(source).
    """
    lines = [f"alter {source} acmag = 0" for source in pins.values()]
    for pin, source in pins.items():
        lines.append(f"alter {source} acmag = 1")
        states = (("low", 0.0),) if pin in low_only else (("low", 0.0), ("high", vdd))
        for name, level in states:
            lines += [f"alter {source} dc = {level}", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"let {pin}_{name}_cap = imag(-i({source}) / v({pin})) / (2 * pi * {CAP_FREQUENCY:g})",
                      f"print {pin}_{name}_cap"]
        lines += [f"alter {source} dc = {levels[pin]}", f"alter {source} acmag = 0"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

def lo_drive(setting):
    """Crossing, overlap, duty and delay of LOP and LON into the mixer quad."""
    deck = setting.top("LO drive into the mixer quad, outputs held")
    deck += ngrun.stimulus(setting, chop="held", rf=0, rf_ac=False, loads=False) + lo_circuit()
    deck += transient_control("lo_drive", LO_STOP, ("lip", "lop", "lon"), LO_CEILING)
    ngrun.run(setting, "drive_lo", deck)
    times, columns = measure.read_columns(setting.folder / "lo_drive.dat", 3)
    times, (lip, lop, lon) = window(times, columns, *LO_WINDOW)
    vdd = setting.vdd
    return {"lo_crossing_vdd": lowest_crossing(times, lop, lon, vdd, TLO),
            "lo_overlap_ps": overlap(times, lop, lon, vdd, TLO) * 1e12,
            "lo_duty_pct": duty(times, lop, lon, vdd, TLO) * 100,
            "lo_delay_ps": delay(times, lop, lon, vdd, TLO, lip) * 1e12}


def chop_drive(setting, mode):
    """Crossing, overlap and duty of CHP and CHN into the load, pin or divider mode."""
    stop, span, ceiling = CHOP_RUNS[mode]
    deck = setting.top(f"chopper drive into the load, {mode} mode") + chop_circuit(setting, mode)
    deck += transient_control(f"chop_{mode}", stop, ("chp", "chn"), ceiling)
    ngrun.run(setting, f"drive_chop_{mode}", deck)
    times, columns = measure.read_columns(setting.folder / f"chop_{mode}.dat", 2)
    times, (chp, chn) = window(times, columns, *span)
    vdd = setting.vdd
    return {"crossing": highest_crossing(times, chp, chn, vdd, TCHOP),
            "overlap": overlap(times, chp, chn, vdd, TCHOP, high=False),
            "duty": duty(times, chp, chn, vdd, TCHOP)}


def capacitances(setting):
    """Pin capacitances, LO pins in the LO circuit and chopper pins in the chopper circuit, all held."""
    vdd = setting.vdd
    deck = setting.top("LO pin capacitance, held") + ngrun.stimulus(setting, lo="held", chop="held", rf=0, rf_ac=False, loads=False)
    deck += lo_circuit() + ".control\n"
    deck += capacitance_control({"lip": "vlip", "lin": "vlin"}, {"lip": vdd, "lin": 0.0}, vdd) + ".endc\n"
    found = ngrun.values(ngrun.run(setting, "drive_cap_lo", deck))
    deck = setting.top("chopper pin capacitance, held") + chop_circuit(setting, "held") + ".control\nalter vdh acmag = 0\n"
    # CHSEL high with LOC stopped leaves the divider's dynamic nodes without an
    # operating point, so CHSEL is read in pin mode alone
    deck += capacitance_control({"cip": "vcip", "cin": "vcin", "chsel": "vsel"}, {"cip": vdd, "cin": 0.0, "chsel": 0.0}, vdd,
                                low_only=("chsel",))
    deck += ".endc\n"
    found.update(ngrun.values(ngrun.run(setting, "drive_cap_chop", deck)))
    return {pin: pin_capacitance(found, pin, ("low",) if pin == "chsel" else ("low", "high")) for pin in LO_PINS + CHOP_PINS}


def main(arguments):
    if arguments:
        raise MeasureError(f"unknown arguments {arguments}")
    setting = ngrun.Setting()
    lo = lo_drive(setting)
    pin = chop_drive(setting, "pin")
    before = ngrun.children_cpu()
    divider = chop_drive(setting, "divider")
    divider_cpu = ngrun.children_cpu() - before
    cap = capacitances(setting)
    print(f"note: LO pins with {ngrun.LO_EDGE * 1e12:.0f} ps edges, LIP high {50 + ngrun.LO_DUTY * 100:.0f} % and LIN "
          f"{ngrun.LO_SKEW * 1e12:.0f} ps late; chopper pins with {ngrun.CHOP_EDGE * 1e12:.0f} ps edges, CIP high "
          f"{50 + ngrun.CHOP_DUTY * 100:.0f} % and CIN {ngrun.CHOP_SKEW * 1e12:.0f} ps late")
    print("note: lo_*: lo_drive into the mixer quad, outputs held at VCM, over the last 8 of 12 LO periods")
    print("note: chsel_cap_ff is read with CHSEL low alone")
    print("note: chop_*: chop_drive into the joined load, over the last 2 chopper periods, of 3 in pin mode and of 4 in divider mode")
    print(f"note: the divider-mode transient took {divider_cpu:.1f} s of CPU")
    for name, value in lo.items():
        print(f"{name} = {value:.4f}")
    print(f"chop_crossing_vdd = {pin['crossing']:.4f}")
    print(f"chop_overlap_ps = {pin['overlap'] * 1e12:.4f}")
    print(f"chop_duty_pct = {pin['duty'] * 100:.4f}")
    print(f"chop_duty_divider_pct = {divider['duty'] * 100:.4f}")
    for pin_name, value in cap.items():
        print(f"{pin_name}_cap_ff = {value * 1e15:.3f}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"drive: {error}", file=sys.stderr)
        sys.exit(1)
