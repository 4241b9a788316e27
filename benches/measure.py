# ------------------------------------------------------------------------------
# measure.py   figures of the channel benches
# ------------------------------------------------------------------------------

import math
import re

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


def finite(value, name):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value!r}")
    return float(value)


# ==============================================================================
# Conversion gain
# ==============================================================================

def gain_db(v0, v180, emf_peak):
    """Half the 0 to 180 degree difference of the settled outputs over the source EMF."""
    v0, v180, emf_peak = finite(v0, "V0"), finite(v180, "V180"), finite(emf_peak, "EMF")
    if emf_peak <= 0:
        raise MeasureError("the source EMF must be positive")
    swing = v0 - v180
    if swing <= 0:
        raise MeasureError(f"V0 - V180 = {swing:g} V is not positive: the channel inverts or does not convert")
    return 20 * math.log10(swing / (2 * emf_peak))


def settled(first_half, second_half, tolerance):
    """Two half-window means must agree within the tolerance, or the window is not settled."""
    first_half, second_half = finite(first_half, "first half"), finite(second_half, "second half")
    if abs(first_half - second_half) > tolerance:
        raise MeasureError(f"not settled: half-window means {first_half:g} and {second_half:g} differ by more than {tolerance:g}")
    return (first_half + second_half) / 2


# ==============================================================================
# Noise estimate
# ==============================================================================

def source_noise(resistance, kelvin):
    """Open-circuit thermal noise of a resistor, V/rtHz."""
    return math.sqrt(4 * BOLTZMANN * finite(kelvin, "temperature") * finite(resistance, "resistance"))


def switching_pair_noise(pair_current, lo_amplitude, kelvin, gamma=1.0):
    """Differential output noise current of the two switching pairs, A/rtHz.

    Each pair adds 16 kT gamma I / (pi A) at the output while it commutates
    (H. Darabi and A. A. Abidi, "Noise in RF-CMOS Mixers: A Simple Physical
    Model", IEEE J. Solid-State Circuits, vol. 35, no. 1, 2000, section III).
    A is taken as the single-ended LO amplitude VDD/2, which overstates the
    noise of the 40 ps square drive.
    """
    current, amplitude = finite(pair_current, "pair current"), finite(lo_amplitude, "LO amplitude")
    if current <= 0 or amplitude <= 0:
        raise MeasureError("pair current and LO amplitude must be positive")
    per_pair = 16 * BOLTZMANN * finite(kelvin, "temperature") * gamma * current / (math.pi * amplitude)
    return math.sqrt(2 * per_pair)


def total_noise(terms):
    """Root-sum-square of the named input-referred terms."""
    if not terms:
        raise MeasureError("no noise terms")
    return math.sqrt(sum(finite(value, name) ** 2 for name, value in terms.items()))


def rf_side_noise(contributions, transfer):
    """Held-quad noise of the RF side at the LO frequency, referred to the source EMF and folded by pi/2.

    contributions are the RF-side devices' output noise densities, transfer is
    the magnitude from the source EMF to the same output at the same frequency.
    """
    transfer = finite(transfer, "RF transfer")
    if transfer <= 0:
        raise MeasureError("the RF transfer must be positive")
    held = math.sqrt(sum(finite(value, name) ** 2 for name, value in contributions.items()))
    return held / transfer * math.pi / 2


def baseband_noise(contributions, gain):
    """Baseband devices' output noise at 100 kHz referred to the input through the conversion gain."""
    gain = finite(gain, "conversion gain")
    if gain <= 0:
        raise MeasureError("the conversion gain must be positive")
    return math.sqrt(sum(finite(value, name) ** 2 for name, value in contributions.items())) / gain


def input_impedance(step, current, rf_ohm):
    """Zin across OP/ON, the share k of an OUTP - OUTN step that reaches OP - ON, and the noise gain.

    step is the change of OP - ON that a floating source forced, current the
    change of the source's mean current over whole chopper periods, and
    rf_ohm one Rf. With OUTP and OUTN held, the source sees the two Rf in
    series beside Zin, so 1 / Zin = current / step - 1 / (2 Rf). Then
    k = Zin / (Zin + 2 Rf), which gives Zin = 2 Rf k / (1 - k), and the OTA's
    noise gain is 1 + 2 Rf / Zin.
    """
    step, current, rf_ohm = finite(step, "voltage step"), finite(current, "current step"), finite(rf_ohm, "Rf")
    if step == 0 or rf_ohm <= 0:
        raise MeasureError("the voltage step must be non-zero and Rf positive")
    conductance = current / step - 1 / (2 * rf_ohm)
    if conductance <= 0:
        raise MeasureError(f"the input conductance {conductance:g} S is not positive: the source saw less than 2 Rf")
    zin = 1 / conductance
    share = zin / (zin + 2 * rf_ohm)
    return {"zin_ohm": zin, "k": share, "noise_gain": 1 + 2 * rf_ohm / zin}


def device_totals(text):
    """{device: V/rtHz} of an ngspice noise1 listing; partial entries (flicker, idid, ...) are dropped."""
    found = {}
    for name, value in re.findall(r"(?m)^onoise_(\S[^=]*?)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable noise value for {name}: {value}") from None
    if not found:
        raise MeasureError("the noise listing holds no device contributions")
    names = sorted(found)
    parts = {name for name in names for other in names if other != name and name.startswith(other + "_")}
    totals = {name: value for name, value in found.items() if name not in parts and name != "spectrum"}
    if "spectrum" in found:
        summed = math.sqrt(sum(value ** 2 for value in totals.values()))
        if abs(summed - found["spectrum"]) > 0.01 * found["spectrum"]:
            raise MeasureError(f"the device contributions add to {summed:g}, not to the listed total {found['spectrum']:g}")
    return totals


def device_parts(text, device):
    """{part: V/rtHz} of one device, such as its flicker share."""
    parts = {}
    for name, value in re.findall(r"(?m)^onoise_(\S[^=]*?)\s*=\s*(\S+)\s*$", text):
        if name.startswith(device + "_"):
            parts[name[len(device) + 1:]] = float(value)
    return parts


# ==============================================================================
# Trim
# ==============================================================================

def largest_step(table):
    """Largest magnitude of the output change between adjacent codes."""
    if len(table) < 2:
        raise MeasureError("a code table needs at least two codes")
    values = [finite(value, f"code {code}") for code, value in enumerate(table)]
    return max(abs(later - earlier) for earlier, later in zip(values, values[1:]))


def table_steps(table):
    """(largest adjacent step, mean step from the first code to the last) of a code table."""
    step = largest_step(table)
    mean = abs(finite(table[-1], "last code") - finite(table[0], "first code")) / (len(table) - 1)
    if mean <= 0:
        raise MeasureError("the code table does not move from its first code to its last")
    return step, mean


def reachable(before, table, start):
    """Offsets reachable from the offset at code start by moving to every other code."""
    before = finite(before, "offset before trim")
    return [before + finite(value, f"code {code}") - table[start] for code, value in enumerate(table)]


def span_margin(before, table, start):
    offsets = reachable(before, table, start)
    return min(max(offsets), -min(offsets))


def ladder_step(rf_ohm, ladder_current, codes=64):
    """Output step of the trim, 2 Rf I_ref / 64."""
    return 2 * finite(rf_ohm, "Rf") * finite(ladder_current, "ladder current") / codes


# ==============================================================================
# Loops
# ==============================================================================

def middlebrook(tv, ti):
    """Loop gain from voltage and current injection at one break."""
    return (tv * ti - 1) / (tv + ti + 2)


def loop_margin(frequencies, loop_gain):
    """(crossover Hz, phase margin deg) of a loop gain that is positive at low frequency.

    The loop gain is unwrapped from its lowest frequency; the first fall through
    unity is taken, interpolated in log frequency and dB.
    """
    if len(frequencies) != len(loop_gain) or len(frequencies) < 2:
        raise MeasureError("a loop gain needs matching frequency and gain lists of two points or more")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    magnitude = [20 * math.log10(abs(complex(value))) if abs(complex(value)) > 0 else -math.inf for value in loop_gain]
    if magnitude[0] <= 0:
        raise MeasureError(f"the loop gain is {magnitude[0]:.1f} dB at the lowest frequency, so there is no crossover")
    phase, previous = [], None
    for value in loop_gain:
        angle = math.degrees(math.atan2(complex(value).imag, complex(value).real))
        if previous is not None:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        phase.append(angle)
        previous = angle
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain has {phase[0]:.0f} degrees at the lowest frequency: the feedback is not negative")
    for index in range(1, len(frequencies)):
        if magnitude[index] <= 0:
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            crossing = 10 ** (low + share * (high - low))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return crossing, 180 + angle
    raise MeasureError("the loop gain never falls through unity in the swept range")


# ==============================================================================
# Start-up
# ==============================================================================

def settle_time(times, nodes, band, window):
    """Time after which every node's running mean stays within band of its final value.

    Each node is averaged over a sliding window (one chopper period) first, so
    the chopper ripple does not count. The final value is the mean over the
    last window.
    """
    if not nodes:
        raise MeasureError("no nodes to settle")
    if len(times) < 3 or times[-1] - times[0] <= 2 * window:
        raise MeasureError("the record is shorter than two averaging windows")
    latest = times[0]
    for name, values in nodes.items():
        if len(values) != len(times):
            raise MeasureError(f"node {name} has {len(values)} points against {len(times)} times")
        means = running_mean(times, values, window)
        final = means[-1][1]
        outside = [time for time, mean in means if abs(mean - final) > band]
        if outside:
            latest = max(latest, outside[-1])
    return latest - times[0]


def running_mean(times, values, window):
    """[(end time, mean over the window ending there)] by trapezoidal integration."""
    area = [0.0]
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        if step < 0:
            raise MeasureError("times must not fall")
        area.append(area[-1] + step * (finite(values[index], "value") + finite(values[index - 1], "value")) / 2)
    means, start = [], 0
    for index in range(len(times)):
        if times[index] - times[0] < window:
            continue
        while times[start + 1] <= times[index] - window:
            start += 1
        span = times[index] - times[start]
        means.append((times[index], (area[index] - area[start]) / span))
    return means


def final_mean(times, values, window):
    return running_mean(times, values, window)[-1][1]


# ==============================================================================
# Waveform files
# ==============================================================================

def read_columns(path, count):
    """wrdata of several vectors, a time and value pair a vector: (times, [values of each vector])."""
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    times, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasureError(f"{path.name} line {number}: {len(words)} columns, expected {2 * count}")
        try:
            numbers = list(map(float, words))
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number") from None
        times.append(numbers[0])
        for index in range(count):
            columns[index].append(numbers[2 * index + 1])
    if len(times) < 3:
        raise MeasureError(f"{path.name} holds too few points")
    return times, columns

