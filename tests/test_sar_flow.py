# ------------------------------------------------------------------------------
# test_sar_flow.py   report reading of the SAR flow bench
# ------------------------------------------------------------------------------

import pathlib
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sar_flow  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "sar_timing_slow.log").read_text()
FAST = (CASES / "sar_timing_fast.log").read_text()


# ==============================================================================
# Timing logs
# ==============================================================================

def test_timing_log_known_answer():
    figures = sar_flow.timing_log(SLOW, "slow")
    assert figures["setup"] == pytest.approx(3.0710)
    assert figures["hold"] == pytest.approx(0.2928)
    assert (figures["antenna_nets"], figures["antenna_pins"]) == (0, 0)
    assert figures["cells"] == 244
    assert figures["core_area_um2"] == pytest.approx(9434.88)


def test_fast_corner_reads_its_own_slack():
    figures = sar_flow.timing_log(FAST, "fast")
    assert (figures["setup"], figures["hold"]) == (pytest.approx(4.1483), pytest.approx(0.1232))


def test_negative_slack_and_antennas_are_read():
    text = SLOW.replace("worst slack min 0.2928", "worst slack min -0.0415")
    text = text.replace("Found 0 net violations", "Found 3 net violations")
    figures = sar_flow.timing_log(text, "slow")
    assert figures["hold"] == pytest.approx(-0.0415)
    assert figures["antenna_nets"] == 3


def test_log_of_another_corner_is_refused():
    with pytest.raises(MeasureError, match="corner"):
        sar_flow.timing_log(SLOW, "fast")


@pytest.mark.parametrize("line", ["worst slack max 3.0710", "worst slack min 0.2928", "[INFO ANT-0002] Found 0 net violations.",
                                  "[INFO ANT-0001] Found 0 pin violations.", "cells 244", "core_area_um2 9434.88",
                                  "check_setup 1", "Found 0 partially unannotated drivers.", "timing corner slow"])
def test_missing_line_raises(line):
    assert line in SLOW
    with pytest.raises(MeasureError):
        sar_flow.timing_log(SLOW.replace(line, ""), "slow")


@pytest.mark.parametrize("old, new", [("max 3.0710", "max INF"), ("max 3.0710", "max nan"), ("max 3.0710", "max 1e+30"),
                                      ("min 0.2928", "min 0.29.28"), ("Found 0 net", "Found zero net"),
                                      ("cells 244", "cells 24.4"), ("core_area_um2 9434.88", "core_area_um2 -")])
def test_garbled_value_raises(old, new):
    with pytest.raises(MeasureError):
        sar_flow.timing_log(SLOW.replace(old, new), "slow")


def test_repeated_slack_raises():
    with pytest.raises(MeasureError, match="not one"):
        sar_flow.timing_log(SLOW + "worst slack max -1.0000\n", "slow")


def test_unclean_constraints_raise():
    with pytest.raises(MeasureError, match="check_setup"):
        sar_flow.timing_log(SLOW.replace("check_setup 1", "check_setup 0"), "slow")


def test_tool_error_raises():
    with pytest.raises(MeasureError, match="failed"):
        sar_flow.timing_log(SLOW + "Error: final_timing.tcl, 20 cannot open '6_final.spef'.\n", "slow")


@pytest.mark.parametrize("line", ["[WARNING STA-0366] port 'trim[6]' not found.",
                                  "Warning: There is 1 input port missing set_input_delay."])
def test_tool_warning_raises(line):
    with pytest.raises(MeasureError, match="warned"):
        sar_flow.timing_log(SLOW.replace("check_setup 1", line + "\ncheck_setup 1"), "slow")


def test_only_dummy_loads_may_lack_parasitics():
    bare = SLOW.replace("Found 4 unannotated drivers.\n", "Found 5 unannotated drivers.\n _412_/Y\n")
    with pytest.raises(MeasureError, match="parasitics"):
        sar_flow.timing_log(bare, "slow")
    miscounted = SLOW.replace("Found 4 unannotated drivers.", "Found 3 unannotated drivers.")
    with pytest.raises(MeasureError, match="lists"):
        sar_flow.timing_log(miscounted, "slow")
    partial = SLOW.replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(MeasureError, match="parasitics"):
        sar_flow.timing_log(partial, "slow")


# ==============================================================================
# Worst corner
# ==============================================================================

@pytest.mark.parametrize("figures", [{"slow": 0.2928, "fast": 0.1232}, {"fast": 0.1232, "slow": 0.2928}])
def test_worst_picks_the_lowest_in_either_order(figures):
    assert sar_flow.worst(figures) == (0.1232, "fast")


@pytest.mark.parametrize("figures", [{"slow": 3.071, "fast": 4.148}, {"fast": 4.148, "slow": 3.071}])
def test_worst_setup_in_either_order(figures):
    assert sar_flow.worst(figures) == (3.071, "slow")


def test_worst_of_nothing_raises():
    with pytest.raises(MeasureError):
        sar_flow.worst({})


# ==============================================================================
# Route violations
# ==============================================================================

def test_drc_report_known_answer():
    assert sar_flow.route_drc((CASES / "sar_route_drc.rpt").read_text()) == 2


def test_empty_drc_report_is_a_clean_route():
    assert sar_flow.route_drc("") == 0


def test_garbled_drc_report_raises():
    with pytest.raises(MeasureError):
        sar_flow.route_drc("[ERROR DRT-0073] No access point for _047_/A.\n")


def test_route_metric_known_answer():
    assert sar_flow.route_metric((CASES / "sar_route_metrics.json").read_text()) == 2


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__drc_errors__iter:0": 56}',
                                  '{"detailedroute__route__drc_errors": "2"}', '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 2.5}', '{"detailedroute__route__drc_errors": true}'])
def test_garbled_route_metric_raises(text):
    with pytest.raises(MeasureError):
        sar_flow.route_metric(text)


def test_missing_reports_raise(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        sar_flow.read_report(tmp_path / "5_route_drc.rpt", "the route's DRC report", empty_ok=True)
    (tmp_path / "timing_slow.log").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        sar_flow.read_report(tmp_path / "timing_slow.log", "the timing log")
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert sar_flow.read_report(tmp_path / "5_route_drc.rpt", "the route's DRC report", empty_ok=True) == ""


# ==============================================================================
# Tool runs
# ==============================================================================

def test_run_returns_the_log(tmp_path):
    assert sar_flow.run(["sh", "-c", "echo worst slack max 1.0"], tmp_path, tmp_path / "a.log", 10, "echo") == "worst slack max 1.0\n"


def test_failed_run_raises_with_its_error(tmp_path):
    with pytest.raises(MeasureError, match="exit code 3: \\[ERROR GPL-0302\\]"):
        sar_flow.run(["sh", "-c", "echo '[ERROR GPL-0302] Use a higher -density'; exit 3"], tmp_path, tmp_path / "a.log", 10, "placement")


def test_time_out_raises_and_ends_the_group(tmp_path):
    marker = tmp_path / "late"
    started = time.monotonic()
    with pytest.raises(MeasureError, match="ran past"):
        sar_flow.run(["sh", "-c", f"(sleep 2; touch {marker}) & sleep 30"], tmp_path, tmp_path / "a.log", 0.5, "sleep")
    assert time.monotonic() - started < 10
    time.sleep(2.5)
    assert not marker.exists()


# ==============================================================================
# Flow settings
# ==============================================================================

def test_make_variables_known_answer():
    names = ["CORNERS", "RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    found = sar_flow.make_variables((CASES / "sar_make_print.txt").read_text(), names)
    assert found["CORNERS"] == "slow fast"
    assert found["SLOW_LIB_FILES"].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert found["FAST_LIB_FILES"].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")


def test_missing_or_empty_make_variable_raises():
    text = (CASES / "sar_make_print.txt").read_text()
    with pytest.raises(MeasureError, match="HOLD_SLACK_MARGIN"):
        sar_flow.make_variables(text, ["CORNERS", "HOLD_SLACK_MARGIN"])
    with pytest.raises(MeasureError, match="CORNERS"):
        sar_flow.make_variables(text.replace("CORNERS: slow fast", "CORNERS: "), ["CORNERS"])


@pytest.mark.parametrize("word, cores", [("", 2), ("1", 1), ("4", 4)])
def test_cores_from_the_environment(monkeypatch, word, cores):
    monkeypatch.setenv("SAR_FLOW_CORES", word)
    assert sar_flow.cores() == cores


@pytest.mark.parametrize("word", ["0", "-2", "two", "1.5"])
def test_bad_core_count_raises(monkeypatch, word):
    monkeypatch.setenv("SAR_FLOW_CORES", word)
    with pytest.raises(MeasureError):
        sar_flow.cores()


def test_bench_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        sar_flow.main([])
