# ------------------------------------------------------------------------------
# test_input_impedance.py   Zin and noise gain at OP/ON, known answers
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from measure import MeasureError  # noqa: E402

RF = 2200.0


def test_arithmetic_of_a_known_impedance():
    zin = 5000.0
    current = 0.01 * (1 / zin + 1 / (2 * RF))
    figures = measure.input_impedance(0.01, current, RF)
    assert figures["zin_ohm"] == pytest.approx(zin, rel=1e-9)
    assert figures["k"] == pytest.approx(zin / (zin + 2 * RF), rel=1e-9)
    assert figures["noise_gain"] == pytest.approx(1 + 2 * RF / zin, rel=1e-9)
    # k gives Zin back as 2 Rf k / (1 - k)
    assert 2 * RF * figures["k"] / (1 - figures["k"]) == pytest.approx(zin, rel=1e-9)


def test_a_smaller_impedance_raises_the_noise_gain():
    low = measure.input_impedance(0.01, 0.01 * (1 / 1000 + 1 / (2 * RF)), RF)
    high = measure.input_impedance(0.01, 0.01 * (1 / 4000 + 1 / (2 * RF)), RF)
    assert low["noise_gain"] > high["noise_gain"]
    assert high["zin_ohm"] / low["zin_ohm"] == pytest.approx(4, rel=1e-9)


@pytest.mark.parametrize("step, current", [(0.0, 1e-6), (0.01, 0.01 / (2 * RF)), (0.01, -1e-6), (0.01, float("nan"))])
def test_unusable_readings_are_refused(step, current):
    with pytest.raises(MeasureError):
        measure.input_impedance(step, current, RF)


# ==============================================================================
# The bench's own source and control lines on a resistor of known value
# ==============================================================================

def fixture_deck(resistor):
    return f"""* known resistor across OP/ON
Xdut  OUTP  OUTN  fixture
.subckt fixture OUTP OUTN
RFP   OUTN  op    {RF}
RFN   OUTP  on    {RF}
RX    op    on    {resistor}
CP    op    0     10p
CN    on    0     10p
RCM   op    0     1meg
.ends fixture
Voutp OUTP  0     0.72
Voutn OUTN  0     0.72
{conversion.impedance_source("xdut.op", "xdut.on")}.control
{conversion.impedance_control()}.endc
.end
"""


@pytest.mark.parametrize("resistor", [5000.0, 10000.0])
def test_a_known_resistor_reads_back(tmp_path, resistor):
    deck = tmp_path / "known.sp"
    deck.write_text(fixture_deck(resistor))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    held, running = ngrun.need(ngrun.values(done.stdout), "zin_held_di", "zin_run_di")
    for reading in (held, running):
        figures = measure.input_impedance(2 * conversion.IMPEDANCE_STEP, -reading, RF)
        assert figures["zin_ohm"] == pytest.approx(resistor, rel=0.05)


def test_a_log_without_the_readings_fails():
    with pytest.raises(MeasureError):
        ngrun.need(ngrun.values("zin_held_di = 1e-6\n"), "zin_held_di", "zin_run_di")
