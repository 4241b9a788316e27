# ------------------------------------------------------------------------------
# test_measure.py   known answers for the bench measurements
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ==============================================================================
# Conversion gain
# ==============================================================================

def test_gain_known_answer():
    # 181.8 mV either way of zero from a 10 mV EMF is a gain of 18.18, 25.19 dB
    assert measure.gain_db(0.1818, -0.1818, 10e-3) == pytest.approx(25.192, abs=1e-3)


def test_gain_uses_half_the_difference():
    # an offset common to both phases cancels; a factor of 2 would move it 6 dB
    assert measure.gain_db(0.2, 0.0, 10e-3) == pytest.approx(20.0, abs=1e-9)


def test_gain_refuses_an_inverted_channel():
    with pytest.raises(MeasureError):
        measure.gain_db(-0.18, 0.18, 10e-3)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.1"])
def test_gain_refuses_garbled_input(value):
    with pytest.raises(MeasureError):
        measure.gain_db(value, -0.1, 10e-3)


def test_settled_window():
    assert measure.settled(0.1000, 0.1004, 1e-3) == pytest.approx(0.1002)
    with pytest.raises(MeasureError):
        measure.settled(0.100, 0.103, 1e-3)
    with pytest.raises(MeasureError):
        measure.settled(0.103, 0.100, 1e-3)


# ==============================================================================
# Noise scaling
# ==============================================================================

def test_source_term_reads_two_nanovolts():
    # 100 ohm at 27 C is 1.287 nV/rtHz held, and pi/2 of that once folded
    held = measure.source_noise(100, 300.15)
    assert held == pytest.approx(1.2874e-9, rel=1e-3)
    assert measure.rf_side_noise({"rrfp": held / 2 ** 0.5, "rrfn": held / 2 ** 0.5}, 1.0) == pytest.approx(2.02e-9, rel=5e-3)


def test_rf_side_is_referred_through_its_own_transfer():
    # the same output noise through a transfer twice as large is half the input noise
    assert measure.rf_side_noise({"a": 4e-9}, 2.0) == pytest.approx(4e-9 / 2 * math.pi / 2)
    with pytest.raises(MeasureError):
        measure.rf_side_noise({"a": 4e-9}, 0.0)


def test_baseband_is_referred_through_the_conversion_gain():
    assert measure.baseband_noise({"a": 30e-9, "b": 40e-9}, 10.0) == pytest.approx(5e-9)
    with pytest.raises(MeasureError):
        measure.baseband_noise({"a": 30e-9}, -10.0)


def test_switching_pair_known_answer():
    # two pairs of 1 mA at 0.6 V amplitude, 300 K, gamma 1: 2 x 16 kT I / (pi A)
    expected = math.sqrt(2 * 16 * measure.BOLTZMANN * 300 * 1e-3 / (math.pi * 0.6))
    assert measure.switching_pair_noise(1e-3, 0.6, 300) == pytest.approx(expected)
    assert measure.switching_pair_noise(1e-3, 0.6, 300) == pytest.approx(8.39e-12, rel=5e-3)
    with pytest.raises(MeasureError):
        measure.switching_pair_noise(0, 0.6, 300)


def test_total_is_root_sum_square():
    assert measure.total_noise({"a": 3e-9, "b": 4e-9}) == pytest.approx(5e-9)
    with pytest.raises(MeasureError):
        measure.total_noise({})
    with pytest.raises(MeasureError):
        measure.total_noise({"a": math.nan})


def test_device_totals_drop_the_parts():
    text = (CASES / "noise_listing.txt").read_text()
    totals = measure.device_totals(text)
    assert totals == {"n.xm1.nsg13_lv_nmos": pytest.approx(1.159934e-08), "n.xr1.nr1": pytest.approx(1.419409e-09)}
    assert measure.device_parts(text, "n.xm1.nsg13_lv_nmos")["flicker"] == pytest.approx(1.106708e-08)


def test_device_totals_refuse_garbled_listings():
    with pytest.raises(MeasureError):
        measure.device_totals("no noise here\n")
    with pytest.raises(MeasureError):
        measure.device_totals("onoise_n.xm1.nsg13_lv_nmos = 1.2e-9x\n")


# ==============================================================================
# Trim
# ==============================================================================

def ladder(lsb=1.5e-3, carry=None, start=-47e-3):
    table = [start + code * lsb for code in range(64)]
    if carry is not None:
        # the codes from 32 up move by an extra (carry - 1) LSB
        table = [value + (carry - 1) * lsb * (code >= 32) for code, value in enumerate(table)]
    return table


def test_table_steps_give_largest_and_mean_step():
    step, mean = measure.table_steps(ladder(carry=1.5))
    assert step == pytest.approx(2.25e-3, rel=1e-9, abs=0)
    assert mean == pytest.approx((63 * 1.5e-3 + 0.75e-3) / 63, rel=1e-9, abs=0)
    assert measure.table_steps(list(reversed(ladder(carry=1.5))))[0] == pytest.approx(2.25e-3, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.table_steps([1e-3] * 64)


def test_planted_carry_step_reads_as_one_and_a_half_lsb():
    table = ladder(carry=1.5)
    assert measure.largest_step(table) / 1.5e-3 == pytest.approx(1.5)


def test_step_picks_the_worst_in_either_order():
    assert measure.largest_step([0.0, 1.0, 3.0, 4.0]) == pytest.approx(2.0)
    assert measure.largest_step([4.0, 3.0, 1.0, 0.0]) == pytest.approx(2.0)
    assert measure.largest_step([0.0, 2.0, 3.0, 4.0]) == pytest.approx(2.0)
    assert measure.largest_step([0.0, 1.0, 2.0, 4.0]) == pytest.approx(2.0)


def test_step_refuses_a_short_or_garbled_table():
    with pytest.raises(MeasureError):
        measure.largest_step([1.0])
    with pytest.raises(MeasureError):
        measure.largest_step([0.0, math.nan, 1.0])


def test_span_margin_and_reachable_offsets():
    table = ladder()
    # 10 mV of offset at code 32 moves to -37..+57.5 mV minus 10, reachable -57..+37.5 around it
    margin = measure.span_margin(10e-3, table, 32)
    assert margin == pytest.approx(min(10e-3 + 31 * 1.5e-3, 32 * 1.5e-3 - 10e-3))
    assert measure.reachable(10e-3, table, 32)[25] == pytest.approx(10e-3 - 7 * 1.5e-3)
    # the same offset of the other sign is reached at the mirrored code
    assert measure.reachable(-10e-3, table, 32)[39] == pytest.approx(-10e-3 + 7 * 1.5e-3)


def test_span_margin_goes_negative_out_of_range():
    assert measure.span_margin(60e-3, ladder(), 32) < 0
    assert measure.span_margin(-60e-3, ladder(), 32) < 0


def test_ladder_step_formula():
    # 2 x 2.2 kohm x 22 uA / 64 = 1.5125 mV
    assert measure.ladder_step(2.2e3, 22e-6) == pytest.approx(1.5125e-3)


# ==============================================================================
# Loops
# ==============================================================================

def two_pole(frequency, dc_gain=1000.0, first=1e4, second=10e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def sweep():
    return [10 ** (1 + index / 20) for index in range(160)]


def test_margin_of_a_two_pole_loop():
    frequencies = sweep()
    crossing, margin = measure.loop_margin(frequencies, [two_pole(f) for f in frequencies])
    # crossover where |T| = 1: about 7.86 MHz, margin 180 - 90 - atan(0.786) = 51.8 degrees
    assert crossing == pytest.approx(7.86e6, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_margin_refuses_positive_feedback():
    frequencies = sweep()
    with pytest.raises(MeasureError):
        measure.loop_margin(frequencies, [-two_pole(f) for f in frequencies])


def test_margin_refuses_no_crossover_and_garbled_sweeps():
    frequencies = sweep()
    with pytest.raises(MeasureError):
        measure.loop_margin(frequencies, [two_pole(f, dc_gain=0.5) for f in frequencies])
    with pytest.raises(MeasureError):
        measure.loop_margin(frequencies[:1], [1000])
    with pytest.raises(MeasureError):
        measure.loop_margin(list(reversed(frequencies)), [two_pole(f) for f in frequencies])


def test_middlebrook_recovers_the_loop():
    # a loop of gain T split at a node with impedances Zx (driver) and Zy (load)
    for loop_gain, driver, load in [(100, 10.0, 1e3), (100, 1e3, 10.0), (5 - 3j, 200.0, 300.0)]:
        tv = loop_gain * (1 + driver / load) + driver / load
        ti = loop_gain * (1 + load / driver) + load / driver
        assert measure.middlebrook(tv, ti) == pytest.approx(loop_gain)


# ==============================================================================
# Start-up
# ==============================================================================

def exponential(tau, final, ripple=0.0, period=8e-9, stop=4e-6, step=1e-9):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [final * (1 - math.exp(-t / tau)) + ripple * math.sin(2 * math.pi * t / period) for t in times]


def test_settle_time_of_an_exponential():
    # within 10 mV of 0.75 V after tau ln(75), about 0.43 us for tau 0.1 us
    times, values = exponential(0.1e-6, 0.75)
    settle = measure.settle_time(times, {"cm": values}, 10e-3, 8e-9)
    assert settle == pytest.approx(0.1e-6 * math.log(75), rel=0.05)


def test_settle_time_ignores_chopper_ripple():
    times, values = exponential(0.1e-6, 0.75, ripple=30e-3)
    assert measure.settle_time(times, {"cm": values}, 10e-3, 8e-9) == pytest.approx(0.1e-6 * math.log(75), rel=0.08)


def test_settle_time_takes_the_slowest_node_in_either_order():
    times, fast = exponential(0.1e-6, 0.75)
    _, slow = exponential(0.3e-6, 0.75)
    one = measure.settle_time(times, {"a": fast, "b": slow}, 10e-3, 8e-9)
    two = measure.settle_time(times, {"b": slow, "a": fast}, 10e-3, 8e-9)
    assert one == two == pytest.approx(0.3e-6 * math.log(75), rel=0.05)


def test_settle_time_refuses_garbled_records():
    times, values = exponential(0.1e-6, 0.75)
    with pytest.raises(MeasureError):
        measure.settle_time(times, {"cm": values[:-5]}, 10e-3, 8e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(times[:3], {"cm": values[:3]}, 10e-3, 8e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(times, {}, 10e-3, 8e-9)


def test_final_mean():
    times, values = exponential(0.1e-6, 0.75, ripple=30e-3)
    assert measure.final_mean(times, values, 8e-9) == pytest.approx(0.75, abs=1e-3)
