# ------------------------------------------------------------------------------
# test_drive_modes.py   chopper edge count and duty, known answers
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drive_modes  # noqa: E402
import measure  # noqa: E402
from drive_modes import SPAN  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import TCHOP, TLO  # noqa: E402

PS = 1e-12
VDD = 1.2
EDGE = 100 * PS
STEP = 10 * PS


# ==============================================================================
# Known waveforms
# ==============================================================================

def square(duty, start=0.0, stop=SPAN + 2 * TCHOP, delay=0.0):
    """A 0 to VDD square of period TCHOP, sampled every STEP, and its complement.

    The edges are linear over EDGE and centred on their mid-level crossings:
    rises at delay + k TCHOP and falls duty TCHOP later. Before delay both
    lines rest with a low.
    """
    times = [start + index * STEP for index in range(int(round((stop - start) / STEP)) + 1)]
    values = []
    for time in times:
        if time < delay - EDGE / 2:
            values.append(0.0)
            continue
        phase = (time - delay + EDGE / 2) % TCHOP
        fall = duty * TCHOP
        if phase < EDGE:
            level = phase / EDGE
        elif phase < fall:
            level = 1.0
        elif phase < fall + EDGE:
            level = 1 - (phase - fall) / EDGE
        else:
            level = 0.0
        values.append(level * VDD)
    return times, values, [VDD - value for value in values]


def test_the_known_square_is_what_it_claims():
    times, a, b = square(0.5)
    at = dict(zip((round(time / PS) for time in times), a))
    assert at[0] == pytest.approx(VDD / 2) and at[50] == pytest.approx(VDD)
    # the fall's mid-level lies at 4081.6 ps
    assert at[4080] == pytest.approx(VDD / 2, abs=0.02) and at[4140] == pytest.approx(0.0)


# ==============================================================================
# Edge count
# ==============================================================================

def test_the_expected_count_is_that_of_the_span():
    assert drive_modes.EXPECTED_EDGES == pytest.approx(49.0)


@pytest.mark.parametrize("phase", [0.1, 0.3, 0.6, 0.9])
def test_a_running_chopper_gives_its_edges_at_any_phase(phase):
    times, a, b = square(0.5)
    start = (1 + phase) * TCHOP
    assert len(drive_modes.edges(times, a, b, start, start + SPAN)) == 49


def test_edges_alternate_in_direction():
    times, a, b = square(0.5)
    found = drive_modes.edges(times, a, b, 0.25 * TCHOP, 0.25 * TCHOP + SPAN)
    assert [rising for _, rising in found[:4]] == [False, True, False, True]
    assert found[1][0] == pytest.approx(TCHOP, abs=1e-3 * PS)


def test_a_late_chopper_loses_its_edges():
    # starts 50 ns into the span: 150 ns of edges, rises at 50 ns + k TCHOP
    times, a, b = square(0.5, delay=50e-9)
    found = drive_modes.edges(times, a, b, 0.0, SPAN)
    assert len(found) == math.floor(2 * 150e-9 / TCHOP) + 1
    assert found[0][0] == pytest.approx(50e-9, abs=1e-3 * PS)


def test_a_stopped_chopper_has_no_edges():
    times, a, _ = square(0.5)
    assert drive_modes.edges(times, [VDD] * len(times), [0.0] * len(times), 0.0, SPAN) == []


# ==============================================================================
# Duty
# ==============================================================================

@pytest.mark.parametrize("duty", [0.47, 0.5, 0.52])
@pytest.mark.parametrize("phase", [0.1, 0.55])
def test_duty_of_a_known_square(duty, phase):
    times, a, b = square(duty)
    start = (1 + phase) * TCHOP
    assert drive_modes.running_duty(times, a, b, start, start + SPAN) == pytest.approx(duty, abs=1e-9)


def test_swapped_lines_turn_the_duty():
    times, a, b = square(0.52)
    assert drive_modes.running_duty(times, b, a, 0.3 * TCHOP, 0.3 * TCHOP + SPAN) == pytest.approx(0.48, abs=1e-9)


def test_the_duty_ignores_the_partial_periods_at_the_ends():
    # the window holds 24.5 periods, and its share of high time would read 0.51
    times, a, b = square(0.5)
    start = 0.75 * TCHOP
    picked, (high, low) = drive_modes.drive.window(times, [a, b], start, start + SPAN)
    share = drive_modes.drive.time_where(picked, [[x - y for x, y in zip(high, low)]]) / SPAN
    assert share == pytest.approx(25 * 0.5 / 24.5 - 0.25 / 24.5, abs=1e-9)
    assert drive_modes.running_duty(times, a, b, start, start + SPAN) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("level, duty", [(VDD, 1.0), (0.0, 0.0)])
def test_a_stopped_chopper_reads_its_level(level, duty):
    times, _, _ = square(0.5)
    stuck = [level] * len(times)
    assert drive_modes.running_duty(times, stuck, [VDD - level] * len(times), 0.0, SPAN) == duty


# ==============================================================================
# Shortest half period
# ==============================================================================

@pytest.mark.parametrize("duty", [0.47, 0.52])
def test_the_shortest_half_of_a_known_square(duty):
    times, a, b = square(duty)
    expected = min(duty, 1 - duty) * TCHOP
    assert drive_modes.shortest_half(times, a, b, 1.3 * TCHOP, 1.3 * TCHOP + SPAN) == pytest.approx(expected, abs=1e-3 * PS)


def test_a_runt_across_the_start_is_found():
    # a low gap of 500 ps from 50 ps before the start
    times, a, b = square(0.5)
    start = 1.2 * TCHOP
    for index, time in enumerate(times):
        if start - 50 * PS - EDGE / 2 <= time <= start + 450 * PS + EDGE / 2:
            level = min(1.0, max(0.0, (min(time - start + 50 * PS, start + 450 * PS - time) + EDGE / 2) / EDGE))
            a[index], b[index] = VDD * (1 - level), VDD * level
    assert drive_modes.shortest_half(times, a, b, start, start + SPAN) == pytest.approx(500 * PS, abs=1e-3 * PS)


def test_a_stopped_chopper_has_the_span_as_its_shortest_half():
    times, _, _ = square(0.5)
    assert drive_modes.shortest_half(times, [VDD] * len(times), [0.0] * len(times), 0.0, SPAN) == SPAN


# ==============================================================================
# Worst case
# ==============================================================================

@pytest.mark.parametrize("order", [(3, 11), (11, 3)])
def test_the_furthest_duty_is_worst_in_either_order(order):
    duties = {3: 0.5031, 11: 0.4952}
    cases = {state: {"duty": duties[state]} for state in order}
    assert drive_modes.worst(cases, 0.5) == 11


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_a_duty_below_the_steady_one_counts_by_its_distance(order):
    duties = {0: 0.4990, 7: 0.5020}
    cases = {state: {"duty": duties[state]} for state in order}
    assert drive_modes.worst(cases, 0.5) == 7


def test_equal_cases_give_the_first():
    cases = {state: {"duty": 0.5012} for state in (5, 2, 9)}
    assert drive_modes.worst(cases, 0.5) == 5


@pytest.mark.parametrize("cases", [{}, {4: {"duty": math.nan}}, {4: {"duty": None}}])
def test_no_usable_case_fails(cases):
    with pytest.raises(MeasureError):
        drive_modes.worst(cases, 0.5)


# ==============================================================================
# Unusable records
# ==============================================================================

FIGURES = [drive_modes.edges, drive_modes.running_duty, drive_modes.shortest_half]


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("column", [0, 1, 2])
def test_a_nan_fails(figure, column):
    record = [list(values) for values in square(0.5)]
    record[column][1234] = math.nan
    with pytest.raises(MeasureError):
        figure(*record, TCHOP, TCHOP + SPAN)


@pytest.mark.parametrize("figure", FIGURES)
def test_unequal_lengths_fail(figure):
    times, a, b = square(0.5)
    with pytest.raises(MeasureError):
        figure(times, a, b[:-1], TCHOP, TCHOP + SPAN)


@pytest.mark.parametrize("figure", FIGURES)
def test_falling_times_fail(figure):
    times, a, b = square(0.5)
    times[100], times[101] = times[101], times[100]
    with pytest.raises(MeasureError):
        figure(times, a, b, TCHOP, TCHOP + SPAN)


@pytest.mark.parametrize("figure", FIGURES)
def test_a_record_shorter_than_the_span_fails(figure):
    times, a, b = square(0.5, stop=SPAN)
    with pytest.raises(MeasureError):
        figure(times, a, b, TCHOP, TCHOP + SPAN)


def test_a_garbled_wrdata_file_fails(tmp_path):
    times, a, b = square(0.5)
    path = tmp_path / "step_00.dat"
    lines = [f"{time:.10e} {first:.10e} {time:.10e} {second:.10e}" for time, first, second in zip(times, a, b)]
    lines[700] = lines[700][:20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)


# ==============================================================================
# Decks
# ==============================================================================

class Corner:
    vdd = 1.14
    vddc = 1.14
    corner = "ss_cold"


def test_the_states_span_one_chopper_period():
    falls = [drive_modes.select_fall(state) for state in range(drive_modes.STATES)]
    steps = [later - earlier for earlier, later in zip(falls, falls[1:])]
    assert steps == pytest.approx([TLO] * 15, abs=1e-3 * PS)
    assert falls[-1] - falls[0] + TLO == pytest.approx(TCHOP, abs=1e-3 * PS)


def element(circuit, name):
    rows = [row.split() for row in circuit.split("\n") if row.split()[:1] == [name]]
    assert len(rows) == 1
    return rows[0]


def test_the_ramp_feeds_both_drive_cells_from_the_ramped_supply():
    circuit = drive_modes.ramp_circuit(Corner())
    assert element(circuit, "XLO")[-3] == "VDDC" and element(circuit, "XCHD")[-3] == "VDDC"
    assert " ".join(element(circuit, "Vddc")[3:]) == "pwl(0 0 3.000000e-07 1.14)"
    assert element(circuit, "Vlip")[3].startswith("pulse(") and element(circuit, "Vcip")[3].startswith("pulse(")
    assert element(circuit, "Vsel")[3:5] == ["dc", "0"]


def test_the_step_drops_chsel_at_its_state():
    circuit = drive_modes.step_circuit(Corner(), 5)
    words = " ".join(element(circuit, "Vsel")[3:]).strip("pwl()").split()
    fall = drive_modes.select_fall(5)
    assert [float(word) for word in words[-4:]] == pytest.approx([fall - 50 * PS, 1.14, fall + 50 * PS, 0.0])
    assert element(circuit, "XCHD")[-3] == "VDDC"


def test_a_missing_element_fails():
    with pytest.raises(MeasureError):
        drive_modes.replaced("Vdd VDD 0 1.2\n", ["Vsel  CHSEL 0     0"])
