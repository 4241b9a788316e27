# ------------------------------------------------------------------------------
# test_crossings_table.py   verdicts of the crossed-corner table
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import crossings_table  # noqa: E402
from crossings_table import TableError  # noqa: E402


def config():
    rows = [{"name": name, "figure": f"bench.{name}", "min": 0} for name in crossings_table.LABELS]
    rows[2]["stretch"] = True
    return {"corner": [{"name": "fs_hot"}, {"name": "sf_cold"}], "spec": rows}


def test_verdicts_in_either_order():
    values = {("load_saturation", "fs_hot"): -16.6, ("load_saturation", "sf_cold"): 128.4}
    lines = crossings_table.table(config(), values, "r")
    assert "Load stack headroom (mV), fs_hot, -16.6, missed, bench at r" in lines[0]
    assert "Load stack headroom (mV), sf_cold, 128.4, met, bench at r" in lines[1]
    assert lines[2].endswith("none, missed, bench at r")


def test_stretch_row_is_printed():
    values = {("bias_saturation", "fs_hot"): -5.0}
    lines = crossings_table.table(config(), values, "r")
    assert any("Bias stack headroom (mV), fs_hot, -5.0, printed" in line for line in lines)


def test_missing_run_fails(tmp_path):
    with pytest.raises(TableError):
        crossings_table.read_values([tmp_path / "blocks" / "spec" / "values.csv"])
