# ------------------------------------------------------------------------------
# test_held_sources.py   deck sources against their generator
# ------------------------------------------------------------------------------

import pathlib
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
    assert "Vlop  LOPS  0     {vdd}" in text and "Vchp  CHPS  0     {vdd}" in text
    assert "Vcode CODE  0     dc 32" in text
    assert " ac " not in text


def test_rf_without_ac_input_only_at_rest():
    with pytest.raises(MeasureError):
        ngrun.stimulus(ngrun.DeckSupply(), lo="held", chop="held", rf=10e-3, rf_ac=False)
