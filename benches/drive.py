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
# three chopper periods in the window give two whole periods between rising crossings
DIVIDER_STOP = 5 * TCHOP
DIVIDER_WINDOW = (DIVIDER_STOP - 3 * TCHOP, DIVIDER_STOP)
PERIOD_TOLERANCE = 0.01

# step ceilings
# Against 2 ps, a 5 ps ceiling moved the chopper crossing by 0.0007 VDD at tt
# in 40 % of the time. The divider run reports its duty, which moved by
# 0.006 % at 10 ps, and its period, whose error is read to a fraction of the
# ceiling by interpolation between points.
LO_CEILING = 2e-12
CHOP_CEILING = 5e-12
DIVIDER_CEILING = 10e-12

# chopper runs: stop, window, step ceiling
CHOP_RUNS = {"pin":     (CHOP_STOP, CHOP_WINDOW, CHOP_CEILING),
             "divider": (DIVIDER_STOP, DIVIDER_WINDOW, DIVIDER_CEILING)}

# Pin defects of the runs. The LO runs take the pins' duty error in both
# senses and their skew in both signs, so that the crossing row sees the worst
# and the cell's own duty error shows as the residual of the two senses. The
# chopper's own error is read with a 50 % pin and both skew signs, and the
# senses are run beside it.
LO_CASES = ((+1, +1), (-1, +1), (+1, -1), (-1, -1))
CHOP_CASES = ((0, +1), (0, -1), (+1, +1), (-1, +1))
# Mismatch samples run the LO with an I and a Q cell, in both senses where
# the own duty error is sampled and in one elsewhere, and the divider where
# its row is sampled.
SAMPLE_LO_CASES = ((+1, +1), (-1, +1))
SAMPLE_LO_BOTH_SENSES = ("ss_cold",)
DIVIDER_SAMPLE_CORNERS = ("ss_cold", "ff_hot")

CAP_FREQUENCY = 100e6
LO_PINS = ("lip", "lin")
CHOP_PINS = ("cip", "cin", "chsel")


# ==============================================================================
# Waveform arithmetic
# ==============================================================================

def check_record(times, a, b):
    """A record of two signals must be long enough, of equal lengths, finite and in time order."""
    if len(times) < 3:
        raise MeasureError(f"a record of {len(times)} points is too short")
    if len(a) != len(times) or len(b) != len(times):
        raise MeasureError(f"{len(a)} and {len(b)} values against {len(times)} times")
    for name, values in (("time", times), ("first signal", a), ("second signal", b)):
        for value in values:
            measure.finite(value, name)
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times must not fall")


def whole_periods(times, a, b, vdd, period):
    """Number of whole periods that the checked record spans."""
    check_record(times, a, b)
    if measure.finite(vdd, "VDD") <= 0 or measure.finite(period, "period") <= 0:
        raise MeasureError("VDD and the period must be positive")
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


def period_error(times, a, b, vdd, period):
    """Largest distance of a period between successive crossings where a rises over b from the expected period."""
    rises = [time for time, _, rising in crossings(times, a, b, vdd, period) if rising]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising crossing in the record, two are needed for a period")
    return max(abs(later - earlier - period) for earlier, later in zip(rises, rises[1:]))


def own_duty_error(duties, pin_error):
    """Largest distance of a duty from 50 % beyond the pins' own duty error, percentage points."""
    if not duties:
        raise MeasureError("no duty was measured")
    for value in duties:
        if not 0 < measure.finite(value, "duty") < 100:
            raise MeasureError(f"a duty of {value:g} % is not a duty")
    return max(abs(value - 50) for value in duties) - abs(measure.finite(pin_error, "pin duty error")) * 100


def duty_residual(plus, minus):
    """The cell's own duty error, percentage points: the mean of the duties with the pins' error in both senses, less 50."""
    return (measure.finite(plus, "duty") + measure.finite(minus, "duty")) / 2 - 50


def sense_agrees(residual, sense):
    """1 where a table's sense is the sign of the measured residual, else 0."""
    if sense not in (-1, 1):
        raise MeasureError(f"a sense of {sense!r} is neither +1 nor -1")
    return int((measure.finite(residual, "residual") >= 0) == (sense > 0))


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

def lo_circuit(quadrature=False, clocks=None):
    """lo_drive into the mixer quad, LOC into chop_drive held in pin mode as in the channel.

    With quadrature a second cell, with its own mixer quad, chop_drive and
    pin sources of the same waveform (clocks), stands beside the first, as
    the Q channel's will; in a mismatch sample the two cells draw apart.
    """
    text = """
XBIAS IBS   VBMIX VBLOAD VBOTA VCM VDD 0 bias
XLO   LIP   LIN   LOP   LON   LOC   VDDC  0     lo_drive
XMIX  RFP   RFN   LOP   LON   OP    ON    VBMIX VDD 0 mixer
XCHD  CIP   CIN   CHSEL LOC   CHP   CHN   VDDC  0     chop_drive
* OP and ON held at VCM, where the load's CMFB keeps them
Eop   OP    0     VCM   0     1
Eon   ON    0     VCM   0     1
* unused bias outputs into diodes like those of their blocks
XDL   VBLOAD VBLOAD 0   0     sg13_lv_nmos w=16u l=2u ng=8
XDO   VBOTA VBOTA 0     0     sg13_lv_nmos w=16u l=2u ng=8
"""
    if quadrature:
        if clocks is None:
            raise MeasureError("the Q cell needs the I cell's pin waveforms")
        text += f"""* Q cell, the same pin waveforms
Vliqp LIQPS 0     pulse({' '.join(clocks['vlip'])})
Vliqn LIQNS 0     pulse({' '.join(clocks['vlin'])})
Rliqp LIQPS LIQP  50
Rliqn LIQNS LIQN  50
XLOQ  LIQP  LIQN  LOQP  LOQN  LOCQ  VDDC  0     lo_drive
XMIXQ RFP   RFN   LOQP  LOQN  OPQ   ONQ   VBMIX VDD 0 mixer
XCHDQ CIP   CIN   CHSEL LOCQ  CHPQ  CHNQ  VDDC  0     chop_drive
Eopq  OPQ   0     VCM   0     1
Eonq  ONQ   0     VCM   0     1
"""
    return text


def chop_circuit(setting, mode, chop_duty=None, chop_skew=ngrun.CHOP_SKEW):
    """The chopper drive into the joined load, with lo_drive clocking its divider.

    A chopper duty error left as None takes the corner's sense.
    """
    clocks = ngrun.clock_pulses(setting, chop_duty=chop_duty, chop_skew=chop_skew)
    vdd = setting.vddc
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
    # The drive decks read no current, so the fixture's sense source goes: with
    # the LO running in pin mode its output stalled the time step.
    fixture = "\n".join(line for line in blocks.load_fixture(setting).split("\n") if not line.startswith("Hsense"))
    return fixture + "\n".join([*ngrun.clock_supply(setting), "* pins", *sources,
        "Rcip  CIPS  CIP   100", "Rcin  CINS  CIN   100", "Rlip  LIPS  LIP   50", "Rlin  LINS  LIN   50",
        "", "* drive cells, the quad gates on LOP and LON",
        "XLO   LIP   LIN   LOP   LON   LOC   VDDC  0     lo_drive",
        "XCHD  CIP   CIN   CHSEL LOC   CHP   CHN   VDDC  0     chop_drive",
        "Clop  LOP   0     0.3p", "Clon  LON   0     0.3p", ""])


def transient_control(name, stop, nodes, ceiling):
    # Run 25 ps past the window, so that its end lies inside the record. At
    # 10 ps the run ended on the start of an LIP edge, where the divider run
    # stopped with a time step too small at ff_hot.
    return f"""
.save {' '.join(f'v({node})' for node in nodes)}
.control
tran 1p {stop + 25e-12:.6e} 0 {ceiling:.3e}
wrdata {name}.dat {' '.join(f'v({node})' for node in nodes)}
rusage trantime
.endc
"""


def capacitance_control(pins, levels, vdd, low_only=(), complements=None):
    """Control lines that read each pin's capacitance at both DC levels, the others held at their own.

    pins maps a pin node to its source, levels the node to its held level in
    volts; the pins in low_only are read at 0 V alone. complements maps a pin
    to the pin that a clock source would hold at the opposite level meanwhile
    (LIN against LIP), because the receiver's lock is contested with both
    pins at one level. ngspice gives a source's current from its positive
    node through the source, so the current into the pin is -i(source).
    """
    complements = complements or {}
    lines = [f"alter {source} acmag = 0" for source in pins.values()]
    for pin, source in pins.items():
        lines.append(f"alter {source} acmag = 1")
        states = (("low", 0.0),) if pin in low_only else (("low", 0.0), ("high", vdd))
        other = complements.get(pin)
        for name, level in states:
            lines.append(f"alter {source} dc = {level}")
            if other:
                lines.append(f"alter {pins[other]} dc = {vdd - level}")
            lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"let {pin}_{name}_cap = imag(-i({source}) / v({pin})) / (2 * pi * {CAP_FREQUENCY:g})",
                      f"print {pin}_{name}_cap"]
        lines += [f"alter {source} dc = {levels[pin]}", f"alter {source} acmag = 0"]
        if other:
            lines.append(f"alter {pins[other]} dc = {levels[other]}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

def case_name(sense, skew):
    return f"{'plus' if sense > 0 else 'minus' if sense < 0 else 'zero'}_{'late' if skew > 0 else 'early'}"


def lo_drive(setting, sense, skew, quadrature=False, duty_error=None):
    """Crossing, overlap, duty and delay of LOP and LON into the mixer quad, and of the Q cell's lines with quadrature.

    sense is the sign of the pins' duty error (LIP high longer for +1), skew
    the sign of LIN's skew (late for +1); a duty_error given in place of the
    bench's LO_DUTY sets the pins' error itself.
    """
    if duty_error is None:
        defects, name = {"lo_duty": sense * ngrun.LO_DUTY}, f"lo_{case_name(sense, skew)}"
    else:
        defects, name = {"lo_duty": duty_error}, f"lo_duty_{round(duty_error * 1000)}_{case_name(0, skew)}"
    defects["lo_skew"] = skew * ngrun.LO_SKEW
    deck = setting.top(f"LO drive into the mixer quad, outputs held, {name}")
    deck += ngrun.stimulus(setting, chop="held", rf=0, rf_ac=False, loads=False, defects=defects)
    deck += lo_circuit(quadrature, ngrun.clock_pulses(setting, **defects))
    nodes = ("lip", "lop", "lon") + (("liqp", "loqp", "loqn") if quadrature else ())
    deck += transient_control(name, LO_STOP, nodes, LO_CEILING)
    ngrun.run(setting, f"drive_{name}", deck)
    times, columns = measure.read_columns(setting.folder / f"{name}.dat", len(nodes))
    times, columns = window(times, columns, *LO_WINDOW)
    vdd = setting.vdd
    cells = {}
    groups = {"i": columns[:3], "q": columns[3:]} if quadrature else {"i": columns}
    for cell, (pin, plus, minus) in groups.items():
        cells[cell] = {"crossing": lowest_crossing(times, plus, minus, vdd, TLO),
                       "overlap": overlap(times, plus, minus, vdd, TLO) * 1e12,
                       "duty": duty(times, plus, minus, vdd, TLO) * 100,
                       "delay": delay(times, plus, minus, vdd, TLO, pin) * 1e12}
    return cells


def chop_drive(setting, mode, duty_error=None, skew=+1):
    """Crossing, overlap, duty and period error of CHP and CHN into the load, pin or divider mode.

    A duty error left as None takes the corner's sense; skew is the sign of
    CIN's skew (late for +1).
    """
    stop, span, ceiling = CHOP_RUNS[mode]
    name = f"chop_{mode}" + ("" if duty_error is None else f"_{case_name(duty_error, skew)}")
    deck = setting.top(f"chopper drive into the load, {name}")
    deck += chop_circuit(setting, mode, duty_error, skew * ngrun.CHOP_SKEW)
    deck += transient_control(name, stop, ("chp", "chn"), ceiling)
    ngrun.run(setting, f"drive_{name}", deck)
    times, columns = measure.read_columns(setting.folder / f"{name}.dat", 2)
    times, (chp, chn) = window(times, columns, *span)
    vdd = setting.vdd
    found = {"crossing": highest_crossing(times, chp, chn, vdd, TCHOP),
             "overlap": overlap(times, chp, chn, vdd, TCHOP, high=False),
             "duty": duty(times, chp, chn, vdd, TCHOP)}
    if mode == "divider":
        found["period_error"] = period_error(times, chp, chn, vdd, TCHOP)
    return found


def capacitances(setting):
    """Pin capacitances, LO pins in the LO circuit and chopper pins in the chopper circuit, all held."""
    vdd = setting.vddc
    deck = setting.top("LO pin capacitance, held") + ngrun.stimulus(setting, lo="held", chop="held", rf=0, rf_ac=False, loads=False)
    deck += lo_circuit() + ".control\n"
    deck += capacitance_control({"lip": "vlip", "lin": "vlin"}, {"lip": vdd, "lin": 0.0}, vdd,
                                complements={"lip": "lin", "lin": "lip"}) + ".endc\n"
    found = ngrun.values(ngrun.run(setting, "drive_cap_lo", deck))
    deck = setting.top("chopper pin capacitance, held") + chop_circuit(setting, "held") + ".control\nalter vdh acmag = 0\n"
    # CHSEL high with LOC stopped leaves the divider's dynamic nodes without an
    # operating point, so CHSEL is read in pin mode alone
    deck += capacitance_control({"cip": "vcip", "cin": "vcin", "chsel": "vsel"}, {"cip": vdd, "cin": 0.0, "chsel": 0.0}, vdd,
                                low_only=("chsel",), complements={"cip": "cin", "cin": "cip"})
    deck += ".endc\n"
    found.update(ngrun.values(ngrun.run(setting, "drive_cap_chop", deck)))
    return {pin: pin_capacitance(found, pin, ("low",) if pin == "chsel" else ("low", "high")) for pin in LO_PINS + CHOP_PINS}


def lo_figures(runs):
    """The LO figures over the runs of both pin senses, {(sense, skew): {cell: figures}}."""
    cells = sorted({cell for run in runs.values() for cell in run})
    # the senses' mean is taken with LIN late, as the channel benches drive it
    duties = {sense: [run["i"]["duty"] for (case, run) in runs.items() if case == (sense, +1)] for sense in (+1, -1)}
    figures = {"lo_crossing_vdd": min(run[cell]["crossing"] for run in runs.values() for cell in cells),
               "lo_overlap_ps": max(run[cell]["overlap"] for run in runs.values() for cell in cells),
               "lo_duty_own_error_pct": own_duty_error([run[cell]["duty"] for run in runs.values() for cell in cells],
                                                       ngrun.LO_DUTY),
               "lo_delay_ps": sum(run["i"]["delay"] for run in runs.values()) / len(runs)}
    for sense, values in duties.items():
        if values:
            figures[f"lo_duty_{'plus' if sense > 0 else 'minus'}_pct"] = sum(values) / len(values)
    if duties[+1] and duties[-1]:
        figures["lo_duty_residual_pct"] = duty_residual(figures["lo_duty_plus_pct"], figures["lo_duty_minus_pct"])
    if "q" in cells:
        spread = sum(run["i"]["delay"] - run["q"]["delay"] for run in runs.values()) / len(runs)
        figures["lo_delay_q_ps"] = sum(run["q"]["delay"] for run in runs.values()) / len(runs)
        figures["lo_iq_delay_ps"] = abs(spread)
        figures["lo_iq_phase_deg"] = abs(spread) * 1e-12 * ngrun.FLO * 360
    return figures


def chop_figures(runs):
    """The pin-mode chopper figures over its runs, {(duty sense, skew): figures}; sense 0 is a 50 % pin."""
    zero = [run["duty"] * 100 for (sense, _), run in runs.items() if sense == 0]
    plus = [run["duty"] * 100 for (sense, _), run in runs.items() if sense > 0]
    minus = [run["duty"] * 100 for (sense, _), run in runs.items() if sense < 0]
    if not zero or not plus or not minus:
        raise MeasureError("the chopper runs lack a 50 % pin or one of the two senses")
    return {"chop_crossing_vdd": max(run["crossing"] for run in runs.values()),
            "chop_overlap_ps": max(run["overlap"] for run in runs.values()) * 1e12,
            "chop_duty_pct": sum(zero) / len(zero),
            "chop_duty_plus_pct": sum(plus) / len(plus), "chop_duty_minus_pct": sum(minus) / len(minus),
            "chop_duty_residual_pct": duty_residual(sum(plus) / len(plus), sum(minus) / len(minus)),
            "chop_duty_own_error_pct": max(own_duty_error(zero, 0.0), own_duty_error(plus + minus, ngrun.CHOP_DUTY))}


def main(arguments):
    if arguments:
        raise MeasureError(f"unknown arguments {arguments}")
    setting = ngrun.Setting()
    sampled = bool(setting.seed)
    lo_cases = LO_CASES
    if sampled:
        lo_cases = SAMPLE_LO_CASES if setting.corner in SAMPLE_LO_BOTH_SENSES else SAMPLE_LO_CASES[:1]
    lo = lo_figures({case: lo_drive(setting, *case, quadrature=sampled) for case in lo_cases})
    figures = dict(lo)
    if not sampled:
        figures.update(chop_figures({case: chop_drive(setting, "pin", case[0] * ngrun.CHOP_DUTY, case[1]) for case in CHOP_CASES}))
        sense = ngrun.DUTY_SENSE.get(setting.corner)
        if sense is None:
            raise MeasureError(f"ngrun.DUTY_SENSE has no entry for corner {setting.corner}")
        figures["lo_sense_ok"] = sense_agrees(figures["lo_duty_residual_pct"], sense["lo"])
        figures["chop_sense_ok"] = sense_agrees(figures["chop_duty_residual_pct"], sense["chop"])
        figures["duty_sense_ok"] = figures["lo_sense_ok"] * figures["chop_sense_ok"]
    before = ngrun.children_cpu()
    if not sampled or setting.corner in DIVIDER_SAMPLE_CORNERS:
        divider = chop_drive(setting, "divider")
        figures["chop_duty_divider_pct"] = divider["duty"] * 100
        figures["divider_period_error_ps"] = divider["period_error"] * 1e12
    divider_cpu = ngrun.children_cpu() - before
    cap = {} if sampled else capacitances(setting)
    print(f"note: LO pins with {ngrun.LO_EDGE * 1e12:.0f} ps edges, a duty error of {ngrun.LO_DUTY:.0%} in both senses and LIN "
          f"{ngrun.LO_SKEW * 1e12:.0f} ps late or early; chopper pins with {ngrun.CHOP_EDGE * 1e12:.0f} ps edges, 50 % or a "
          f"{ngrun.CHOP_DUTY:.0%} duty error in both senses, CIN {ngrun.CHOP_SKEW * 1e12:.0f} ps late or early")
    print("note: lo_*: lo_drive into the mixer quad, outputs held at VCM, LOC into chop_drive held in pin mode, "
          "over the last 8 of 12 LO periods; the crossing is the lowest and the overlap the longest of the runs")
    print("note: *_residual_pct is the mean duty of the two senses with LIN (CIN) late less 50, the cell's own error as the "
          "channel benches see it; *_own_error_pct the largest distance of a duty from 50 beyond the pins' own error, every run")
    if sampled:
        print("note: a mismatch sample runs the LO in both senses with LIN late, with a Q cell beside the I cell; "
              "lo_iq_phase_deg is the phase that the two cells' delays set between the channels")
    else:
        print("note: duty_sense_ok is 1 where ngrun.DUTY_SENSE holds the sign of both residuals at this corner")
        print("note: chsel_cap_ff is read with CHSEL low alone")
    print("note: chop_*: chop_drive into the joined load, over the last 2 of 3 chopper periods in pin mode and the last 3 of 5 "
          "in divider mode; divider_period_error_ps is the largest distance of a chopper period from 16 LO periods")
    print(f"note: the divider-mode transient took {divider_cpu:.1f} s of CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for pin_name, value in cap.items():
        print(f"{pin_name}_cap_ff = {value * 1e15:.3f}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"drive: {error}", file=sys.stderr)
        sys.exit(1)
