# ------------------------------------------------------------------------------
# test_held_sources.py   deck sources against their generator
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_committed_held_sources_match_the_generator():
    assert (ROOT / "benches" / "held.sp").read_text() == ngrun.held_sources()


def test_held_sources_hold_both_quads_and_code_32():
    text = ngrun.held_sources()
    assert "Vlip  LIPS  0     {vdd}" in text and "Vcip  CIPS  0     {vdd}" in text
    assert "Vsel  CHSEL 0     0" in text
    assert "Vcode CODE  0     dc 32" in text
    assert " ac " not in text


def test_rf_without_ac_input_only_at_rest():
    with pytest.raises(MeasureError):
        ngrun.stimulus(ngrun.DeckSupply(), lo="held", chop="held", rf=10e-3, rf_ac=False)


# ==============================================================================
# Clock defects and RF phase steps
# ==============================================================================

def mid_level_times(words, vdd):
    """(first crossing, high time at mid-level, period) of pulse words V1 V2 TD TR TF PW PER."""
    low, high, delay, rise, fall, width, period = (float(word) for word in words)
    first = delay + rise / 2
    held = width + rise / 2 + fall / 2
    return first, held if high > low else period - held, period


def test_lo_pins_carry_duty_error_and_skew():
    clocks = ngrun.clock_pulses(SupplyOne(), lo_duty=0.02)
    lip = mid_level_times(clocks["vlip"], 1.2)
    lin = mid_level_times(clocks["vlin"], 1.2)
    assert lip[0] == pytest.approx(ngrun.EDGE, abs=1e-15)
    assert lin[0] - lip[0] == pytest.approx(10e-12, abs=1e-16 + 1e-17)
    assert lip[1] / lip[2] == pytest.approx(0.52, abs=1e-6)
    assert lin[1] / lin[2] == pytest.approx(0.48, abs=1e-6)


def test_chopper_pins_follow_their_own_defects():
    clocks = ngrun.clock_pulses(SupplyOne(), chop_duty=-0.05, chop_skew=0.0)
    cip = mid_level_times(clocks["vcip"], 1.2)
    cin = mid_level_times(clocks["vcin"], 1.2)
    assert cip[1] / cip[2] == pytest.approx(0.45, abs=1e-6)
    assert cin[0] == pytest.approx(cip[0], abs=1e-15)


def test_a_negative_skew_delays_the_other_pin():
    clocks = ngrun.clock_pulses(SupplyOne(), lo_skew=-10e-12, chop_skew=-10e-12)
    for plus, minus in (("vlip", "vlin"), ("vcip", "vcin")):
        first = mid_level_times(clocks[plus], 1.2)[0]
        second = mid_level_times(clocks[minus], 1.2)[0]
        assert first - second == pytest.approx(10e-12, abs=1e-16)


def test_a_duty_error_that_does_not_fit_is_refused():
    with pytest.raises(MeasureError):
        ngrun.clock_pulses(SupplyOne(), lo_duty=0.45)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_the_default_duty_takes_the_corner_sense(corner):
    supply = SupplyOne()
    supply.corner = corner
    clocks = ngrun.clock_pulses(supply)
    lip = mid_level_times(clocks["vlip"], 1.2)
    cip = mid_level_times(clocks["vcip"], 1.2)
    assert lip[1] / lip[2] == pytest.approx(0.5 + ngrun.DUTY_SENSE[corner]["lo"] * ngrun.LO_DUTY, abs=1e-6)
    assert cip[1] / cip[2] == pytest.approx(0.5 + ngrun.DUTY_SENSE[corner]["chop"] * ngrun.CHOP_DUTY, abs=1e-6)


def test_a_corner_without_a_sense_is_refused():
    supply = SupplyOne()
    supply.corner = "nokit_corner"
    with pytest.raises(MeasureError):
        ngrun.clock_pulses(supply)
    supply.corner = None
    with pytest.raises(MeasureError):
        ngrun.duty_error(supply, "chop")


def test_every_signed_off_corner_has_a_sense():
    corners = []
    for path in ("signoff/northchop.limits.toml", "benches/crossings.toml", "benches/vddc_split.toml"):
        corners += re.findall(r'(?ms)^\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"', (ROOT / path).read_text())
    assert len(corners) == 18
    assert sorted(corners) == sorted(ngrun.DUTY_SENSE)
    for sense in ngrun.DUTY_SENSE.values():
        assert sorted(sense) == ["chop", "lo"] and set(sense.values()) <= {-1, 1}


def test_the_start_up_deck_takes_the_chopper_sense():
    """startup.sp picks its chopper sense by the corner's supply, which must match the table."""
    deck = (ROOT / "benches" / "startup.sp").read_text()
    found = re.search(r"(?m)^\.param chopsense = \{vdd < 1\.17 \? (\S+) : \(vdd > 1\.23 \? (\S+) : (\S+)\)\}$", deck)
    assert found, "startup.sp has no chopsense line of the expected form"
    low, high, middle = (int(word) for word in found.groups())
    assert (low, middle, high) == tuple(ngrun.DUTY_SENSE[corner]["chop"] for corner in ("ss_cold", "tt", "ff_hot"))


def test_a_split_clock_supply_has_its_own_source():
    supply = SupplyOne()
    supply.corner, supply.vddc = "tt", 1.14
    text = ngrun.stimulus(supply, rf=0)
    assert "Vddr  VDDR  0     1.14" in text and "Vddc  VDDR  VDDC  0" in text
    assert "pulse(0 1.14" in text and "Vdd   VDD   0     1.2" in text


class SupplyOne:
    vdd = 1.2
    corner = "tt"


def rf_value(lines, time):
    """Sum of the sine sources on the RFP side at one time, as ngspice evaluates SIN with a delay."""
    total = 0.0
    for line in lines:
        words = line.split()
        if not words[1].startswith("RFP"):
            continue
        inner = line[line.index("sin(") + 4:line.rindex(")")].split()
        offset, amplitude, frequency, delay, _, phase = (float(word) for word in inner)
        angle = math.radians(phase)
        if time >= delay:
            angle += 2 * math.pi * frequency * (time - delay)
        total += offset + amplitude * math.sin(angle)
    return total


def test_rf_steps_turn_the_phase():
    period = ngrun.TLO
    steps = [(20 * period, 90.0), (40 * period, 180.0), (60 * period, 270.0)]
    lines = ngrun.rf_steps(0.01, 0.0, steps)
    for number, degrees in enumerate((0.0, 90.0, 180.0, 270.0)):
        start = number * 20 * period
        for fraction in (0.1, 0.3, 0.7):
            time = start + (5 + fraction) * period
            expected = 0.005 * math.sin(2 * math.pi * ngrun.FLO * time + math.radians(degrees))
            # a step source adds a constant before its start, which the coupling capacitors block
            constant = sum(rf_value([line], 0.0) for line in lines[2:] if line.startswith("Vstp")
                           and float(line.split("sin(")[1].split()[3]) > time)
            assert rf_value(lines, time) - constant == pytest.approx(expected, abs=1e-9)


def test_rf_step_off_a_whole_period_is_refused():
    with pytest.raises(MeasureError):
        ngrun.rf_steps(0.01, 0.0, [(10.5 * ngrun.TLO, 90.0)])
