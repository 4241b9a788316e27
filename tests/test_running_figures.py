# ------------------------------------------------------------------------------
# test_running_figures.py   overlap cost and running headroom, known answers
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 1.96e9


# ==============================================================================
# Overlap cost
# ==============================================================================

def test_no_overlap_costs_nothing():
    assert conversion.overlap_cost_db(0.0, PERIOD) == pytest.approx(0.0, abs=1e-12)


def test_a_quarter_period_costs_three_decibels():
    assert conversion.overlap_cost_db(PERIOD / 4, PERIOD) == pytest.approx(20 * math.log10(math.cos(math.pi / 4)), abs=1e-9)
    assert conversion.overlap_cost_db(PERIOD / 4, PERIOD) == pytest.approx(-3.0103, abs=1e-3)


def test_a_longer_overlap_costs_more():
    assert conversion.overlap_cost_db(80e-12, PERIOD) < conversion.overlap_cost_db(40e-12, PERIOD) < 0


@pytest.mark.parametrize("overlap", [-1e-12, PERIOD / 2, float("nan")])
def test_an_overlap_that_does_not_fit_is_refused(overlap):
    with pytest.raises(MeasureError):
        conversion.overlap_cost_db(overlap, PERIOD)


# ==============================================================================
# Running headroom
# ==============================================================================

GROUPS = {"pair": [("a", "dev_a"), ("b", "dev_b")], "tail": [("c", "dev_c")]}


def write_vds(path, rows):
    """wrdata of three vectors, each with its own time column."""
    path.write_text("".join(" ".join(f"{time:.6e} {value:.6e}" for value in values) + "\n" for time, values in rows))
    return path


def test_smallest_margin_and_share_below_zero(tmp_path):
    # pair device a dips to 0.10 V for a quarter of the window, b stays at 0.30 V
    times = [index * 1e-12 for index in range(101)]
    rows = [(time, (0.10 if 25 <= index < 50 else 0.30, 0.30, 0.25)) for index, time in enumerate(times)]
    path = write_vds(tmp_path / "vds.dat", rows)
    found = conversion.running_headroom(path, GROUPS, (0.15, 0.15, 0.10), (0.0, 100e-12))
    assert found["pair"][0] == pytest.approx(-0.05, abs=1e-9)
    assert found["pair"][1] == pytest.approx(0.25, abs=0.011)
    assert found["tail"][0] == pytest.approx(0.15, abs=1e-9)
    assert found["tail"][1] == 0


def test_the_worst_device_wins_in_either_order(tmp_path):
    times = [index * 1e-12 for index in range(101)]
    first = write_vds(tmp_path / "first.dat", [(time, (0.12, 0.30, 0.25)) for time in times])
    second = write_vds(tmp_path / "second.dat", [(time, (0.30, 0.12, 0.25)) for time in times])
    for path in (first, second):
        assert conversion.running_headroom(path, GROUPS, (0.15, 0.15, 0.10), (0.0, 100e-12))["pair"][0] == pytest.approx(-0.03)


def test_vdsat_of_either_sign_counts_by_magnitude(tmp_path):
    times = [index * 1e-12 for index in range(101)]
    path = write_vds(tmp_path / "vds.dat", [(time, (0.30, 0.30, 0.25)) for time in times])
    found = conversion.running_headroom(path, GROUPS, (-0.15, 0.15, -0.10), (0.0, 100e-12))
    assert found["pair"][0] == pytest.approx(0.15) and found["tail"][0] == pytest.approx(0.15)


def test_a_window_outside_the_record_fails(tmp_path):
    times = [index * 1e-12 for index in range(101)]
    path = write_vds(tmp_path / "vds.dat", [(time, (0.30, 0.30, 0.25)) for time in times])
    with pytest.raises(MeasureError):
        conversion.running_headroom(path, GROUPS, (0.15, 0.15, 0.10), (200e-12, 300e-12))


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "vds.dat"
    path.write_text("0 0.3 0 0.3\n1e-12 0.3 1e-12 0.3\n")
    with pytest.raises(MeasureError):
        conversion.running_headroom(path, GROUPS, (0.15, 0.15, 0.10), (0.0, 1e-12))
