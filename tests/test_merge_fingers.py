# ------------------------------------------------------------------------------
# test_merge_fingers.py   finger merging of extracted netlists
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from merge_fingers import MergeError, main, merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def instances(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_swapped_fingers_become_one_instance():
    text, fingers, count = merge(CASE.read_text())
    devices = instances(text)
    assert (fingers, count) == (6, 3)
    nets, values = devices["X0"]
    assert nets == ["D1", "G1", "S", "VSS", "sg13_lv_nmos"]
    assert float(values["w"]) == pytest.approx(8e-6, rel=1e-6, abs=0)
    assert values["ng"] == "4"
    assert values["l"] == "0.3u" and values["pre_layout"] == "0"


def test_junctions_follow_their_net():
    devices = instances(merge(CASE.read_text())[0])
    values = devices["X0"][1]
    # drain D1: 0.5 + 0.5 (X1's source) + 0.5 + 0.6 (X3's source); source S: 0.8 + 0.8 + 0.5 + 0.5
    assert float(values["ad"]) == pytest.approx(2.1e-12, rel=1e-6, abs=0)
    assert float(values["as"]) == pytest.approx(2.6e-12, rel=1e-6, abs=0)
    assert float(values["pd"]) == pytest.approx(13e-6, rel=1e-6, abs=0)
    assert float(values["ps"]) == pytest.approx(16e-6, rel=1e-6, abs=0)


def test_partner_and_dummy_stay_apart():
    devices = instances(merge(CASE.read_text())[0])
    assert devices["X4"][0][:4] == ["D2", "G2", "S", "VSS"]
    assert devices["X4"][1]["ng"] == "1"
    assert devices["X5"][0][:4] == ["VSS", "VSS", "VSS", "VSS"]


def test_every_wiring_capacitor_is_kept():
    text = merge(CASE.read_text())[0]
    assert [line.split()[0] for line in text.split("\n") if line.startswith("Cw")] == ["Cw0", "Cw1", "Cw2"]


def test_garbled_line_fails():
    with pytest.raises(MergeError):
        merge(".subckt a D G S B\nX0 D G S B sg13_lv_nmos w=2u l=0.3u ad=0.5p pd=3u as=junk ps=3u\n.ends\n")
    with pytest.raises(MergeError):
        merge(".subckt a D G S B\nX0 D G S B sg13_lv_nmos w=2u ad=0.5p pd=3u as=0.5p ps=3u\n.ends\n")


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(MergeError):
        main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt a A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(MergeError):
        main([str(empty), str(tmp_path / "out.spice")])
