# ------------------------------------------------------------------------------
# test_loop_post.py   the OTA's gain in its TIA loading from the loop's two injections
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_post  # noqa: E402
from measure import MeasureError  # noqa: E402

# A single-ended equivalent of the TIA loop broken at the OTA's output: an
# inverting OTA of Thevenin gain A0 behind Ro drives Rf into Zin. The feedback
# factor is beta = Zin / (Rf + Zin), the OTA's gain into its load is
# A_L = A0 (Rf + Zin) / (Rf + Zin + Ro), and the loop gain is T = A_L beta. At
# the break the source side is Ro and the load side Zl = Rf + Zin, so with
# a = Ro / Zl the voltage injection reads Tv = T (1 + a) + a and the current
# injection Ti = T (1 + 1 / a) + 1 / a, and v(aop) / v(op) = -Tv / beta.
A0, RO, RF, ZIN = 10000.0, 5000.0, 2000.0, 3000.0
ZL = RF + ZIN
BETA = ZIN / ZL
LOADED = A0 * ZL / (ZL + RO)
T = LOADED * BETA
A = RO / ZL
TV = T * (1 + A) + A
TI = T * (1 + 1 / A) + 1 / A
FREQUENCIES = (10.0, 11.22)


def write(folder, name, value, frequencies=FREQUENCIES):
    (folder / f"{name}.dat").write_text(
        "".join(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n" for f in frequencies))


def loop_files(folder, beta=-BETA):
    # the differential TIA feeds OUTP back to ON, so v(op,on) / v(outp,outn) is negative
    write(folder, "tia_tv", complex(TV))
    write(folder, "tia_ti", complex(TI))
    write(folder, "tia_beta", complex(beta))
    write(folder, "unloaded", complex(-TV / BETA))


def test_the_loaded_gain_is_the_loop_gain_over_the_feedback_factor(tmp_path):
    loop_files(tmp_path)
    loop_gain, beta, loaded, unloaded = loop_post.ota_gain(tmp_path)
    assert loop_gain == pytest.approx(T, rel=1e-9)
    assert beta == pytest.approx(BETA, rel=1e-9)
    assert loaded == pytest.approx(LOADED, rel=1e-9)
    # the ratio at the OTA's side of the break is A0 plus Ro / (beta Zl), not A_L
    assert unloaded == pytest.approx(A0 + RO / (BETA * ZL), rel=1e-9)


def test_the_post_prints_both_readings(tmp_path, monkeypatch, capsys):
    # a loop gain with poles at 10 kHz and 100 MHz, so that it crosses unity
    frequencies = [10 * 10 ** (k / 20) for k in range(161)]
    for name, values in (("tia_tv", []), ("tia_ti", []), ("tia_beta", []), ("unloaded", [])):
        for f in frequencies:
            loop = T / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e8))
            values.append({"tia_tv": loop * (1 + A) + A, "tia_ti": loop * (1 + 1 / A) + 1 / A,
                           "tia_beta": -BETA, "unloaded": -(loop * (1 + A) + A) / BETA}[name])
        (tmp_path / f"{name}.dat").write_text(
            "".join(f" {f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(frequencies, values)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_post.main(["tia"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(printed) == {"crossover_mhz", "phase_margin_deg", "loop_gain_db", "feedback_factor",
                            "gain_db", "gain_unloaded_db"}
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(LOADED), abs=1e-3)
    assert float(printed["loop_gain_db"]) == pytest.approx(20 * math.log10(T), abs=1e-3)
    assert float(printed["feedback_factor"]) == pytest.approx(BETA, abs=1e-4)
    assert float(printed["gain_unloaded_db"]) == pytest.approx(20 * math.log10(A0 + RO / (BETA * ZL)), abs=1e-3)


def test_a_feedback_factor_outside_zero_to_one_is_refused(tmp_path):
    loop_files(tmp_path, beta=1.5)
    with pytest.raises(MeasureError, match="feedback factor"):
        loop_post.ota_gain(tmp_path)


def test_a_negative_loop_gain_is_refused(tmp_path):
    loop_files(tmp_path)
    write(tmp_path, "tia_tv", complex(-TV))
    write(tmp_path, "tia_ti", complex(-TI))
    with pytest.raises(MeasureError, match="not positive"):
        loop_post.ota_gain(tmp_path)


def test_a_missing_feedback_factor_fails(tmp_path):
    loop_files(tmp_path)
    (tmp_path / "tia_beta.dat").unlink()
    with pytest.raises(MeasureError, match="tia_beta.dat was not written"):
        loop_post.ota_gain(tmp_path)


def test_sweeps_that_start_apart_are_refused(tmp_path):
    loop_files(tmp_path)
    write(tmp_path, "tia_beta", complex(-BETA), frequencies=(100.0, 112.2))
    with pytest.raises(MeasureError, match="starts at 100 Hz"):
        loop_post.ota_gain(tmp_path)
