# ------------------------------------------------------------------------------
# test_sar_rtl.py   printouts of the trim search testbenches
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
import sar_rtl  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ==============================================================================
# Counts
# ==============================================================================

@pytest.mark.parametrize("name", ["sar_check_icarus.log", "sar_check_verilator.log"])
def test_self_check_known_answer(name):
    text = (CASES / name).read_text()
    assert sar_rtl.counts(text, ("failures", "cases"), listed="failures") == {"failures": 3, "cases": 700}
    assert len(sar_rtl.failure_lines(text)) == 3


def test_missing_count_raises():
    text = (CASES / "sar_check_icarus.log").read_text().replace("cases = 700\n", "")
    with pytest.raises(MeasureError, match="cases"):
        sar_rtl.counts(text, ("failures", "cases"))


@pytest.mark.parametrize("line", ["cases = 7oo", "cases = ", "cases = 700 cases", "cases = nan"])
def test_garbled_line_raises(line):
    text = (CASES / "sar_check_icarus.log").read_text().replace("cases = 700", line)
    with pytest.raises(MeasureError):
        sar_rtl.counts(text, ("failures", "cases"))


@pytest.mark.parametrize("line", ["cases = 699.5", "cases = -1"])
def test_count_must_be_whole(line):
    with pytest.raises(MeasureError, match="not a count"):
        sar_rtl.counts(f"failures = 0\n{line}\n", ("failures", "cases"))


def test_count_printed_twice_raises():
    with pytest.raises(MeasureError, match="twice"):
        sar_rtl.counts("failures = 0\ncases = 700\nfailures = 0\n", ("failures", "cases"))


def test_failure_lines_must_match_the_count():
    text = (CASES / "sar_check_icarus.log").read_text().replace("failures = 3", "failures = 0")
    with pytest.raises(MeasureError, match="failure lines"):
        sar_rtl.counts(text, ("failures", "cases"), listed="failures")


# ==============================================================================
# Simulation ends
# ==============================================================================

def test_fatal_raises_whatever_the_exit_code(tmp_path):
    done = subprocess.CompletedProcess([], 0, "FATAL: sar_check.sv:101: sar_check: LSB must be positive\n", "")
    with pytest.raises(MeasureError, match="FATAL"):
        model.finished(done, "sar_check in Icarus", tmp_path / "sar_check.log")


def test_exit_code_raises(tmp_path):
    done = subprocess.CompletedProcess([], 134, "failures = 0\ncases = 700\n", "")
    with pytest.raises(MeasureError, match="exit code 134"):
        model.finished(done, "sar_check in Verilator", tmp_path / "sar_check.log")


def test_missing_simulator_raises(tmp_path):
    with pytest.raises(MeasureError, match="not installed"):
        model.run(["no-such-simulator-binary"], tmp_path, "sar_check")


def test_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        sar_rtl.run_folder()


# ==============================================================================
# Trim tables
# ==============================================================================

def test_tables(tmp_path):
    parameters = sar_rtl.tables(tmp_path)
    transimpedance = parameters["R_F"] * parameters["T"] / (1 + parameters["T"])
    linear = [float(line) for line in parameters["LINEAR"].read_text().split()]
    carry = [float(line) for line in parameters["CARRY"].read_text().split()]
    assert len(linear) == len(carry) == 64
    assert linear[32] == carry[32] == 0
    assert (linear[33] - linear[32]) * transimpedance == pytest.approx(1.47e-3, rel=1e-6)
    assert (carry[32] - carry[31]) / parameters["LSB"] == pytest.approx(1.45, rel=1e-6)
    assert (carry[31] - carry[30]) / parameters["LSB"] == pytest.approx(1.0, rel=1e-6)
