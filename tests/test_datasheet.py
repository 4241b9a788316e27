# ------------------------------------------------------------------------------
# test_datasheet.py   run readers and the datasheet generator
# ------------------------------------------------------------------------------

import json
import pathlib
import re
import shutil
import struct
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "datasheet"
PROJECT = CASES / "project"
RUNS = PROJECT / "runs"
NGRUN = datasheet.ROOT / "benches" / "ngrun.py"
DUTY_LOG = pathlib.Path("build") / "duty" / "spec" / "chop_duty" / "tt" / "command.log"
CLOCK_SOURCE = """
LO_EDGE = 80e-12
LO_DUTY = 0.02
LO_SKEW = 10e-12
CHOP_EDGE = 100e-12
CHOP_DUTY = 0.01
CHOP_SKEW = 10e-12


def stimulus():
    lines = ["Rlip  LIPS  LIP   50", "Rlin  LINS  LIN   50"]
    return lines + ["Rcip  CIPS  CIP   100", "Rcin  CINS  CIN   100"]
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the case project, outside git, with a fixed checkout."""
    copy = tmp_path / "project"
    shutil.copytree(PROJECT, copy)
    monkeypatch.setattr(datasheet, "checkout", lambda root, outputs: ("abc1234", []))
    return copy


def flat(path):
    """The text of a written datasheet with its lines joined."""
    return " ".join(path.read_text().split())


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ==============================================================================
# report.json
# ==============================================================================

def test_report_is_read():
    report = datasheet.read_report(RUNS / "northchop" / "report.json")
    assert report["verdict"] == "OPEN"
    assert [item["name"] for item in report["checks"]["spec"]["items"]][:2] == ["gain", "supply_current"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_report(tmp_path / "report.json")


def test_garbled_report_fails():
    with pytest.raises(DatasheetError, match="unreadable"):
        datasheet.read_report(CASES / "report_garbled.json")


def test_report_without_checks_fails():
    with pytest.raises(DatasheetError, match="checks"):
        datasheet.read_report(CASES / "report_shape.json")


def test_item_text_is_parsed():
    found = datasheet.parse_item("10.9 nV/rtHz (at most 8) at ff_hot; 3 values from 8.98 to 10.9, 3 outside")
    assert found == {"value": 10.9, "unit": "nV/rtHz", "limit": "at most 8", "where": "ff_hot", "count": 3, "outside": 3}
    found = datasheet.parse_item("-11.4 mV (no limit) at tt sample 1; 6 values from -13.5 to 5.5")
    assert (found["value"], found["where"], found["count"]) == (-11.4, "tt sample 1", 6)
    found = datasheet.parse_item("4 (at least 4) at ss_cold temp=-20")
    assert (found["value"], found["unit"], found["where"]) == (4.0, "", "ss_cold temp=-20")


def test_fault_text_is_no_value():
    assert datasheet.parse_item("there is no [[bench]] named sar_flow yet") is None
    assert datasheet.parse_item("3 of 3 runs gave no value: at tt, no line 'gain_db = number' was printed") is None


def test_stretch_notes():
    notes = ["stretch row offset_before, measured on the schematic: -11.4 mV (no limit) at tt sample 1",
             "mismatch was not simulated"]
    assert datasheet.stretch_notes(notes) == {"offset_before": ("measured on the schematic", "-11.4 mV (no limit) at tt sample 1")}


# ==============================================================================
# command.log, values.csv, cells.spice and the noise sweep
# ==============================================================================

def test_command_log_figures():
    figures, notes = datasheet.read_figures(CASES / "command.log")
    assert figures == {"gain_db": [23.0954, 23.1], "idd_ma": [3.7412], "noise_nv": [9.78]}
    assert notes == ["noise_nv is an estimate"]


@pytest.mark.parametrize("name, words", [("command_garbled.log", "no number"), ("command_unparsed.log", "unparsed line"),
                                          ("command_empty.log", "no 'name = number'"), ("absent.log", "missing")])
def test_bad_command_log_fails(name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_figures(CASES / name)


def test_values_are_read():
    records = datasheet.read_values(RUNS / "northchop" / "spec" / "values.csv")
    offsets = [record for record in records if record["row"] == "offset_before"]
    assert (offsets[0]["where"], offsets[0]["value"]) == ("tt sample 1", -11.4)
    assert len(offsets) == 6


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="unreadable value"):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_netlist_of_cells():
    extracted, schematic = datasheet.read_netlist(RUNS / "northchop" / "spec" / "conversion" / "tt" / "cells.spice")
    assert extracted == ["chop_load", "ota"]
    assert schematic == ["mixer", "trim", "comparator", "bias"]
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_netlist(CASES / "cells_headless.spice")


def test_sweep_columns_in_order():
    rows = datasheet.read_sweep(RUNS / "northchop" / "spec" / "chop" / "tt_temp_-20" / "load_noise_sweep.txt")
    assert rows[0] == (10.0, 2.80032e-18, 3.22e-22)
    assert len(rows) == 7
    assert datasheet.density_pa(1e-24) == pytest.approx(1.0)
    assert datasheet.density_pa(4e-24) == pytest.approx(2.0)


@pytest.mark.parametrize("name, words", [("sweep_garbled.txt", "three positive"), ("sweep_falling.txt", "does not rise"),
                                          ("sweep_header.txt", "header"), ("absent.txt", "missing")])
def test_bad_sweep_fails(name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_sweep(CASES / name)


# ==============================================================================
# Clock sources and the chopper duty table
# ==============================================================================

def test_clock_source_follows_ngrun(monkeypatch):
    monkeypatch.syspath_prepend(str(NGRUN.parent))
    import ngrun
    clocks = datasheet.read_clock_source(NGRUN)
    for clock, prefix in (("LO", "LO"), ("chopper", "CHOP")):
        found = clocks[clock]
        assert found["edge"] == getattr(ngrun, f"{prefix}_EDGE")
        assert found["duty"] == getattr(ngrun, f"{prefix}_DUTY")
        assert found["skew"] == getattr(ngrun, f"{prefix}_SKEW")
    assert clocks["LO"]["ohms"] == [50, 50] and clocks["chopper"]["ohms"] == [100, 100]


@pytest.mark.parametrize("old, new, words", [
    ("LO_SKEW = 10e-12", "LO_SKEW = None", "LO_SKEW is not a plain number"),
    ("CHOP_DUTY = 0.01\n", "\n", "sets no CHOP_DUTY"),
    ('"Rlin  LINS  LIN   50"', '"Rlin  LINS  LIN   50", "Rlin2 LINS  LIN   75"', "LIN no single source resistance"),
    ('"Rcip  CIPS  CIP   100"', '"Rcip  CIPS  CIP   lots"', "unreadable source resistance"),
])
def test_garbled_clock_source_fails(tmp_path, old, new, words):
    (tmp_path / "ngrun.py").write_text(CLOCK_SOURCE)
    assert datasheet.read_clock_source(tmp_path / "ngrun.py")["LO"]["ohms"] == [50, 50]
    (tmp_path / "ngrun.py").write_text(CLOCK_SOURCE.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_clock_source(tmp_path / "ngrun.py")


def test_spice_numbers():
    assert datasheet.spice_number("50") == 50
    assert datasheet.spice_number("1k") == 1000
    assert datasheet.spice_number("2meg") == 2e6
    assert datasheet.spice_number("75ohm") == 75
    with pytest.raises(ValueError):
        datasheet.spice_number("lots")


def test_duty_table_is_read():
    rows, notes = datasheet.read_duty_table(CASES / "duty.log")
    assert list(rows) == [-50, -10, 0, 5, 10, 20, 50]
    assert rows[5] == {("pin", "eps"): 2.9e-06, ("pin", "attenuation_db"): 40.31,
                       ("divider", "eps"): 1.31e-06, ("divider", "attenuation_db"): 41.195, ("lo", "duty_pct"): 50.46}
    assert rows[50][("pin", "attenuation_db")] == 30.115
    assert rows[-50][("pin", "attenuation_db")] == 30.24 and rows[-50][("lo", "duty_pct")] == 45.02
    assert notes[0].startswith("duty_pin_*: the chopper pins' duty error")


def test_a_duty_table_without_the_lo_duty_fails(tmp_path):
    text = (CASES / "duty.log").read_text().replace("lo_duty_m10_pct = 48.970\n", "")
    (tmp_path / "duty.log").write_text(text)
    with pytest.raises(DatasheetError, match="lacks lo_duty_m10_pct"):
        datasheet.read_duty_table(tmp_path / "duty.log")


@pytest.mark.parametrize("name, words", [("duty_incomplete.log", "lacks duty_divider_p20_attenuation_db"),
                                          ("duty_twice.log", "duty_pin_p5_eps is printed 2 times"),
                                          ("duty_garbled.log", "duty_pin_p10_attenuation_db has no number"),
                                          ("command.log", "no duty_MODE_ERROR_FIGURE line"),
                                          ("absent.log", "missing")])
def test_bad_duty_table_fails(name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_duty_table(CASES / name)


# ==============================================================================
# signoff/pending
# ==============================================================================

def test_pending_rows():
    pending = datasheet.read_pending(PROJECT / "signoff" / "pending")
    assert list(pending) == ["northchop:spec:noise", "northchop:spec:sar_*", "make_datasheet"]
    assert pending["make_datasheet"] == "make datasheet and its plots, not built yet"


@pytest.mark.parametrize("name, words", [("pending_garbled", "no reason"), ("pending_twice", "twice"), ("absent", "missing")])
def test_bad_pending_fails(name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_pending(CASES / name)


def test_pending_keys_cover_their_rows():
    pending = datasheet.read_pending(PROJECT / "signoff" / "pending")
    assert datasheet.pending_reason(pending, "northchop", "spec", "sar_setup_slack").startswith("the SAR logic's")
    assert datasheet.pending_reason(pending, "northchop", "spec", "noise").startswith("best 8.98")
    assert datasheet.pending_reason(pending, "northchop", "spec", "gain") is None
    assert datasheet.pending_reason(pending, "ota", "spec", "noise") is None
    assert datasheet.pending_reason(pending, "northchop", "faults", "noise") is None


# ==============================================================================
# Points, numbers and rows
# ==============================================================================

def test_run_folder_points():
    corners = ["tt", "ss", "ss_cold", "ff_hot"]
    assert datasheet.folder_name("ss_cold temp=-20 sample 3") == "ss_cold_temp_-20_sample_3"
    assert datasheet.describe_point("ss_cold_temp_-20_sample_3", corners) == ("ss_cold", -20.0, 3)
    assert datasheet.describe_point("ss_temp_85.0", corners) == ("ss", 85.0, None)
    assert datasheet.describe_point("tt", corners) == ("tt", None, None)
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.describe_point("fs_hot", corners)
    with pytest.raises(DatasheetError, match="vdd"):
        datasheet.describe_point("tt_vdd_1.14", corners)


def test_where_text():
    assert datasheet.where_text("ss_cold temp=-20") == "ss_cold, -20 C"
    assert datasheet.where_text("tt sample 3") == "tt, sample 3"


def test_corner_range_either_order():
    assert datasheet.corner_cell([81.3, 76.96]) == "76.96 to 81.3"
    assert datasheet.corner_cell([76.96, 81.3]) == "76.96 to 81.3"
    assert datasheet.corner_cell([-13.5, 5.3]) == "-13.5 to 5.3"
    assert datasheet.corner_cell([]) == ""


def test_rows_of_the_case(project):
    pending = datasheet.read_pending(project / "signoff" / "pending")
    rows = {row.name: row for row in datasheet.load_run(project, project / "runs", "northchop", pending).rows}
    assert (rows["gain"].status, rows["gain"].worst) == ("met", (21.9307, "ff_hot"))
    assert rows["gain"].netlist == "extracted chop_load and ota, others schematic"
    assert rows["noise"].status == "open" and rows["noise"].reason.startswith("best 8.98")
    assert rows["noise"].kind == "estimate, load term from the model"
    assert (rows["sar_setup_slack"].status, rows["sar_setup_slack"].worst) == ("open", None)
    assert rows["chop_attenuation"].kind == "model"
    assert rows["chop_attenuation"].corners == {"tt": [39.663, 39.184]}
    assert rows["chop_attenuation_stretch"].status == "printed, met"
    assert rows["offset_before"].status == "printed"
    assert rows["offset_after"].corners["ss_cold"] == [0.7213, 0.3011]
    assert (rows["lo_crossing"].status, rows["lo_crossing"].worst, rows["lo_crossing"].section) == ("met", (0.9032, "ss_cold"), 4)
    assert (rows["running_headroom"].section, rows["gain_divider"].section) == (4, 4)
    assert rows["chop_attenuation_divider"].kind == "model" and rows["chop_attenuation_divider"].section == 5
    assert rows["lo_crossing"].netlist == "extracted chop_load, others schematic"


def test_met_row_still_listed_is_open(project):
    with (project / "signoff" / "pending").open("a") as stream:
        stream.write("northchop:spec:gain   the extracted core is not final yet\n")
    pending = datasheet.read_pending(project / "signoff" / "pending")
    rows = {row.name: row for row in datasheet.load_run(project, project / "runs", "northchop", pending).rows}
    assert (rows["gain"].status, rows["gain"].listed_but_met) == ("open", True)
    assert datasheet.row_notes([rows["gain"]]) == [
        "gain is open: the extracted core is not final yet. It is met in this run, and signoff/pending still lists it."]


def test_missed_row_without_pending(project):
    (project / "signoff" / "pending").write_text("make_datasheet   make datasheet and its plots\n")
    pending = datasheet.read_pending(project / "signoff" / "pending")
    rows = {row.name: row for row in datasheet.load_run(project, project / "runs", "northchop", pending).rows}
    assert rows["noise"].status == "missed"
    assert rows["sar_setup_slack"].status == "not measured"
    assert rows["sar_setup_slack"].reason == "there is no [[bench]] named sar_flow yet"


# ==============================================================================
# The whole datasheet
# ==============================================================================

def test_datasheet_of_the_case(project, tmp_path):
    output = tmp_path / "doc"
    text = flat(datasheet.write(project, project / "runs", output))
    assert text.startswith(".. generated by scripts/datasheet.py")
    assert "must not be edited by hand" in text
    assert "checkout abc1234" in text
    for label in ("Conversion gain (dB)", "Supply current, typical corner (mA)", "Offset before trim (mV)",
                  "Setup slack, slow and fast (ns)", "Chopping attenuation at 100 Hz, stretch (dB)"):
        assert label in text
    assert "noise is open: best 8.98 nV/rtHz at ss_cold" in text
    assert "ota,signoff/ota.toml,analog,PASS" in text and "1 of 1 differ" in text
    for plot in ("conversion_gain.png", "load_noise.png", "offset_trim.png"):
        assert png_size(output / "plots" / plot) == (600, 320)
        assert f"plots/{plot}" in text
    assert "The chop runs at tt left no sweep" in text
    assert "The plot ota_layout.png is missing from this datasheet because layout/ota.png is missing" in text


def test_new_rows_and_pins_of_the_case(project, tmp_path):
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    electrical, matching = text.index("4 Electrical characteristics"), text.index("5 Dynamic matching and noise")
    for label in ('"Lowest LO phase crossing, over VDD",>= 0.89,,0.9032', '"Running headroom, gm pair, tail and load (mV)"',
                  '"Conversion gain, divider mode (dB)"'):
        assert electrical < text.index(label) < matching
    assert text.index('"Chopping attenuation at 100 Hz, divider mode (dB)",>= 30,39.15 to 39.64,,,39.15,"tt, 85 C",model') > matching
    for pin in ("LIP,in,0 to VDDC,23.51 to 24.71", "CHSEL,in,CMOS,3.118 to 3.301", '"VDD, VDDC, VSS",supply'):
        assert pin in text
    assert "LOP, LON" not in text and "TRIM[5:0]" not in text
    assert "in runs/northchop/spec/drive, simulated on extracted chop_load, others schematic" in text


def test_clock_and_conversion_tables_of_the_case(project, tmp_path):
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    clocks = text[text.index("4.3 Clock inputs"):text.index("4.4 Chopper from the LO divider")]
    assert "runs/northchop/spec/drive" in clocks and "runs/northchop/spec/conversion" in clocks
    assert "ss_cold,0.9032,13.61,52.83,48.83,0.731,0.731,47.55" in clocks
    assert "ss_cold,0.0991,48.81,50.51,0.512,0.532,50.01,0.0021" in clocks
    assert "tt,24.11,23.87,18.6,18.51,3.207" in clocks
    assert "tt,0.8123,21.71" in clocks
    assert "tt,23.1,23.41,0.3146,3.741,0.8123" in text
    assert "ss_cold,16.85,13.52,-0.03" in text
    assert "ss_cold,12.4,0,96.2,0,51.7,0,12.4" in text
    assert "tt,9.78,4.1,6.92,1.23,1.52" in text
    assert "ff_hot,17.2,0.0117,1.039,15.8,0.0106,1.035" in text
    assert '"tt, 85 C",1683,18.49,39.18,4e-06,39.15,6.4e-06' in text
    assert "runs/northchop/spec/conversion" in text and "tt,23.04,3.798,0.869" in text


def test_clock_source_table_follows_ngrun(project, tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(NGRUN.parent))
    import ngrun
    (project / "benches").mkdir()
    shutil.copyfile(NGRUN, project / "benches" / "ngrun.py")
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    number = datasheet.number
    lo = f'LO,"LIP, LIN",{number(ngrun.LO_EDGE * 1e12)},{number(ngrun.LO_DUTY * 100)},{number(ngrun.LO_SKEW * 1e12)},50'
    assert lo in text
    assert "as benches/ngrun.py sets them" in text

    changed = NGRUN.read_text()
    for pattern, new in ((r"(?m)^LO_EDGE = .*$", "LO_EDGE = 60e-12"), (r"(?m)^LO_DUTY = .*$", "LO_DUTY = 0.03"),
                         (r"(?m)^LO_SKEW = .*$", "LO_SKEW = -5e-12"), (r"(?m)^CHOP_EDGE = .*$", "CHOP_EDGE = 90e-12"),
                         (r"(?m)^CHOP_DUTY = .*$", "CHOP_DUTY = 0.005"), (r"(?m)^CHOP_SKEW = .*$", "CHOP_SKEW = 20e-12"),
                         (r'"Rcin(\s+)CINS(\s+)CIN(\s+)\S+"', r'"Rcin\1CINS\2CIN\g<3>120"')):
        changed, count = re.subn(pattern, new, changed)
        assert count == 1
    (project / "benches" / "ngrun.py").write_text(changed)
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    assert 'LO,"LIP, LIN",60,3,-5,50 chopper,"CIP, CIN",90,0.5,20,100 and 120' in text


def test_duty_sense_table_follows_ngrun(project, tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(NGRUN.parent))
    import ngrun
    (project / "benches").mkdir()
    shutil.copyfile(NGRUN, project / "benches" / "ngrun.py")
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    number = datasheet.number
    for corner, sense in ngrun.DUTY_SENSE.items():
        high = (number(50 + sense["lo"] * ngrun.LO_DUTY * 100), number(50 + sense["chop"] * ngrun.CHOP_DUTY * 100))
        assert f"{corner},{high[0]},{high[1]}" in text


@pytest.mark.parametrize("new, words", [
    ('DUTY_SENSE = {"tt": {"lo": 2, "chop": -1}}', "an lo and a chop sense of"),
    ('DUTY_SENSE = {"tt": {"lo": 1}}', "an lo and a chop sense of"),
    ("DUTY_SENSE = dict(tt=1)", "not a plain table"),
    ("SENSES = {}", "sets no DUTY_SENSE"),
])
def test_garbled_duty_sense_fails(tmp_path, new, words):
    text = re.sub(r"(?ms)^DUTY_SENSE = \{.*?^\}", new, NGRUN.read_text())
    (tmp_path / "ngrun.py").write_text(text)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_duty_sense(tmp_path / "ngrun.py")


def test_missing_clock_inputs_are_written_down(project, tmp_path):
    shutil.rmtree(project / "runs" / "northchop" / "spec" / "drive")
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    assert "The table of the clock source conditions is missing from this datasheet because benches/ngrun.py is missing." in text
    assert ("The table of the clock drive figures is missing from this datasheet because the northchop run left no "
            "drive run folders in runs/northchop/spec/drive.") in text
    assert "LIP,in,0 to VDDC,not measured" in text
    assert "The input capacitance of the clock pins is missing because" in text[text.index("9.5 What this datasheet lacks"):]


def test_duty_table_of_make_duty(project, tmp_path):
    (project / DUTY_LOG).parent.mkdir(parents=True)
    shutil.copyfile(CASES / "duty.log", project / DUTY_LOG)
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    duty = text[text.index("5.3 Chopping attenuation against the pins' duty error"):text.index("6 Offset and calibration")]
    assert "build/duty/spec/chop_duty/tt/command.log, written by make duty" in duty
    assert "the run folder holds no cells.spice, so their netlist is not recorded" in duty
    assert "Duty error (%),\"Pins, attenuation (dB)\",\"Pins, uncommuted share\",\"Divider, attenuation (dB)\"" in duty
    for row in ("-5,30.24,0.000101,41.19,1.42e-06,45.02", "0,41.25,1.2e-06,41.2,1.3e-06,49.96",
                "0.5,40.31,2.9e-06,41.2,1.31e-06,50.46", "2,36.87,1.83e-05,41.19,1.34e-06,51.94",
                "5,30.11,0.000104,41.18,1.41e-06,54.91"):
        assert row in duty


def test_garbled_duty_table_writes_nothing(project, tmp_path):
    (project / DUTY_LOG).parent.mkdir(parents=True)
    shutil.copyfile(CASES / "duty_incomplete.log", project / DUTY_LOG)
    with pytest.raises(DatasheetError, match="lacks duty_divider_p20_attenuation_db"):
        datasheet.write(project, project / "runs", tmp_path / "doc")
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_missing_duty_table_is_written_down(project, tmp_path):
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    said = ("The table of the chopping attenuation against the pins' duty error is missing from this datasheet "
            "because make duty has not run (build/duty is missing).")
    assert said in text
    assert said.replace(" from this datasheet", "") in text[text.index("9.5 What this datasheet lacks"):]

    (project / "build" / "duty").mkdir(parents=True)
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    assert "because build/duty holds no spec/chop_duty/tt/command.log, so make duty has not finished" in text


def test_duty_folder_can_be_named(project, tmp_path):
    elsewhere = tmp_path / "duty" / "spec" / "chop_duty" / "tt"
    elsewhere.mkdir(parents=True)
    shutil.copyfile(CASES / "duty.log", elsewhere / "command.log")
    shutil.copyfile(RUNS / "northchop" / "spec" / "chop" / "tt" / "cells.spice", elsewhere / "cells.spice")
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc", tmp_path / "duty"))
    assert "1,39.4,6.1e-06,41.19,1.32e-06" in text
    assert "block runs at tt, simulated on extracted chop_load, others schematic" in text


def test_layout_pictures_are_shown_where_they_lie(project, tmp_path):
    (project / "layout").mkdir()
    for name in datasheet.DRAWN:
        (project / "layout" / f"{name}.png").write_bytes(f"picture of {name}".encode())
    output = project / "doc"
    text = flat(datasheet.write(project, project / "runs", output))
    assert ".. figure:: ../layout/ota.png" in text
    assert not (output / "plots" / "chop_load_layout.png").exists()
    assert "The ota run does not record build/gds/ota.gds among its inputs." in text


def test_missing_sweep_is_written_down(project, tmp_path):
    for path in (project / "runs" / "northchop" / "spec" / "chop").glob("*/load_noise_sweep.txt"):
        path.unlink()
    stale = tmp_path / "doc" / "plots" / "load_noise.png"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"stale")
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    assert "The plot load_noise.png is missing from this datasheet because no chop run folder" in text
    assert not stale.exists()


@pytest.mark.parametrize("name", datasheet.CONFIGS)
def test_missing_report_writes_nothing(project, tmp_path, name):
    (project / "runs" / name / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json is missing"):
        datasheet.write(project, project / "runs", tmp_path / "doc")
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_garbled_report_writes_nothing(project, tmp_path):
    shutil.copyfile(CASES / "report_garbled.json", project / "runs" / "ota" / "report.json")
    with pytest.raises(DatasheetError, match="unreadable"):
        datasheet.write(project, project / "runs", tmp_path / "doc")
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_garbled_command_log_leaves_the_last_datasheet(project, tmp_path):
    output = tmp_path / "doc"
    datasheet.write(project, project / "runs", output)
    before = {path.name: path.read_bytes() for path in output.rglob("*") if path.is_file()}
    shutil.copyfile(CASES / "command_garbled.log", project / "runs" / "northchop" / "spec" / "offset" / "tt_sample_2" / "command.log")
    with pytest.raises(DatasheetError, match="tt_sample_2/command.log:2"):
        datasheet.write(project, project / "runs", output)
    assert {path.name: path.read_bytes() for path in output.rglob("*") if path.is_file()} == before


def test_report_of_another_configuration_fails(project, tmp_path):
    limits = project / "signoff" / "northchop.limits.toml"
    limits.write_text(limits.read_text().replace("min    = 18", "min    = 19"))
    with pytest.raises(DatasheetError, match="at least 18, the configuration to at least 19"):
        datasheet.write(project, project / "runs", tmp_path / "doc")


def test_row_missing_from_report_fails(project, tmp_path):
    path = project / "runs" / "northchop" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "gain"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="judges no row gain"):
        datasheet.write(project, project / "runs", tmp_path / "doc")


def test_missing_values_fail(project, tmp_path):
    (project / "runs" / "northchop" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        datasheet.write(project, project / "runs", tmp_path / "doc")


def test_checkout_is_named():
    commit, changed = datasheet.checkout(datasheet.ROOT, ["doc/datasheet.rst", "doc/plots"])
    assert len(commit) >= 7 and all(character in "0123456789abcdef" for character in commit)
    assert not any(path.startswith("doc/plots") for path in changed)


# ==============================================================================
# VDDC apart from VDD
# ==============================================================================

SPLIT_LOG = "note: a conversion run\ngain_db = {gain}\nrun_headroom_mv = {headroom}\ncpu_s = 500.0\n"


def split_project(project, logs):
    (project / "benches").mkdir(exist_ok=True)
    shutil.copyfile(datasheet.ROOT / "benches" / "vddc_split.toml", project / "benches" / "vddc_split.toml")
    folder = project / "build" / "crossings" / "vddc_split" / "spec" / "conversion"
    for corner, text in logs.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text(text)


def test_vddc_split_table(project, tmp_path):
    split_project(project, {"ss_cold_vddc_low": SPLIT_LOG.format(gain=24.61, headroom=12.5),
                            "ss_cold_vddc_high": SPLIT_LOG.format(gain=24.02, headroom=41.25)})
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    split = text[text.index("4.5 Clock drive supply apart from VDD"):text.index("5 Dynamic matching and noise")]
    assert "ss_cold_vddc_low,1.26,1.14,-20,24.61,12.5" in split
    assert "ss_cold_vddc_high,1.14,1.26,-20,24.02,41.25" in split
    assert "so VDDC may sit anywhere in the supply range" in split


def test_a_negative_vddc_headroom_is_said(project, tmp_path):
    split_project(project, {"ss_cold_vddc_low": SPLIT_LOG.format(gain=24.61, headroom=-3.5),
                            "ss_cold_vddc_high": SPLIT_LOG.format(gain=24.02, headroom=41.25)})
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    assert "so VDDC must stay closer to VDD than these corners set it" in text
    assert "may sit anywhere" not in text


def test_missing_vddc_split_is_written_down(project, tmp_path):
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    assert "The table of the clock drive supply apart from VDD is missing from this datasheet because" in text
    split_project(project, {"ss_cold_vddc_low": SPLIT_LOG.format(gain=24.61, headroom=12.5)})
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    assert "holds no ss_cold_vddc_high/command.log" in text


def test_a_vddc_split_log_without_headroom_fails(project, tmp_path):
    split_project(project, {"ss_cold_vddc_low": "gain_db = 24.6\n", "ss_cold_vddc_high": SPLIT_LOG.format(gain=24, headroom=4)})
    with pytest.raises(DatasheetError, match="lacks run_headroom_mv"):
        datasheet.write(project, project / "runs", tmp_path / "doc")


def test_clock_pins_are_both_received(project, tmp_path):
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    pins = text[text.index("2 Pins"):text.index("3 Operating conditions and corners")]
    assert "the quad phases follow the crossing of LIP and LIN" in pins
    assert "complement of LIP, received as such" in pins and "complement of CIP, received as such" in pins
    assert "load matched" not in text and "from the edge of LIP" not in text
    assert "lo_drive receives LIP and LIN in two matched inverters locked complementary" in text
    assert "chop_drive receives CIP and CIN through two identical select gates" in text


def test_noise_estimate_says_what_it_leaves_out(project, tmp_path):
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    matching = text[text.index("5 Dynamic matching and noise"):text.index("5.1 Noise estimate")]
    assert ("The estimate leaves out the switching quads' own 1/f noise, which reaches the output while both LO "
            "phases conduct at each crossing.") in matching


def test_tia_loop_table_of_the_case(project, tmp_path):
    folder = project / "runs" / "northchop" / "spec" / "ota_loop" / "tt_temp_85"
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / "ota_loop_post.log", folder / "post.log")
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    loop = text[text.index("4.6 TIA loop and the OTA's gain in its loading"):text.index("5 Dynamic matching and noise")]
    assert "is T over the feedback factor" in loop
    assert ('Corner,Loop gain T (dB),Feedback factor,OTA gain in TIA loading (dB),'
            '"OTA gain at its own outputs, unloaded (dB)",Phase margin (deg)') in loop
    assert '"tt, 85 C",62.45,0.5374,67.84,76.83,75.55' in loop


def test_missing_tia_loop_table_is_written_down(project, tmp_path):
    text = flat(datasheet.write(project, project / "runs", tmp_path / "doc"))
    assert ("The table of the TIA loop is missing from this datasheet because the northchop run left no ota_loop run "
            "folders in runs/northchop/spec/ota_loop.") in text
