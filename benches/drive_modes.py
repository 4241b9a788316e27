#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drive_modes.py   chopper start after power-up and mode change
# ------------------------------------------------------------------------------

import sys

import drive
import measure
import ngrun
from measure import MeasureError
from ngrun import TCHOP, TLO

# ==============================================================================
# Run plan
# ==============================================================================

RAMP = 0.3e-6
SPAN = 200e-9
EXPECTED_EDGES = 2 * SPAN / TCHOP
STATES = 16
# A mode change switches between two unrelated chopper phases, so the period
# that holds it can carry a stretched pulse or a runt (states 6 and 7 at
# ss_cold in make drive-modes). The judged span starts one chopper period
# later, and the shortest half period, read from the event on, shows the runt.
SETTLE_AFTER = TCHOP

# The divider runs two chopper periods before the first step, as long as drive's
# divider run settles. CHSEL then falls (100 ps) a quarter LO period after LIP
# rises, one LO period later for each further divider state.
SETTLE = 2 * TCHOP
STEP_PHASE = TLO / 4
SELECT_EDGE = 100e-12

# both runs judge duty alone, as drive's divider run does
CEILING = drive.DIVIDER_CEILING

# The divider state that CI steps at ss_cold. In make drive-modes on the
# second-cut cells the duty from one chopper period after the step was the
# steady duty in every state that ran at ss_cold (0 to 12; state 13 stopped on
# a time step too small), and state 6, where CHSEL falls as the divider's
# output falls, left the shortest runt (35 ps), so it is kept.
WORST_STATE = 6


# ==============================================================================
# Waveform arithmetic
# ==============================================================================

def edges(times, a, b, start, stop):
    """[(time, a rising)] of every crossing of a and b from start to stop."""
    drive.check_record(times, a, b)
    picked, (a, b) = drive.window(times, [a, b], start, stop)
    found = []
    for index in range(1, len(picked)):
        before, after = a[index - 1] - b[index - 1], a[index] - b[index]
        if (before > 0) != (after > 0):
            share = before / (before - after)
            found.append((picked[index - 1] + share * (picked[index] - picked[index - 1]), after > 0))
    return found


def running_duty(times, a, b, start, stop):
    """Share of time with a above b, over the whole periods from the first rise of a to the last.

    With fewer than two rises it is the share of the whole window, so a
    stopped chopper reads 0 or 1 and fails its row with a figure.
    """
    rises = [time for time, rising in edges(times, a, b, start, stop) if rising]
    if len(rises) >= 2:
        start, stop = rises[0], rises[-1]
    picked, (a, b) = drive.window(times, [a, b], start, stop)
    difference = [first - second for first, second in zip(a, b)]
    return drive.time_where(picked, [difference]) / (stop - start)


def shortest_half(times, a, b, start, stop):
    """Shortest time between successive crossings, from the last one before start to stop."""
    found = [time for time, _ in edges(times, a, b, times[0], stop)]
    earlier = [index for index, time in enumerate(found) if time < start]
    found = found[earlier[-1]:] if earlier else found
    if len(found) < 2:
        return stop - start
    return min(later - earlier for earlier, later in zip(found, found[1:]))


def worst(cases, steady):
    """Key of the case whose duty lies furthest from the steady duty; the first of equals."""
    if not cases:
        raise MeasureError("no cases to pick from")
    errors = {key: abs(measure.finite(case["duty"], f"duty of {key}") - steady) for key, case in cases.items()}
    return max(errors, key=errors.get)


# ==============================================================================
# Decks
# ==============================================================================

def replaced(circuit, lines):
    """The circuit with each element's line swapped for the given one of the same name."""
    rows = circuit.split("\n")
    for line in lines:
        name = line.split()[0].lower()
        found = [index for index, row in enumerate(rows) if row.split()[:1] and row.split()[0].lower() == name]
        if len(found) != 1:
            raise MeasureError(f"the chopper circuit holds {len(found)} lines of {name}, not one")
        rows[found[0]] = line
    return "\n".join(rows)


def running_lo(setting):
    clocks = ngrun.clock_pulses(setting)
    return [f"Vlip  LIPS  0     pulse({' '.join(clocks['vlip'])})",
            f"Vlin  LINS  0     pulse({' '.join(clocks['vlin'])})"]


def ramp_circuit(setting):
    """Pin mode with the LO running; only the drive cells' supply VDDC ramps, the load is powered throughout."""
    return replaced(drive.chop_circuit(setting, "pin"), running_lo(setting) + [
        f"Vddc  VDDC  0     pwl(0 0 {RAMP:.6e} {setting.vddc})"])


def select_fall(state):
    """Middle of the CHSEL fall for one divider state."""
    return SETTLE + ngrun.EDGE + STEP_PHASE + state * TLO


def step_circuit(setting, state):
    """Divider mode from 100 ps, the pins running, CHSEL falling at the state's time."""
    fall, vdd = select_fall(state), setting.vdd
    select = (f"Vsel  CHSEL 0     pwl(0 0 100p {vdd} {fall - SELECT_EDGE / 2:.6e} {vdd} "
              f"{fall + SELECT_EDGE / 2:.6e} 0)")
    return replaced(drive.chop_circuit(setting, "pin"), running_lo(setting) + [select])


# ==============================================================================
# Runs
# ==============================================================================

def chopper_case(setting, name, title, circuit, event):
    """Edge count and duty of CHP over CHN in the SPAN from one chopper period after the event, and the run's CPU."""
    start = event + SETTLE_AFTER
    deck = setting.top(title) + circuit + drive.transient_control(name, start + SPAN, ("chp", "chn"), CEILING)
    before = ngrun.children_cpu()
    ngrun.run(setting, f"modes_{name}", deck)
    cpu = ngrun.children_cpu() - before
    times, (chp, chn) = measure.read_columns(setting.folder / f"{name}.dat", 2)
    earlier = [time for time, rising in edges(times, chp, chn, times[0], event) if rising]
    return {"edges": len(edges(times, chp, chn, start, start + SPAN)),
            "duty": running_duty(times, chp, chn, start, start + SPAN),
            "shortest": shortest_half(times, chp, chn, event, start + SPAN), "cpu": cpu,
            "last_rise": earlier[-1] if earlier else None}


def ramp(setting):
    return chopper_case(setting, "ramp", "drive supply ramp, pin mode, LO running", ramp_circuit(setting), RAMP)


def mode_change(setting, state):
    return chopper_case(setting, f"step_{state:02d}", f"divider to pin mode at divider state {state}",
                        step_circuit(setting, state), select_fall(state))


def print_case(prefix, case, steady):
    print(f"{prefix}_edges = {case['edges']}")
    print(f"{prefix}_duty_pct = {case['duty'] * 100:.4f}")
    print(f"{prefix}_duty_error_pct = {abs(case['duty'] - steady) * 100:.4f}")
    print(f"{prefix}_shortest_half_ns = {case['shortest'] * 1e9:.3f}")
    print(f"{prefix}_cpu_s = {case['cpu']:.1f}")


def main(arguments):
    if arguments not in ([], ["--ci"]):
        raise MeasureError(f"unknown arguments {arguments}")
    states = [WORST_STATE] if arguments else list(range(STATES))
    setting = ngrun.Setting()

    before = ngrun.children_cpu()
    steady = drive.chop_drive(setting, "pin")["duty"]
    steady_cpu = ngrun.children_cpu() - before
    powered = ramp(setting)
    steps = {state: mode_change(setting, state) for state in states}
    picked = worst(steps, steady)

    print(f"note: steady duty from drive's pin-mode run (LO held, last 2 of 3 chopper periods); {EXPECTED_EDGES:.1f} "
          f"chopper edges expected in {SPAN * 1e9:.0f} ns, counted from one chopper period after the ramp or the step")
    print(f"note: ramp: the drive cells' supply rises from 0 in {RAMP * 1e6:.1f} us with the LO and the chopper pins running")
    print(f"note: step_NN: CHSEL falls {SETTLE / TCHOP:.0f} chopper periods after the divider starts, plus NN LO periods")
    for state, case in steps.items():
        if case["last_rise"] is None:
            raise MeasureError(f"the divider gave no chopper rise before the step of state {state}")
        print(f"note: state {state} steps {(select_fall(state) - case['last_rise']) / TLO:.2f} LO periods "
              f"after the divider's last CHP rise")
    print(f"steady_duty_pct = {steady * 100:.4f}")
    print(f"steady_cpu_s = {steady_cpu:.1f}")
    print_case("ramp", powered, steady)
    if len(steps) > 1:
        for state, case in steps.items():
            print_case(f"step_{state:02d}", case, steady)
    print(f"step_state = {picked}")
    print_case("step", steps[picked], steady)
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"drive_modes: {error}", file=sys.stderr)
        sys.exit(1)
