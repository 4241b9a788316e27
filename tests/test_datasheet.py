# ------------------------------------------------------------------------------
# test_datasheet.py   run readers and the datasheet generator
# ------------------------------------------------------------------------------

import json
import pathlib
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
