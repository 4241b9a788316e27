# ------------------------------------------------------------------------------
# test_noise_estimate.py   noise estimate against the gate-bias resistor
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GATE_BIAS = re.compile(r"(?m)^(XRG[PN]\s+\S+\s+\S+\s+VSS\s+rppd w=1u l=)(\S+)(u b=0)")
CONFIG = """include = "signoff/northchop.limits.toml"
[library]
cells     = ["lo_drive", "chop_drive", "mixer", "chop_load", "trim", "ota", "comparator", "bias"]
schematic = ["circuits/{cell}.sp"]
[spice]
options = "method=gear reltol=1e-4 trtol=100"
[[bench]]
name    = "noise_only"
command = "python3 benches/conversion.py --noise-only 24 2.9"
cell    = ["lo_drive", "chop_drive", "mixer", "chop_load", "trim", "ota", "comparator", "bias"]
"""


def estimate(folder, squares):
    """noise_nv and noise_source_nv at tt with the gate-bias resistors set to a number of squares."""
    shutil.copytree(ROOT / "circuits", folder / "circuits")
    shutil.copytree(ROOT / "benches", folder / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "model", folder / "model")
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "northchop.limits.toml", folder / "signoff")
    (folder / "signoff" / "noise.toml").write_text(CONFIG)
    mixer = folder / "circuits" / "mixer.sp"
    text, count = GATE_BIAS.subn(lambda match: f"{match[1]}{squares}{match[3]}", mixer.read_text())
    assert count == 2, "the mixer's gate-bias resistors were not found"
    mixer.write_text(text)
    done = subprocess.run(["signoff", "sim", "signoff/noise.toml", "noise_only", "--corner", "tt", "--out", "build/noise"],
                          cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"(noise(?:_source)?_nv)=([-\d.e+]+)", done.stdout))
    assert done.returncode == 0 and len(found) == 2, done.stdout + done.stderr
    return float(found["noise_nv"]), float(found["noise_source_nv"])


@pytest.mark.simulation
def test_gate_bias_resistor_barely_moves_the_estimate(tmp_path):
    # 3.8 and 38 squares of rppd are about 1 and 10 kohm
    low, low_source = estimate(tmp_path / "one", "3.8")
    high, high_source = estimate(tmp_path / "ten", "38")
    assert abs(high - low) < 0.3
    assert high_source == pytest.approx(2.0, abs=0.1)
    assert low_source == pytest.approx(2.0, abs=0.15)
