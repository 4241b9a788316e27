# ------------------------------------------------------------------------------
# test_check_headroom.py   headroom rule against the pending list
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import check_headroom  # noqa: E402
from check_headroom import HeadroomError  # noqa: E402


def write_points(folder, worst=80.0, quad=60.0, skip=None, hot=30.0):
    for corner in check_headroom.CORNERS:
        for temp in check_headroom.TEMPS:
            if (corner, temp) == skip:
                continue
            point = folder / f"{corner}_temp_{temp}"
            point.mkdir(parents=True)
            low = {check_headroom.RULE_POINT: worst, check_headroom.SATURATED_POINT: hot}.get((corner, temp), 200.0)
            (point / "command.log").write_text(f"hr_mixer_mv = {low}\nhr_min_mv = {low}\nhr_quad_mv = {quad}\n")


def test_met_rule_passes(tmp_path):
    write_points(tmp_path)
    assert check_headroom.check(tmp_path, "") == []


def test_miss_needs_a_pending_row(tmp_path):
    write_points(tmp_path, worst=-12.0)
    assert check_headroom.check(tmp_path, "")
    assert check_headroom.check(tmp_path, "headroom_ss_cold  mixer tail 12 mV short at ss_cold\n") == []


def test_row_for_a_met_rule_must_go(tmp_path):
    write_points(tmp_path)
    assert check_headroom.check(tmp_path, "headroom_ss_cold  mixer tail short\n")


def test_hot_stack_out_of_saturation_fails(tmp_path):
    write_points(tmp_path, hot=-1.5)
    assert check_headroom.check(tmp_path, "")
    write_points(tmp_path / "quad", hot=0.5, quad=-80.0)
    assert check_headroom.check(tmp_path / "quad", "") == []


def test_missing_point_fails(tmp_path):
    write_points(tmp_path, skip=("ff_hot", "85.0"))
    with pytest.raises(HeadroomError):
        check_headroom.check(tmp_path, "")


def test_garbled_point_fails(tmp_path):
    write_points(tmp_path)
    (tmp_path / "tt_temp_85.0" / "command.log").write_text("hr_min_mv = \n")
    with pytest.raises(HeadroomError):
        check_headroom.check(tmp_path, "")
