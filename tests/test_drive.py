# ------------------------------------------------------------------------------
# test_drive.py   clock drive waveform figures, known answers
# ------------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drive  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 1.2
PERIOD = 500 * PS
EDGE = 80 * PS
HIGH = 260 * PS
RISE = 150 * PS
PERIODS = 8


# ==============================================================================
# Known waveforms
# ==============================================================================

def ramp_points(start, edge, low, high):
    return [(start, low), (start + edge, high)]


def complementary_pair(overlaps=None, overlap=30 * PS, periods=PERIODS):
    """Sampled a and b, a rising at RISE in every period and falling HIGH later.

    Each transition moves the rising signal first, and the falling one
    follows after its overlap (negative: leads by it). Both are 0 to 100 %
    ramps of EDGE, so a crossing lies at VDD (EDGE + overlap) / (2 EDGE), half
    way through, and the two are beyond VDD/2 together for the overlap.
    overlaps, one a crossing in the order of the record, replace overlap.
    The record is whole periods from 0, and the edges of the periods on
    either side make it periodic.
    """
    order = [(index, kind) for index in range(-1, periods + 1) for kind in ("rise", "fall")]
    inside = [(index, kind) for index, kind in order if 0 <= index < periods]
    shift = dict.fromkeys(order, overlap)
    if overlaps is not None:
        assert len(overlaps) == len(inside)
        shift.update(zip(inside, overlaps))
    a_points, b_points = [], []
    for index, kind in order:
        start = index * PERIOD + RISE + (HIGH if kind == "fall" else 0)
        lead, follow = (a_points, b_points) if kind == "rise" else (b_points, a_points)
        lead += ramp_points(start, EDGE, 0.0, VDD)
        follow += ramp_points(start + shift[index, kind], EDGE, VDD, 0.0)
    times = [step * PS for step in range(int(round(periods * PERIOD / PS)) + 1)]
    return times, sample(a_points, times), sample(b_points, times)


def reference_pin(lead, periods=PERIODS):
    """A pin whose rising mid-level crossing is lead ahead of the crossing where a rises."""
    middle = RISE + (EDGE + 30 * PS) / 2 - lead
    points = []
    for index in range(-1, periods + 1):
        points += ramp_points(index * PERIOD + middle - EDGE / 2, EDGE, 0.0, VDD)
        points += ramp_points(index * PERIOD + middle + HIGH - EDGE / 2, EDGE, VDD, 0.0)
    times = [step * PS for step in range(int(round(periods * PERIOD / PS)) + 1)]
    return sample(points, times)


def sample(points, times):
    values, index = [], 0
    for time in times:
        while index + 1 < len(points) and points[index + 1][0] <= time:
            index += 1
        (start, first), (end, last) = points[index], points[min(index + 1, len(points) - 1)]
        if time <= start or end <= start:
            values.append(first)
        else:
            values.append(first + (last - first) * (time - start) / (end - start))
    return values


def test_the_known_pair_is_what_it_claims():
    times, a, b = complementary_pair()
    # LOP rises from 150 to 230 ps, LON falls from 180 to 260 ps
    at = {round(time / PS): (first, second) for time, first, second in zip(times, a, b)}
    assert at[150] == pytest.approx((0.0, VDD)) and at[180] == pytest.approx((0.45, VDD))
    assert at[230] == pytest.approx((VDD, 0.45)) and at[260] == pytest.approx((VDD, 0.0))
    assert at[0] == pytest.approx(at[500]) and at[0] == pytest.approx(at[4000])


# ==============================================================================
# Crossing level
# ==============================================================================

def test_crossing_level_of_an_overlapping_pair():
    times, a, b = complementary_pair()
    levels = [level for _, level, _ in drive.crossings(times, a, b, VDD, PERIOD)]
    assert len(levels) == 2 * PERIODS
    assert levels == pytest.approx([0.825] * len(levels), abs=1e-9)
    assert drive.lowest_crossing(times, a, b, VDD, PERIOD) == pytest.approx(0.6875, abs=1e-9)
    assert drive.highest_crossing(times, a, b, VDD, PERIOD) == pytest.approx(0.6875, abs=1e-9)


def test_crossing_times_and_directions():
    times, a, b = complementary_pair()
    found = drive.crossings(times, a, b, VDD, PERIOD)
    assert [round(time / PS, 6) for time, _, _ in found[:3]] == [205, 465, 705]
    assert [rising for _, _, rising in found[:4]] == [True, False, True, False]


def test_crossing_level_of_a_gapped_pair():
    times, a, b = complementary_pair(overlap=-30 * PS)
    assert drive.highest_crossing(times, a, b, VDD, PERIOD) == pytest.approx(0.3125, abs=1e-9)


def overlaps_with(index, value, base=30 * PS):
    overlaps = [base] * (2 * PERIODS)
    overlaps[index] = value
    return overlaps


@pytest.mark.parametrize("index", [0, 7, -1])
def test_lowest_crossing_wherever_it_lies(index):
    times, a, b = complementary_pair(overlaps_with(index, 10 * PS))
    levels = [level for _, level, _ in drive.crossings(times, a, b, VDD, PERIOD)]
    assert min(levels) == levels[index]
    assert drive.lowest_crossing(times, a, b, VDD, PERIOD) == pytest.approx(0.5625, abs=1e-9)
    assert drive.highest_crossing(times, a, b, VDD, PERIOD) == pytest.approx(0.6875, abs=1e-9)


@pytest.mark.parametrize("index", [0, 7, -1])
def test_highest_crossing_wherever_it_lies(index):
    times, a, b = complementary_pair(overlaps_with(index, -10 * PS, base=-30 * PS))
    levels = [level for _, level, _ in drive.crossings(times, a, b, VDD, PERIOD)]
    assert max(levels) == levels[index]
    assert drive.highest_crossing(times, a, b, VDD, PERIOD) == pytest.approx(0.4375, abs=1e-9)
    assert drive.lowest_crossing(times, a, b, VDD, PERIOD) == pytest.approx(0.3125, abs=1e-9)


def test_crossing_level_is_a_share_of_the_supply():
    times, a, b = complementary_pair()
    scaled = [value * 2 for value in a], [value * 2 for value in b]
    assert drive.lowest_crossing(times, *scaled, 2 * VDD, PERIOD) == pytest.approx(0.6875, abs=1e-9)


# ==============================================================================
# Overlap
# ==============================================================================

def test_overlap_high_of_an_overlapping_pair():
    times, a, b = complementary_pair()
    assert drive.overlap(times, a, b, VDD, PERIOD) == pytest.approx(30 * PS, abs=1e-3 * PS)
    assert drive.overlap(times, a, b, VDD, PERIOD, high=False) == pytest.approx(0.0, abs=1e-3 * PS)
    assert drive.overlap(times, b, a, VDD, PERIOD) == pytest.approx(30 * PS, abs=1e-3 * PS)


def test_overlap_low_of_a_gapped_pair():
    times, a, b = complementary_pair(overlap=-30 * PS)
    assert drive.overlap(times, a, b, VDD, PERIOD, high=False) == pytest.approx(30 * PS, abs=1e-3 * PS)
    assert drive.overlap(times, a, b, VDD, PERIOD) == pytest.approx(0.0, abs=1e-3 * PS)


def test_overlap_is_a_mean_per_crossing():
    overlaps = [10 * PS, 50 * PS] * PERIODS
    times, a, b = complementary_pair(overlaps)
    assert drive.overlap(times, a, b, VDD, PERIOD) == pytest.approx(30 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("overlap", [12 * PS, 45 * PS])
def test_overlap_follows_the_edges(overlap):
    times, a, b = complementary_pair(overlap=overlap)
    assert drive.overlap(times, a, b, VDD, PERIOD) == pytest.approx(overlap, abs=1e-3 * PS)


# ==============================================================================
# Duty
# ==============================================================================

def test_duty_of_the_known_pair():
    times, a, b = complementary_pair()
    assert drive.duty(times, a, b, VDD, PERIOD) == pytest.approx(0.52, abs=1e-6)


def test_swapped_lines_turn_the_duty():
    times, a, b = complementary_pair()
    assert drive.duty(times, b, a, VDD, PERIOD) == pytest.approx(0.48, abs=1e-6)


def test_a_late_fall_lengthens_the_duty():
    # the falls cross 20 ps further into their edges than the rises, so a is high 20 ps longer
    times, a, b = complementary_pair([10 * PS, 50 * PS] * PERIODS)
    assert drive.duty(times, a, b, VDD, PERIOD) == pytest.approx(0.56, abs=1e-6)


def test_own_duty_error_beyond_the_pins():
    # a cell 0.3 points low: 51.7 % and 47.7 % against a 2 % pin error
    assert drive.own_duty_error([51.7, 47.7], 0.02) == pytest.approx(0.3, abs=1e-9)
    assert drive.own_duty_error([47.7, 51.7], 0.02) == pytest.approx(0.3, abs=1e-9)
    assert drive.own_duty_error([50.4, 49.9], 0.0) == pytest.approx(0.4, abs=1e-9)


def test_a_cell_that_shrinks_the_pin_error_reads_negative():
    assert drive.own_duty_error([51.5, 48.5], 0.02) == pytest.approx(-0.5, abs=1e-9)


def test_duty_residual_of_both_senses():
    assert drive.duty_residual(51.7, 47.7) == pytest.approx(-0.3, abs=1e-9)
    assert drive.duty_residual(47.7, 51.7) == pytest.approx(-0.3, abs=1e-9)
    assert drive.duty_residual(52.6, 48.2) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("duties", [[], [0.0, 50.0], [50.0, 100.0], [float("nan")]])
def test_no_duty_or_a_duty_out_of_range_fails(duties):
    with pytest.raises(MeasureError):
        drive.own_duty_error(duties, 0.02)


def test_sense_agrees_with_the_sign_of_the_residual():
    assert drive.sense_agrees(0.3, 1) == 1 and drive.sense_agrees(-0.3, -1) == 1
    assert drive.sense_agrees(0.3, -1) == 0 and drive.sense_agrees(-0.3, 1) == 0
    with pytest.raises(MeasureError):
        drive.sense_agrees(0.3, 0)


def lo_run(duty, delay, crossing=0.95, overlap=40.0):
    return {"duty": duty, "delay": delay, "crossing": crossing, "overlap": overlap}


def test_lo_figures_over_both_senses_and_skews():
    runs = {(+1, +1): {"i": lo_run(51.6, 190.0, 0.93)}, (-1, +1): {"i": lo_run(47.8, 191.0, 0.91, 45.0)},
            (+1, -1): {"i": lo_run(51.8, 189.0)}, (-1, -1): {"i": lo_run(47.6, 192.0, 0.92)}}
    figures = drive.lo_figures(runs)
    # the senses' duties are those with LIN late, (+1, +1) and (-1, +1)
    assert figures["lo_duty_plus_pct"] == pytest.approx(51.6) and figures["lo_duty_minus_pct"] == pytest.approx(47.8)
    assert figures["lo_duty_residual_pct"] == pytest.approx(-0.3)
    assert figures["lo_duty_own_error_pct"] == pytest.approx(0.4)
    assert figures["lo_crossing_vdd"] == pytest.approx(0.91) and figures["lo_overlap_ps"] == pytest.approx(45.0)
    assert figures["lo_delay_ps"] == pytest.approx(190.5)
    assert "lo_iq_phase_deg" not in figures


@pytest.mark.parametrize("order", [1, -1])
def test_the_iq_phase_from_two_cells_either_way(order):
    i_delay, q_delay = (190.0, 192.0)[::order]
    runs = {(+1, +1): {"i": lo_run(52.0, i_delay), "q": lo_run(52.1, q_delay, 0.90)}}
    figures = drive.lo_figures(runs)
    assert figures["lo_iq_delay_ps"] == pytest.approx(2.0)
    assert figures["lo_iq_phase_deg"] == pytest.approx(2e-12 * 1.96e9 * 360)
    assert figures["lo_crossing_vdd"] == pytest.approx(0.90)
    assert figures["lo_duty_own_error_pct"] == pytest.approx(0.1)
    assert "lo_duty_residual_pct" not in figures


def chop_run(duty, crossing=0.15, overlap=80e-12):
    return {"duty": duty / 100, "crossing": crossing, "overlap": overlap}


def test_chop_figures_with_a_fifty_percent_pin():
    runs = {(0, +1): chop_run(49.8), (0, -1): chop_run(49.6, 0.18), (+1, +1): chop_run(50.8, 0.16, 90e-12), (-1, +1): chop_run(48.6)}
    figures = drive.chop_figures(runs)
    assert figures["chop_duty_pct"] == pytest.approx(49.7)
    assert figures["chop_duty_residual_pct"] == pytest.approx(-0.3)
    assert figures["chop_duty_own_error_pct"] == pytest.approx(0.4)
    assert figures["chop_crossing_vdd"] == pytest.approx(0.18) and figures["chop_overlap_ps"] == pytest.approx(90.0)


def test_chop_figures_without_a_sense_fail():
    with pytest.raises(MeasureError):
        drive.chop_figures({(0, +1): chop_run(49.8), (+1, +1): chop_run(50.8)})


def test_period_of_the_known_pair():
    times, a, b = complementary_pair()
    assert drive.period_error(times, a, b, VDD, PERIOD) == pytest.approx(0.0, abs=1e-3 * PS)


def test_a_period_one_part_in_1000_off_reads_half_a_picosecond():
    times, a, b = complementary_pair()
    assert drive.period_error(times, a, b, VDD, PERIOD * 1.001) == pytest.approx(0.5 * PS, abs=1e-3 * PS)
    assert drive.period_error(times, a, b, VDD, PERIOD * 0.999) == pytest.approx(0.5 * PS, abs=1e-3 * PS)


def test_a_period_needs_two_rising_crossings():
    times, a, b = complementary_pair(periods=1)
    with pytest.raises(MeasureError):
        drive.period_error(times, a, b, VDD, PERIOD)


# ==============================================================================
# Delay
# ==============================================================================

def test_delay_from_the_pin():
    times, a, b = complementary_pair()
    assert drive.delay(times, a, b, VDD, PERIOD, reference_pin(120 * PS)) == pytest.approx(120 * PS, abs=1e-3 * PS)


def test_delay_to_the_swapped_lines_is_to_the_other_crossing():
    times, a, b = complementary_pair()
    assert drive.delay(times, b, a, VDD, PERIOD, reference_pin(120 * PS)) == pytest.approx(380 * PS, abs=1e-3 * PS)


def test_an_inverted_pin_moves_the_delay():
    # its rising edge is the pin's fall at 345 ps, and a next rises at 705 ps
    times, a, b = complementary_pair()
    inverted = [VDD - value for value in reference_pin(120 * PS)]
    assert drive.delay(times, a, b, VDD, PERIOD, inverted) == pytest.approx(360 * PS, abs=1e-3 * PS)


def test_a_flat_pin_has_no_delay():
    times, a, b = complementary_pair()
    with pytest.raises(MeasureError):
        drive.delay(times, a, b, VDD, PERIOD, [VDD] * len(times))


def test_a_short_pin_record_fails():
    times, a, b = complementary_pair()
    with pytest.raises(MeasureError):
        drive.delay(times, a, b, VDD, PERIOD, reference_pin(120 * PS)[:-1])


# ==============================================================================
# Unusable records
# ==============================================================================

FIGURES = [drive.lowest_crossing, drive.highest_crossing, drive.overlap, drive.duty]


@pytest.mark.parametrize("figure", FIGURES)
def test_no_crossing_in_the_record_fails(figure):
    times, a, _ = complementary_pair()
    with pytest.raises(MeasureError):
        figure(times, a, [-0.1] * len(times), VDD, PERIOD)


@pytest.mark.parametrize("figure", FIGURES)
def test_too_few_points_fail(figure):
    with pytest.raises(MeasureError):
        figure([0.0, PERIOD], [0.0, VDD], [VDD, 0.0], VDD, PERIOD)


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("column", [0, 1, 2])
def test_a_nan_fails(figure, column):
    record = [list(values) for values in complementary_pair()]
    record[column][1234] = math.nan
    with pytest.raises(MeasureError):
        figure(*record, VDD, PERIOD)


@pytest.mark.parametrize("figure", FIGURES)
def test_unequal_lengths_fail(figure):
    times, a, b = complementary_pair()
    with pytest.raises(MeasureError):
        figure(times, a, b[:-1], VDD, PERIOD)


@pytest.mark.parametrize("figure", FIGURES)
def test_a_record_of_part_periods_fails(figure):
    times, a, b = complementary_pair()
    cut = len(times) - 250
    with pytest.raises(MeasureError):
        figure(times[:cut], a[:cut], b[:cut], VDD, PERIOD)


@pytest.mark.parametrize("figure", FIGURES)
def test_falling_times_fail(figure):
    times, a, b = complementary_pair()
    times[100], times[101] = times[101], times[100]
    with pytest.raises(MeasureError):
        figure(times, a, b, VDD, PERIOD)


@pytest.mark.parametrize("figure", FIGURES)
def test_a_glitch_fails(figure):
    times, a, b = complementary_pair()
    # LON glitches up to LOP in the middle of its low half
    for index in range(300, 310):
        a[index], b[index] = VDD / 2, VDD
    with pytest.raises(MeasureError):
        figure(times, a, b, VDD, PERIOD)


def test_a_wrong_period_fails():
    times, a, b = complementary_pair()
    with pytest.raises(MeasureError):
        drive.duty(times, a, b, VDD, 2 * PERIOD)


# ==============================================================================
# Window and wrdata files
# ==============================================================================

def test_window_interpolates_its_ends():
    times = [0.0, 1.0, 2.0, 3.0]
    picked, (values,) = drive.window(times, [[0.0, 10.0, 20.0, 30.0]], 0.5, 2.25)
    assert picked == [0.5, 1.0, 2.0, 2.25]
    assert values == pytest.approx([5.0, 10.0, 20.0, 22.5])


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (1.0, 3.1), (2.0, 1.0)])
def test_a_window_outside_the_record_fails(start, stop):
    with pytest.raises(MeasureError):
        drive.window([0.0, 1.0, 2.0, 3.0], [[0.0, 1.0, 2.0, 3.0]], start, stop)


def write_wrdata(path, times, columns):
    path.write_text("".join(" ".join(f"{time:.10e} {values[index]:.10e}" for values in columns) + "\n"
                            for index, time in enumerate(times)))


def test_figures_from_a_wrdata_file(tmp_path):
    # the window opens and closes in the middle of the falls' edges
    times, a, b = complementary_pair(periods=PERIODS + 1)
    pin = reference_pin(120 * PS, periods=PERIODS + 1)
    path = tmp_path / "lo_drive.dat"
    write_wrdata(path, times, [pin, a, b])
    record, columns = measure.read_columns(path, 3)
    record, (pin, a, b) = drive.window(record, columns, PERIOD + 450 * PS, PERIODS * PERIOD + 450 * PS)
    assert drive.lowest_crossing(record, a, b, VDD, PERIOD) == pytest.approx(0.6875, abs=1e-6)
    assert drive.overlap(record, a, b, VDD, PERIOD) == pytest.approx(30 * PS, abs=1e-3 * PS)
    assert drive.duty(record, a, b, VDD, PERIOD) == pytest.approx(0.52, abs=1e-6)
    assert drive.delay(record, a, b, VDD, PERIOD, pin) == pytest.approx(120 * PS, abs=1e-3 * PS)


def test_a_garbled_wrdata_file_fails(tmp_path):
    times, a, b = complementary_pair()
    path = tmp_path / "chop_pin.dat"
    write_wrdata(path, times, [a, b])
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)


# ==============================================================================
# Pin capacitance
# ==============================================================================

@pytest.mark.parametrize("low, high", [(80e-15, 69e-15), (69e-15, 80e-15)])
def test_the_larger_capacitance_is_taken(low, high):
    assert drive.pin_capacitance({"lip_low_cap": low, "lip_high_cap": high}, "lip") == pytest.approx(80e-15)


@pytest.mark.parametrize("low, high", [(-5e-15, 4e-15), (4e-15, -5e-15), (0.0, 4e-15), (math.nan, 4e-15), (4e-15, math.inf)])
def test_an_unusable_capacitance_fails(low, high):
    with pytest.raises(MeasureError):
        drive.pin_capacitance({"cip_low_cap": low, "cip_high_cap": high}, "cip")


def test_a_missing_capacitance_fails():
    with pytest.raises(MeasureError):
        drive.pin_capacitance({"cin_low_cap": 4e-15}, "cin")


def capacitor_deck():
    """Two pins of known capacitance, one through 50 ohm and one driven directly, 20 fF between them.

    CHSEL's source starts with an AC input, which the control lines must turn
    off while LIP is read, or LIP would read 80 fF.
    """
    pins, levels = {"lip": "vlip", "chsel": "vsel"}, {"lip": VDD, "chsel": 0.0}
    return f"""* known pin capacitors
Vlip  LIPS  0     {VDD}
Rlip  LIPS  LIP   50
Clip  LIP   0     80f
Vsel  CHSEL 0     dc 0 ac 1
Csel  CHSEL 0     10f
Rsel  CHSEL 0     100k
Cx    LIP   CHSEL 20f
.control
{drive.capacitance_control(pins, levels, VDD)}.endc
.end
"""


def test_known_capacitors_read_back_positive(tmp_path):
    deck = tmp_path / "known.sp"
    deck.write_text(capacitor_deck())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = ngrun.values(done.stdout)
    for level in ("low", "high"):
        assert found[f"lip_{level}_cap"] == pytest.approx(100e-15, rel=1e-4)
        assert found[f"chsel_{level}_cap"] == pytest.approx(30e-15, rel=1e-4)
    assert drive.pin_capacitance(found, "lip") == pytest.approx(100e-15, rel=1e-4)
