# ------------------------------------------------------------------------------
# test_model_runs.py   known answers for the model's parameters and runs
# ------------------------------------------------------------------------------

import math
import pathlib
import shutil
import sys
import types

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ==============================================================================
# Flicker fit
# ==============================================================================

def test_flicker_fit_known_answer():
    # 1e-22 white and 1e-18 at 100 Hz: corner at 1 MHz
    density = {f: 1e-22 + 1e-18 * 100 / f for f in (100.0, 1e3, 1e4, 1e5)}
    fit = blocks.flicker_fit(density)
    assert fit["s_w"] == pytest.approx(1e-22, rel=1e-9)
    assert fit["s_f"] == pytest.approx(1e-18, rel=1e-9)
    assert fit["fit_error_db"] == pytest.approx(0.0, abs=1e-9)


def test_flicker_fit_takes_the_ends_in_either_order():
    density = {1e5: 2e-22 + 3e-19 * 100 / 1e5, 100.0: 2e-22 + 3e-19, 1e4: 2e-22 + 3e-19 * 100 / 1e4}
    assert blocks.flicker_fit(density)["s_f"] == pytest.approx(3e-19, rel=1e-9)


def test_flicker_fit_reports_a_slope_other_than_one_over_f():
    # 1/f^0.8 between the ends: the middle points miss by 2 to 3 dB
    density = {f: 1e-22 + 1e-18 * (100 / f) ** 0.8 for f in (100.0, 1e3, 1e4, 1e5)}
    assert blocks.flicker_fit(density)["fit_error_db"] > 2


STEEP = {f: 1e-22 + 1e-18 * (100 / f) ** 2 for f in (100.0, 1e5)}


@pytest.mark.parametrize("density", [{100.0: 1e-20}, {100.0: 1e-22, 1e5: 1e-20}, {100.0: float("nan"), 1e5: 1e-22}, STEEP])
def test_flicker_fit_refuses_bad_input(density):
    with pytest.raises(MeasureError):
        blocks.flicker_fit(density)


# ==============================================================================
# The load's D1 net
# ==============================================================================

def setting_with(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return types.SimpleNamespace(netlist=path)


def test_drain_node_of_the_schematic(tmp_path):
    setting = setting_with(tmp_path, (ROOT / "circuits" / "chop_load.sp").read_text())
    assert blocks.drain_node(setting) == "xdut.d1"


def test_drain_node_of_an_extraction_with_swapped_ends(tmp_path):
    text = (".subckt chop_load OP ON CHP CHN VCM VB CMO CMG VDD VSS\n"
            "X6 n17 CHN OP n17 sg13_lv_pmos w=1.28e-4 l=0.13u ng=16\n"
            "X8 n22 CHN ON n22 sg13_lv_pmos w=1.28e-4 l=0.13u ng=16\n"
            "X20 ON CHP n17 n17 sg13_lv_pmos w=1.28e-4 l=0.13u ng=16\n"
            ".ends chop_load\n")
    assert blocks.drain_node(setting_with(tmp_path, text)) == "xdut.n17"


@pytest.mark.parametrize("text", [
    "* no load here\n",
    ".subckt chop_load OP ON CHP CHN VDD VSS\nX1 D1 CHP OP D1 sg13_lv_pmos w=1u l=0.13u\n.ends\n",
    ".subckt chop_load OP ON CHP CHN VDD VSS\nX1 D1 CHN OP D1 sg13_lv_pmos w=1u l=0.13u\n"
    "X2 D9 CHN OP D9 sg13_lv_pmos w=1u l=0.13u\n.ends\n",
])
def test_drain_node_refuses_an_unclear_netlist(tmp_path, text):
    with pytest.raises(MeasureError):
        blocks.drain_node(setting_with(tmp_path, text))


# ==============================================================================
# Model runs
# ==============================================================================

def test_parameter_words_quote_paths_and_write_numbers_in_full():
    words = model.parameter_words({"TABLE": pathlib.Path("run/table.txt"), "G_C": -6.4652e-3, "T": 2000})
    assert words == ['TABLE="run/table.txt"', "G_C=-6.465200000e-03", "T=2.000000000e+03"]


@pytest.mark.parametrize("value", [None, True, [1.0]])
def test_parameter_words_refuse_other_values(value):
    with pytest.raises(MeasureError):
        model.parameter_words({"G_C": value})


def test_table_needs_64_currents(tmp_path):
    with pytest.raises(MeasureError):
        model.write_table(tmp_path / "table.txt", [0.0] * 63)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_gain_known_answer(tmp_path):
    # 6.5 mS into 2.2 kohm with a loop gain of 1000: 14.286, 23.098 dB
    table = model.write_table(tmp_path / "table.txt", [0.0] * 64)
    found = model.icarus(tmp_path, "gain", {"G_C": 6.5e-3, "TABLE": table, "R_F": 2.2e3, "C_F": 18e-12, "T": 1e3,
                                           "RF_EMF": 10e-3})
    assert found["model_gain_db"] == pytest.approx(20 * math.log10(6.5e-3 * 2.2e3 * 1e3 / 1001), abs=1e-4)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_attenuation_known_answer(tmp_path):
    # eps = 0.1 leaves 1% of the flicker: 1 + 100 against 1 + 1 + folded terms
    found = model.icarus(tmp_path, "load_noise", {"S_W": 1e-22, "S_F": 1e-20, "F0": 100.0, "EPS": 0.1, "F_CH": 122.5e6})
    assert found["attenuation_db"] == pytest.approx(10 * math.log10(101 / 2), abs=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_refuses_a_short_table(tmp_path):
    (tmp_path / "table.txt").write_text("0\n" * 40)
    with pytest.raises(MeasureError):
        model.icarus(tmp_path, "gain", {"G_C": 6.5e-3, "TABLE": tmp_path / "table.txt"})


# ==============================================================================
# Spectrum
# ==============================================================================

def test_tone_figures_known_answer():
    rate, count = 122.5e6, 4900
    time = numpy.arange(count) / rate
    values = 0.1 * numpy.sin(2 * numpy.pi * 1e6 * time) + 0.001 * numpy.sin(2 * numpy.pi * 3e6 * time) + 0.05
    figures, _ = spectrum.tone_figures(values, rate, 1e6)
    assert figures["fundamental_dbv"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["spur_mhz"] == pytest.approx(3.0, abs=1e-9)


def test_tone_figures_find_a_spur_below_the_tone():
    rate, count = 122.5e6, 4900
    time = numpy.arange(count) / rate
    values = 0.1 * numpy.sin(2 * numpy.pi * 1e6 * time) + 0.01 * numpy.sin(2 * numpy.pi * 0.5e6 * time)
    figures, _ = spectrum.tone_figures(values, rate, 1e6)
    assert figures["spur_mhz"] == pytest.approx(0.5, abs=1e-9)
    assert figures["spur_dbc"] == pytest.approx(-20.0, abs=1e-6)


def test_tone_figures_refuse_an_incoherent_record():
    with pytest.raises(MeasureError):
        spectrum.tone_figures(numpy.zeros(4900), 122.5e6, 1.01e6)


@pytest.mark.parametrize("text", ["", "0.1\nnot a number\n", "0.1\n" * 10])
def test_record_must_be_whole(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        spectrum.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.read_record(tmp_path / "spectrum.txt")
