#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py   datasheet and plots from the last signoff runs
# ------------------------------------------------------------------------------

import argparse
import ast
import csv
import dataclasses
import hashlib
import io
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHANNEL = "northchop"
DRAWN = ("ota", "chop_load")
CONFIGS = (CHANNEL, *DRAWN)

# figures computed by the real-number model, and the one estimate
MODEL_FIGURES = {"chop.attenuation_db", "chop.attenuation_divider_db", "conversion.model_error_db"}
ESTIMATE_FIGURES = {"conversion.noise_nv"}
LOGIC_BENCHES = {
    "sar_rtl":  "RTL, Verilator and Icarus",
    "sar_flow": "routed netlist, OpenROAD",
}

# section of each row, by bench and then by figure
SECTION_OF_BENCH = {
    "conversion": 4,
    "drive":      4,
    "ota_loop":   4,
    "cm_loops":   4,
    "startup":    4,
    "chop":       5,
    "offset":     6,
    "trim_table": 6,
    "comparator": 6,
    "sar_rtl":    7,
    "sar_flow":   7,
}
SECTION_OF_FIGURE = {
    "conversion.noise_nv":         5,
    "conversion.cmp_decisions_ok": 6,
}

LABELS = {
    "gain":                     "Conversion gain",
    "gain_typ":                 "Conversion gain, typical corner",
    "supply_current":           "Supply current, typical corner",
    "noise":                    "Input-referred noise at 100 kHz, estimate",
    "model_gain_error":         "Model gain against transistors",
    "chop_attenuation":         "Chopping attenuation at 100 Hz",
    "chop_attenuation_stretch": "Chopping attenuation at 100 Hz, stretch",
    "chop_attenuation_divider": "Chopping attenuation at 100 Hz, divider mode",
    "gain_divider":             "Conversion gain, divider mode",
    "clock_pin_capacitance":    "LIP input capacitance",
    "lo_crossing":              "Lowest LO phase crossing, over VDD",
    "running_headroom":         "Running headroom, gm pair, tail and load",
    "ota_gain":                 "OTA gain in TIA loading",
    "tia_phase_margin":         "TIA loop phase margin",
    "ota_cmfb_phase_margin":    "OTA CM loop phase margin",
    "load_cmfb_phase_margin":   "Load CM loop phase margin",
    "startup":                  "Start-up settling time",
    "startup_common_mode":      "Common-mode error after start-up",
    "offset_after":             "Offset after trim",
    "trim_step":                "Largest trim step",
    "trim_span":                "Trim span margin",
    "offset_before":            "Offset before trim",
    "step_formula":             "Mean trim step against 2 Rf I_ref / 64",
    "trim_table_step":          "Largest step of the code table",
    "comparator_sense":         "Comparator decisions, alone",
    "comparator_swap_reverses": "Comparator offset reverses with SWAP",
    "channel_decisions":        "Comparator decisions in the channel",
    "sar_bench":                "SAR bench failures",
    "sar_reset":                "Outputs unknown after reset",
    "sar_setup_slack":          "Setup slack, slow and fast",
    "sar_hold_slack":           "Hold slack, slow and fast",
    "sar_route_violations":     "Route violations",
}
DRAWN_LABELS = {
    "ota:ota_gain":                     "OTA open-loop gain at 10 Hz, alone",
    "chop_load:load_cmfb_phase_margin": "Load CM loop phase margin, alone",
}


def magnitude(name):
    return lambda figures: abs(figures[name][0])


def share_of_supply(figures):
    return abs(figures["idd_drive_ma"][0]) / figures["idd_ma"][0] * 100


# command.log figures shown in the tables of sections 4 to 6; a third entry
# computes the cell from the run's figures
CONVERSION_COLUMNS = [
    ("gain_db",        "Gain (dB)"),
    ("model_gain_db",  "Model gain (dB)"),
    ("model_error_db", "Model error (dB)"),
    ("idd_ma",         "Supply (mA)"),
    ("idd_drive_ma",   "Drive (mA)", magnitude("idd_drive_ma")),
]
COMMUTATION_COLUMNS = [
    ("drive_phase_deg", "Drive phase (deg)"),
    ("lo_overlap_ps",   "LO overlap (ps)"),
    ("overlap_cost_db", "Overlap cost, estimate (dB)"),
]
HEADROOM_COLUMNS = [
    ("run_headroom_pair_mv",        "Gm pair (mV)"),
    ("run_headroom_pair_below_pct", "Gm pair below 0 (%)"),
    ("run_headroom_tail_mv",        "Tail (mV)"),
    ("run_headroom_tail_below_pct", "Tail below 0 (%)"),
    ("run_headroom_load_mv",        "Load (mV)"),
    ("run_headroom_load_below_pct", "Load below 0 (%)"),
    ("run_headroom_mv",             "Smallest (mV)"),
]
NOISE_COLUMNS = [
    ("noise_nv",                   "Total"),
    ("noise_rf_nv",                "RF side"),
    ("noise_baseband_nv",          "Baseband"),
    ("noise_ota_nv",               "OTA"),
    ("noise_switching_nv",         "Switching"),
    ("noise_pair_flicker_leak_nv", "Pair flicker leak"),
    ("noise_load_chopped_nv",      "Chopped load (model)"),
    ("noise_source_nv",            "Source alone"),
]
IMPEDANCE_COLUMNS = [
    ("zin_ohm",         "Zin, running (ohm)"),
    ("zin_k",           "k, running"),
    ("noise_gain",      "Noise gain, running"),
    ("zin_held_ohm",    "Zin, held (ohm)"),
    ("zin_k_held",      "k, held"),
    ("noise_gain_held", "Noise gain, held"),
]
CHOP_COLUMNS = [
    ("unchopped_100_pa",       "Unchopped (pA/rtHz)"),
    ("chopped_100_pa",         "Chopped (pA/rtHz)"),
    ("attenuation_db",         "Attenuation (dB)"),
    ("eps",                    "Uncommuted share"),
    ("attenuation_divider_db", "Attenuation, divider (dB)"),
    ("eps_divider",            "Uncommuted share, divider"),
]
LO_DRIVE_COLUMNS = [
    ("lo_crossing_vdd",       "Crossing (VDD)"),
    ("lo_overlap_ps",         "Overlap (ps)"),
    ("lo_duty_plus_pct",      "Duty, LIP high 52% (%)"),
    ("lo_duty_minus_pct",     "Duty, LIP high 48% (%)"),
    ("lo_duty_residual_pct",  "Own residual (%)"),
    ("lo_duty_own_error_pct", "Own error (%)"),
    ("lo_delay_ps",           "Delay from LIP (ps)"),
]
CHOP_DRIVE_COLUMNS = [
    ("chop_crossing_vdd",       "Crossing (VDD)"),
    ("chop_overlap_ps",         "Overlap (ps)"),
    ("chop_duty_pct",           "Duty, 50% pins (%)"),
    ("chop_duty_residual_pct",  "Own residual (%)"),
    ("chop_duty_own_error_pct", "Own error (%)"),
    ("chop_duty_divider_pct",   "Duty, divider (%)"),
    ("divider_period_error_ps", "Divider period error (ps)"),
]
PIN_CAPACITANCE_COLUMNS = [
    ("lip_cap_ff",   "LIP (fF)"),
    ("lin_cap_ff",   "LIN (fF)"),
    ("cip_cap_ff",   "CIP (fF)"),
    ("cin_cap_ff",   "CIN (fF)"),
    ("chsel_cap_ff", "CHSEL (fF)"),
]
TIA_LOOP_COLUMNS = [
    ("loop_gain_db",     "Loop gain T (dB)"),
    ("feedback_factor",  "Feedback factor"),
    ("gain_db",          "OTA gain in TIA loading (dB)"),
    ("gain_unloaded_db", "OTA gain at its own outputs, unloaded (dB)"),
    ("phase_margin_deg", "Phase margin (deg)"),
]
DRIVE_CURRENT_COLUMNS = [
    ("idd_drive_ma", "Drive (mA)", magnitude("idd_drive_ma")),
    ("idd_drive_ma", "Share of supply (%)", share_of_supply),
]
DIVIDER_COLUMNS = [
    ("gain_divider_db",      "Gain (dB)"),
    ("idd_divider_ma",       "Supply (mA)"),
    ("idd_drive_divider_ma", "Drive (mA)", magnitude("idd_drive_divider_ma")),
]
OFFSET_COLUMNS = [
    ("before_mv",      "Before (mV)"),
    ("code_straight",  "Straight code"),
    ("code_swapped",   "Swapped code"),
    ("trim_code",      "Code"),
    ("after_mv",       "After (mV)"),
    ("step_mv",        "Largest step (mV)"),
    ("span_margin_mv", "Span margin (mV)"),
]

# clock source defects of the testbenches, as benches/ngrun.py sets them
CLOCK_BENCH = pathlib.Path("benches") / "ngrun.py"
CLOCKS = {
    "LO":      ("LO",   ("LIP", "LIN")),
    "chopper": ("CHOP", ("CIP", "CIN")),
}
SOURCE_RESISTOR = re.compile(r"R\w*\s+\S+\s+(LIP|LIN|CIP|CIN)\s+(\S+)")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# make crossings runs the conversion bench with VDDC apart from VDD
SPLIT_CONFIG = pathlib.Path("benches") / "vddc_split.toml"
SPLIT_FIGURES = ("gain_db", "run_headroom_mv")

# make duty writes the chopper duty table outside the signoff runs
DUTY_FOLDER = pathlib.Path("spec") / "chop_duty" / "tt"
DUTY_FIGURE = re.compile(r"duty_(pin|divider)_([mp])(\d+)_(eps|attenuation_db)")
LO_DUTY_FIGURE = re.compile(r"lo_duty_([mp])(\d+)_pct")
DUTY_MODES = ("pin", "divider")

SWEEP_COLUMNS = ("frequency_hz", "unchopped_a2hz", "chopped_a2hz")
PLOT_SIZE = (6.0, 3.2)
PLOT_DPI = 100
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ITEM_TEXT = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
                       r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+?)(?:, (?P<outside>\d+) outside)?)?")
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\S+), (?P<status>[^:]+): (?P<text>.*)", re.S)
NOT_ROWS = {"corners", "run"}


class DatasheetError(Exception):
    pass


def warn(text):
    print(f"datasheet: warning: {text}", file=sys.stderr)


# ==============================================================================
# Reading the runs
# ==============================================================================

def read_report(path):
    """report.json of one signoff run, with the keys that the datasheet uses."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff run on its configuration first")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path} is unreadable: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} holds no report")
    for key, kind in (("name", str), ("verdict", str), ("checks", dict), ("figures", dict), ("not_run", list), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path} has no {key} of type {kind.__name__}")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str) \
                or not isinstance(check.get("items"), list) or not isinstance(check.get("notes"), list):
            raise DatasheetError(f"{path}: check {name} lacks its status, items or notes")
        for item in check["items"]:
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
                raise DatasheetError(f"{path}: check {name} holds an item without name, status and text")
    return report


def read_figures(path):
    """({name: [values]}, [notes]) of a bench's command.log, where every line is a note or 'name = number'."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures, notes = {}, []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        if line.startswith("note:"):
            notes.append(line.removeprefix("note:").strip())
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise DatasheetError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match[1]} has no number ({match[2]!r})") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {match[1]} is {match[2]}")
        figures.setdefault(match[1].lower(), []).append(value)
    if not figures:
        raise DatasheetError(f"{path} holds no 'name = number' line")
    return figures, notes


def read_pending(path):
    """{key: reason} of the open items; every row needs a reason of three words or more."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        key, reason = parts[0], (parts[1] if len(parts) > 1 else "").strip()
        if len(reason.split()) < 3:
            raise DatasheetError(f"{path}:{number}: {key} has no reason of three words or more")
        if key in found:
            raise DatasheetError(f"{path}:{number}: {key} is listed twice")
        found[key] = reason
    return found


def read_values(path):
    """signoff's spec/values.csv as a list of {row, where, value, unit, netlist}."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    records = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} has the columns {reader.fieldnames}, not row, where, value, unit, netlist")
        for number, record in enumerate(reader, 2):
            try:
                record["value"] = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: unreadable value {record['value']!r}") from None
            if None in record or not record["row"] or not record["where"]:
                raise DatasheetError(f"{path}:{number}: unreadable record")
            records.append(record)
    return records


def read_netlist(path):
    """(extracted, schematic) cell names of a run's cells.spice, from signoff's headers."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    if not lines[0].startswith("* The cells of bench "):
        raise DatasheetError(f"{path} does not start with signoff's header")
    extracted, headed = [], []
    for line, following in zip(lines, lines[1:]):
        if match := re.fullmatch(r"\* (\w+), extracted by the project", line):
            extracted.append(match[1])
        elif (match := re.fullmatch(r"\* (\w+)", line)) and re.match(rf"(?i)\.subckt\s+{match[1]}\b", following):
            headed.append(match[1])
    schematic = [name for name in dict.fromkeys(headed) if name not in extracted]
    return extracted, schematic


def read_sweep(path):
    """Rows (frequency, unchopped, chopped) of load_noise_sweep.txt, in Hz and A^2/Hz."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            if tuple(line[1:].split()) != SWEEP_COLUMNS:
                raise DatasheetError(f"{path}:{number}: the header is not {' '.join(SWEEP_COLUMNS)}")
            continue
        try:
            row = tuple(float(word) for word in line.split())
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) and value > 0 for value in row):
            raise DatasheetError(f"{path}:{number}: needs three positive numbers")
        if rows and row[0] <= rows[-1][0]:
            raise DatasheetError(f"{path}:{number}: the frequency does not rise")
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    return rows


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*", word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * SPICE_SCALE[match[2]]


def read_clock_source(path):
    """{clock: {edge, duty, skew, pins, ohms}} of the testbenches' clock sources, from benches/ngrun.py.

    The file is parsed, not imported, so that a datasheet of another root
    reads that root's bench.
    """
    tree = parse_bench(path)
    wanted = {f"{prefix}_{part}" for prefix, _ in CLOCKS.values() for part in ("EDGE", "DUTY", "SKEW")}
    constants = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name) \
                and node.targets[0].id in wanted:
            name = node.targets[0].id
            try:
                value = ast.literal_eval(node.value)
            except ValueError:
                value = None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{path}:{node.lineno}: {name} is not a plain number")
            constants[name] = float(value)
    lacking = sorted(wanted - set(constants))
    if lacking:
        raise DatasheetError(f"{path} sets no {', '.join(lacking)}")

    # the series resistors are written into the deck as plain strings
    resistors = {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            if match := SOURCE_RESISTOR.fullmatch(node.value.strip()):
                try:
                    resistors.setdefault(match[1], set()).add(spice_number(match[2]))
                except ValueError:
                    raise DatasheetError(f"{path}:{node.lineno}: unreadable source resistance {match[2]!r} at {match[1]}") from None
    clocks = {}
    for clock, (prefix, pins) in CLOCKS.items():
        for pin in pins:
            if len(resistors.get(pin, ())) != 1:
                found = ", ".join(number(value) for value in sorted(resistors.get(pin, ()))) or "none"
                raise DatasheetError(f"{path} gives {pin} no single source resistance (found {found})")
        clocks[clock] = {"edge": constants[f"{prefix}_EDGE"], "duty": constants[f"{prefix}_DUTY"],
                         "skew": constants[f"{prefix}_SKEW"], "pins": pins,
                         "ohms": [next(iter(resistors[pin])) for pin in pins]}
    return clocks


def duty_label(tenths):
    """A signed duty error in tenths of a percent as make duty names it: m50 for -50, p5 for +5."""
    return f"{'m' if tenths < 0 else 'p'}{abs(tenths)}"


def parse_bench(path):
    """The syntax tree of a Python bench, read as text so that a datasheet of another root reads that root's bench."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return ast.parse(path.read_text())
    except (SyntaxError, ValueError) as error:
        raise DatasheetError(f"{path} does not parse: {error}") from None


def read_duty_sense(path):
    """{corner: {"lo": +1 or -1, "chop": +1 or -1}}, the sense of the pins' duty errors in benches/ngrun.py."""
    for node in parse_bench(path).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name) \
                and node.targets[0].id == "DUTY_SENSE":
            try:
                senses = ast.literal_eval(node.value)
            except ValueError:
                raise DatasheetError(f"{path}:{node.lineno}: DUTY_SENSE is not a plain table") from None
            if not isinstance(senses, dict) or not senses or any(
                    not isinstance(sense, dict) or sorted(sense) != ["chop", "lo"] or not set(sense.values()) <= {-1, 1}
                    for sense in senses.values()):
                raise DatasheetError(f"{path}:{node.lineno}: DUTY_SENSE must give each corner an lo and a chop sense of +1 or -1")
            return senses
    raise DatasheetError(f"{path} sets no DUTY_SENSE")


def read_duty_table(path):
    """({error in tenths of a percent: {(mode, figure): value}}, notes) of the chop_duty bench's command.log.

    Each row also holds ("lo", "duty_pct"), the LO's commutation duty at that
    error of the LO pins.
    """
    figures, notes = read_figures(path)
    rows = {}
    for name, values in figures.items():
        match = DUTY_FIGURE.fullmatch(name)
        lo = LO_DUTY_FIGURE.fullmatch(name)
        if not match and not lo:
            continue
        if len(values) > 1:
            raise DatasheetError(f"{path}: {name} is printed {len(values)} times")
        if match:
            tenths = int(match[3]) * (-1 if match[2] == "m" else 1)
            rows.setdefault(tenths, {})[(match[1], match[4])] = values[0]
        else:
            tenths = int(lo[2]) * (-1 if lo[1] == "m" else 1)
            rows.setdefault(tenths, {})[("lo", "duty_pct")] = values[0]
    if not rows:
        raise DatasheetError(f"{path} holds no duty_MODE_ERROR_FIGURE line")
    for tenths, found in rows.items():
        label = duty_label(tenths)
        lacking = [f"duty_{mode}_{label}_{figure}" for mode in DUTY_MODES for figure in ("eps", "attenuation_db")
                   if (mode, figure) not in found]
        if ("lo", "duty_pct") not in found:
            lacking.append(f"lo_duty_{label}_pct")
        if lacking:
            raise DatasheetError(f"{path} lacks {', '.join(lacking)}")
        for mode in DUTY_MODES:
            if not 0 <= found[(mode, "eps")] <= 1:
                raise DatasheetError(f"{path}: duty_{mode}_{label}_eps is {found[(mode, 'eps')]:g}, not a share")
        if not 0 < found[("lo", "duty_pct")] < 100:
            raise DatasheetError(f"{path}: lo_duty_{label}_pct is {found[('lo', 'duty_pct')]:g}, not a duty")
    return dict(sorted(rows.items())), notes


def read_config(root, name):
    """A signoff configuration with the files that it includes."""
    path = root / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        config = tomllib.loads(path.read_text())
        included = config.pop("include", [])
        for part in [included] if isinstance(included, str) else included:
            if not (root / part).is_file():
                raise DatasheetError(f"{path} includes {part}, which is missing")
            # the included rows come first, as signoff lists them
            for key, value in tomllib.loads((root / part).read_text()).items():
                config[key] = value + config[key] if isinstance(value, list) and key in config else value
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return config


def parse_item(text):
    """The worst value, limit, where and spread of signoff's text for a measured row, or None."""
    match = ITEM_TEXT.fullmatch(text.strip())
    if not match:
        return None
    try:
        value = float(match["value"])
    except ValueError:
        return None
    return {"value": value, "unit": (match["unit"] or "").strip(), "limit": match["limit"], "where": match["where"].strip(),
            "count": int(match["count"] or 1), "outside": int(match["outside"] or 0)}


def stretch_notes(notes):
    """{row: (status, text)} of the spec check's notes on stretch rows."""
    found = {}
    for note in notes:
        if match := STRETCH_NOTE.fullmatch(note):
            found[match["name"]] = (match["status"], match["text"])
    return found


def key_matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_reason(pending, config, check, item):
    """The reason of the signoff/pending row that covers this configuration's check item, or None."""
    for key, reason in pending.items():
        parts = key.split(":", 2)
        if len(parts) < 2:
            continue
        name, listed, pattern = (parts + ["*"])[:3]
        if listed == check and key_matches(name, config) and key_matches(pattern, item):
            return reason
    return None


def folder_name(where):
    """signoff's run folder of a point, from the point as values.csv writes it."""
    return re.sub(r"[^\w.+-]", "_", where)


def describe_point(name, corners):
    """(corner, temperature or None, sample or None) of a run folder's name."""
    corner = max((one for one in corners if name == one or name.startswith(one + "_")), key=len, default=None)
    if corner is None:
        raise DatasheetError(f"the run folder {name} names no corner of {', '.join(corners)}")
    words = name[len(corner):].split("_")[1:]
    if len(words) % 2:
        raise DatasheetError(f"the run folder {name} does not read as NAME_VALUE pairs after its corner")
    conditions = dict(zip(words[::2], words[1::2]))
    unknown = set(conditions) - {"temp", "sample"}
    if unknown:
        raise DatasheetError(f"the run folder {name} sets {', '.join(sorted(unknown))}, which the datasheet does not show")
    try:
        temp = float(conditions["temp"]) if "temp" in conditions else None
        sample = int(conditions["sample"]) if "sample" in conditions else None
    except ValueError:
        raise DatasheetError(f"the run folder {name} has an unreadable temperature or sample") from None
    return corner, temp, sample


def point_text(corner, temp, sample):
    return ", ".join([corner] + ([f"{temp:g} C"] if temp is not None else []) + ([f"sample {sample}"] if sample is not None else []))


def where_text(where):
    """signoff's 'ss_cold temp=-20 sample 3' as 'ss_cold, -20 C, sample 3'."""
    words = where.split()
    parts = [words[0]]
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word.startswith("temp="):
            parts.append(f"{word[5:]} C")
        elif word == "sample" and rest:
            parts.append(f"sample {rest.pop(0)}")
        else:
            parts.append(word.replace("=", " "))
    return ", ".join(parts)


def number(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def density_pa(a2hz):
    """A current noise density in pA/rtHz from A^2/Hz."""
    return math.sqrt(a2hz) * 1e12


def file_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def checkout(root, outputs):
    """(short commit, clean) of the checkout, leaving the datasheet's own outputs out."""
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=normal"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the checkout of {root}: {error}") from None
    changed = [line[3:].split(" -> ")[-1].strip('"') for line in status.split("\n") if line.strip()]
    changed = [path for path in changed if not any(path == output or path.startswith(output.rstrip("/") + "/") for output in outputs)]
    return commit, changed


# ==============================================================================
# Rows and runs
# ==============================================================================

@dataclasses.dataclass
class Row:
    config: str
    name: str
    label: str
    figure: str
    unit: str
    minimum: float
    maximum: float
    stretch: bool
    status: str = ""
    listed_but_met: bool = False
    worst: tuple = None
    corners: dict = dataclasses.field(default_factory=dict)
    kind: str = ""
    netlist: str = ""
    reason: str = ""

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        words = [f">= {number(self.minimum)}"] if self.minimum is not None else []
        words += [f"<= {number(self.maximum)}"] if self.maximum is not None else []
        return " and ".join(words) or "printed"

    @property
    def signoff_limit(self):
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum)) if bar is not None]
        return ", ".join(words) or "no limit"

    @property
    def section(self):
        if self.config != CHANNEL:
            return 8
        return SECTION_OF_FIGURE.get(self.figure, SECTION_OF_BENCH.get(self.bench, 4))


@dataclasses.dataclass
class Run:
    name: str
    folder: pathlib.Path
    report: dict
    config: dict
    rows: list
    changed: list
    netlists: dict


def bench_folders(run, bench):
    """A bench's run folders, in the order of the configuration's corners, temperatures and samples."""
    corners = [corner["name"] for corner in run.config.get("corner", [])]
    folder = run.folder / "spec" / bench
    if not folder.is_dir():
        return []

    def order(path):
        corner, temp, sample = describe_point(path.name, corners)
        return corners.index(corner), -math.inf if temp is None else temp, sample or 0

    return sorted((path for path in folder.iterdir() if path.is_dir()), key=order)


def netlist_of(run, bench):
    """Which blocks a bench simulated, from the cells.spice of its run folders."""
    if bench in run.netlists:
        return run.netlists[bench]
    run.netlists[bench] = netlist_text(bench_folders(run, bench))
    return run.netlists[bench]


def netlist_text(folders):
    """What the run folders simulated, as the Netlist column says it."""
    read = [read_netlist(path / "cells.spice") for path in folders if (path / "cells.spice").is_file()]
    if not folders:
        return "no run folder"
    if len(read) < len(folders):
        return "not recorded (no cells.spice)"
    if len({repr(one) for one in read}) > 1:
        return "differs between runs"
    extracted, schematic = read[0]
    if not extracted and not schematic:
        return "no analog netlist"
    if not schematic:
        return "extracted layout"
    if not extracted:
        return "schematic"
    return f"extracted {' and '.join(extracted)}, others schematic"


def kind_of(row):
    if row.figure in MODEL_FIGURES:
        return "model"
    if row.figure in ESTIMATE_FIGURES:
        return "estimate, load term from the model"
    if row.bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[row.bench]
    return "transistors"


def judge_rows(run, pending):
    """Each configuration row with its status, worst figure and figures at each corner."""
    report, config = run.report, run.config
    corner_names = [corner["name"] for corner in config.get("corner", [])]
    spec = report["checks"].get("spec")
    skipped = "spec" in report["not_run"] or spec is None
    broken = next((item["text"] for item in spec["items"] if item["name"] == "run"), None) if spec else None
    items = {} if skipped else {item["name"]: item for item in spec["items"]}
    stretched = {} if skipped else stretch_notes(spec["notes"])
    values = []
    if not skipped and not broken:
        values = read_values(run.folder / "spec" / "values.csv")

    rows = []
    for entry in config.get("spec", []):
        label = LABELS.get(entry["name"]) if run.name == CHANNEL else DRAWN_LABELS.get(f"{run.name}:{entry['name']}")
        row = Row(run.name, entry["name"], label or entry.get("about", entry["name"]), entry.get("figure", ""),
                  entry.get("unit", ""), entry.get("min"), entry.get("max"), bool(entry.get("stretch")))
        row.kind = kind_of(row)
        row.netlist = netlist_of(run, row.bench) if row.bench and not skipped else ""
        for record in values:
            if record["row"] == row.name:
                corner = record["where"].split()[0]
                row.corners.setdefault(corner, []).append(record["value"])
        if set(row.corners) - set(corner_names):
            raise DatasheetError(f"{run.folder}/spec/values.csv names corners that {run.name}.toml lacks")

        if skipped:
            row.status, row.reason = "not run", "the spec check was left out of this run"
        elif broken:
            row.status, row.reason = "not run", f"the spec check could not run: {broken}"
        elif row.stretch:
            if row.name not in stretched:
                raise DatasheetError(f"{run.folder}/report.json has no note on the stretch row {row.name}; run signoff again")
            said, text = stretched[row.name]
            found = parse_item(text)
            row.worst = (found["value"], found["where"]) if found else None
            row.status = "not measured" if not found else "printed" if said.startswith("measured") else f"printed, {said.split()[0]}"
            row.reason = "" if found else text
        else:
            own = [item for name, item in items.items() if name == row.name or name.startswith(row.name + "/")]
            if not own:
                raise DatasheetError(f"{run.folder}/report.json judges no row {row.name}; the configuration changed since the run")
            item = next((item for item in own if parse_item(item["text"])), own[0])
            found = parse_item(item["text"])
            if found and found["limit"] != row.signoff_limit:
                raise DatasheetError(f"{run.folder}/report.json holds {row.name} to {found['limit']}, "
                                     f"the configuration to {row.signoff_limit}; run signoff again")
            row.worst = (found["value"], found["where"]) if found else None
            failed = [item for item in own if item["status"] != "pass"]
            row.status = "met" if not failed else "error" if any(item["status"] == "error" for item in failed) \
                else "missed" if found else "not measured"
            row.reason = "" if not failed or found else failed[0]["text"]

        listed = pending_reason(pending, run.name, "spec", row.name)
        if listed and not row.stretch:
            row.listed_but_met = row.status == "met"
            row.status, row.reason = "open", listed
        rows.append(row)

    known = {row.name for row in rows}
    strays = [name for name in items if name not in known and name not in NOT_ROWS and not name.startswith("pending/")
              and name.split("/")[0] not in known]
    if strays:
        raise DatasheetError(f"{run.folder}/report.json judges rows that {run.name}.toml lacks: {', '.join(strays)}")
    return rows


def load_run(root, build, name, pending):
    folder = build / name
    report = read_report(folder / "report.json")
    if report["name"] != name:
        raise DatasheetError(f"{folder}/report.json is the report of {report['name']}, not of {name}")
    config = read_config(root, name)
    changed = [path for path, digest in report["inputs"].items()
               if not (root / path).is_file() or file_digest(root / path) != digest]
    run = Run(name, folder, report, config, [], changed, {})
    run.rows = judge_rows(run, pending)
    return run


def bench_figures(run, bench, log="command.log"):
    """[(folder, figures or None, notes)] of a bench's command.log files (post.log of a deck); a missing log gives None."""
    found = []
    for path in bench_folders(run, bench):
        if (path / log).is_file():
            figures, notes = read_figures(path / log)
            found.append((path, figures, notes))
        else:
            found.append((path, None, []))
    return found


def folder_point(run, path):
    return describe_point(path.name, [corner["name"] for corner in run.config.get("corner", [])])


# ==============================================================================
# Plots
# ==============================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def new_plot():
    plt = pyplot()
    figure, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return plt, figure, axes


def save_plot(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_gain(run, runs, limit, path):
    """Conversion gain and the model's gain at each conversion run."""
    plt, figure, axes = new_plot()
    labels = [point_text(*folder_point(run, folder)) for folder, _, _ in runs]
    places = range(len(runs))
    axes.plot(places, [figures["gain_db"][0] for _, figures, _ in runs], "o", color="tab:blue", label="transistors")
    model = [(place, figures["model_gain_db"][0]) for place, (_, figures, _) in zip(places, runs) if "model_gain_db" in figures]
    if model:
        axes.plot(*zip(*model), "x", color="tab:orange", markersize=8, label="model")
    if limit is not None:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {number(limit)} dB")
    axes.set_xticks(list(places), labels)
    axes.set_xlim(-0.5, len(runs) - 0.5)
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(fontsize=8, loc="lower right")
    save_plot(plt, figure, path)


def plot_load_noise(run, sweeps, path):
    """Unchopped and chopped load noise of each chop run, pA/rtHz."""
    plt, figure, axes = new_plot()
    from matplotlib.lines import Line2D
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    handles = []
    for index, (folder, rows) in enumerate(sweeps):
        colour = colours[index % len(colours)]
        frequency = [row[0] for row in rows]
        axes.loglog(frequency, [density_pa(row[1]) for row in rows], "--", color=colour, linewidth=1)
        axes.loglog(frequency, [density_pa(row[2]) for row in rows], "-", color=colour, linewidth=1.2)
        handles.append(Line2D([], [], color=colour, label=point_text(*folder_point(run, folder))))
    handles += [Line2D([], [], color="black", linestyle="--", linewidth=1, label="unchopped"),
                Line2D([], [], color="black", linewidth=1.2, label="chopped")]
    axes.axvline(100, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Load output noise (pA/rtHz)")
    axes.legend(handles=handles, fontsize=6, ncol=2, loc="upper right")
    save_plot(plt, figure, path)


def plot_offset(run, samples, limit, path):
    """Offset before trim and its magnitude after, every sample at each corner."""
    plt, figure, axes = new_plot()
    groups = {}
    for folder, figures, _ in samples:
        corner, _, sample = folder_point(run, folder)
        groups.setdefault(corner, []).append((sample, figures["before_mv"][0], figures["after_mv"][0]))
    for index, (corner, found) in enumerate(groups.items()):
        spread = [index + (position - (len(found) - 1) / 2) * 0.08 for position in range(len(found))]
        axes.plot(spread, [before for _, before, _ in found], "o", markerfacecolor="none", color="tab:blue",
                  label="before trim" if index == 0 else None)
        axes.plot(spread, [after for _, _, after in found], "o", color="tab:green",
                  label="after trim, magnitude" if index == 0 else None)
    if limit is not None:
        for sign in (1, -1):
            axes.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=1,
                         label=f"after-trim limit, {number(limit)} mV" if sign > 0 else None)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xticks(list(range(len(groups))), list(groups))
    axes.set_xlim(-0.5, len(groups) - 0.5)
    axes.set_ylabel("Output offset (mV)")
    axes.legend(fontsize=7, loc="best")
    save_plot(plt, figure, path)


# ==============================================================================
# Document
# ==============================================================================

def title(text, mark, over=False):
    rule = mark * max(len(text), 39)
    return ([rule] if over else []) + [text, rule, ""]


def paragraph(text):
    return [*wrap(text), ""]


def wrap(text, width=79):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


def table(header, rows, widths=None):
    """A csv-table directive."""
    def line(cells):
        stream = io.StringIO()
        csv.writer(stream, lineterminator="").writerow([str(cell) for cell in cells])
        return stream.getvalue()
    lines = [".. csv-table::", f"   :header: {line(header)}"]
    if widths:
        lines.append(f"   :widths: {', '.join(str(width) for width in widths)}")
    return lines + [""] + [f"   {line(cells)}" for cells in rows] + [""]


def bullets(items):
    return [line for item in items for line in ["- " + wrap(item, 77)[0], *("  " + rest for rest in wrap(item, 77)[1:])]] + [""]


def figure_block(image, caption):
    return [f".. figure:: {image}", "   :width: 600px", "", *("   " + line for line in wrap(caption, 76)), ""]


def corner_cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def row_table(rows, corner_names):
    header = ["Parameter", "Limit", *corner_names, "Worst", "Where", "Source", "Netlist", "Status"]
    cells = []
    for row in rows:
        label = f"{row.label} ({row.unit})" if row.unit else row.label
        worst, where = (number(row.worst[0]), where_text(row.worst[1])) if row.worst else ("none", "")
        cells.append([label, row.limit, *(corner_cell(row.corners.get(corner)) for corner in corner_names), worst, where,
                      row.kind, row.netlist, row.status])
    return table(header, cells, [24, 9, *(9 for _ in corner_names), 8, 14, 14, 18, 9])


def row_notes(rows):
    """Open, missed and unmeasured rows, each with its reason."""
    told = []
    for row in rows:
        if row.status == "open":
            told.append(f"{row.name} is open: {row.reason.rstrip('.')}."
                        + (" It is met in this run, and signoff/pending still lists it." if row.listed_but_met else ""))
        elif row.reason:
            told.append(f"{row.name} is {row.status}: {row.reason}")
        elif row.status == "missed":
            told.append(f"{row.name} is missed at {where_text(row.worst[1])}.")
    return told


def figure_cell(figures, column):
    name, _, *computed = column
    if name not in figures:
        return "not printed"
    try:
        return number(computed[0](figures) if computed else figures[name][0])
    except (KeyError, ZeroDivisionError):
        return "not printed"


def figures_table(run, runs, columns, first="Run", log="command.log"):
    header = [first, *(column[1] for column in columns)]
    cells = []
    for folder, figures, _ in runs:
        point = point_text(*folder_point(run, folder))
        if figures is None:
            cells.append([point, *([f"no {log}"] + [""] * (len(columns) - 1))])
            continue
        cells.append([point, *(figure_cell(figures, column) for column in columns)])
    return table(header, cells)


class Datasheet:
    """Plots are drawn into a staging folder and moved beside the datasheet only once all of it is written."""

    def __init__(self, root, build, output, staging, duty=None):
        self.root, self.build, self.output, self.staging = root, build, output, staging
        self.duty = duty or root / "build" / "duty"
        self.plots = output / "plots"
        self.missing = []
        self.skipped = []

    def draft(self, plot):
        return self.staging / plot

    def image(self, plot):
        return os.path.relpath(self.plots / plot, self.output)

    def shown(self, path):
        try:
            return str(path.resolve().relative_to(self.root))
        except ValueError:
            return str(path)

    def skip(self, plot, text):
        """The paragraph that says why a plot is missing. The plot of an earlier run will be removed."""
        self.skipped.append(plot)
        warn(f"{plot} is not drawn: {text}")
        self.missing.append(f"The plot {plot} is missing because {text}.")
        return paragraph(f"The plot {plot} is missing from this datasheet because {text}.")

    def lack(self, name, text):
        """The paragraph that says why a table is missing."""
        warn(f"{name} is missing: {text}")
        self.missing.append(f"The {name} is missing because {text}.")
        return paragraph(f"The {name} is missing from this datasheet because {text}.")


def description():
    lines = title("1 Description", "=")
    lines += paragraph(
        "north-chop is the I-channel downconversion interface of a PCS 1900 direct-conversion receiver on IHP SG13G2, "
        "from a 1.2 V supply (1.14 to 1.26 V, -20 to 85 C). A double-balanced Gilbert mixer drives the virtual ground of a "
        "transimpedance amplifier (TIA) built on a two-stage Miller OTA. The mixer's DC current comes from an active "
        "common-mode load whose two PMOS sources are commuted between the outputs at 122.5 MHz (LO/16), which moves "
        "their 1/f noise and mismatch to the chopper frequency.")
    lines += paragraph(
        "The IP drives its own quads. lo_drive receives LIP and LIN in two matched inverters locked complementary by "
        "cross-coupled devices, so that both LO phases follow the pins' crossing, and overlaps them high through a "
        "cross-coupled NOR stage, so that the gm pair keeps its headroom through every LO crossing. chop_drive receives "
        "CIP and CIN through two identical select gates and overlaps the chopper phases low for the PMOS switches in a "
        "cross-coupled NAND stage. It takes the chopper from its pins (CHSEL low) or from a divide-by-16 of the LO "
        "(CHSEL high), whose duty does not depend on the pins.")
    lines += paragraph(
        "A 6-bit R-2R rppd trim ladder beside the load steers a small current between the outputs to null the output "
        "offset. At start-up a successive-approximation (SAR) search, clocked by the chopper clock, sets the trim code from "
        "the decisions of a StrongARM comparator. It runs once with the comparator inputs straight and once swapped, and "
        "applies the mean code, so the comparator's own offset cancels.")
    lines += paragraph("The blocks are connected as shown below.")
    lines += ["::", ""] + ["   " + line for line in [
        " LIP/LIN 1960 MHz --> [ lo_drive ] --LOP/LON--+      +--CHP/CHN-- [ chop_drive ] <-- CIP/CIN, CHSEL",
        "                           |                  |      |                  ^",
        "                           +------ LOC -------|------|------------------+",
        "                                              v      v",
        "RFP/RFN --> [ mixer: gm pair + quad ] ==OP/ON==+== [ chop_load: PMOS sources + quad + CMFB ]",
        "                                               |== [ trim: 6-bit rppd R-2R ] <-- T0..T5",
        "                                               |",
        "                                               +==> [ tia: ota, Rf || Cf ] ==> OUTP/OUTN",
        "                                                                         |",
        "                    CMPCLK, SWAP --> [ comparator: RC, swap, StrongARM ] <+",
        "                                                   |",
        "                                                   +--> CMPQ",
        "IBIAS --> [ bias ] --> every block",
    ]] + [""]
    lines += paragraph(
        "The OTA with its CMFB and the chopped load are drawn and are simulated from their extracted netlists. The drive "
        "cells, mixer, trim ladder, comparator and bias are simulated from their schematics. The Netlist column of each "
        "table below gives what its run simulated. A real-number SystemVerilog model of the channel gives the chopped "
        "load noise, the model's conversion gain and the SAR decisions.")
    return lines


def pins(sheet, channel):
    lines = title("2 Pins", "=")
    runs = bench_figures(channel, "drive")
    source = f"{sheet.shown(channel.folder)}/spec/drive"
    measured = [figures for _, figures, _ in runs if figures is not None]

    def capacitance(pin):
        values = [figures[f"{pin}_cap_ff"][0] for figures in measured if f"{pin}_cap_ff" in figures]
        return corner_cell(values) if values else "not measured"

    lines += paragraph("The pins of the channel are listed below. The clock drive has its own supply pin, VDDC, and its "
                       "current is part of the supply current. The clock pins swing to VDDC.")
    if measured:
        lines += paragraph(f"The capacitance of each clock pin is its range over the drive runs of the {CHANNEL} run, "
                           f"in {source}, simulated on {netlist_of(channel, 'drive')}. The figures of each run are given in "
                           "section 4.3.")
    else:
        lines += sheet.lack("input capacitance of the clock pins",
                            f"the {CHANNEL} run left no drive command.log in {source}")
    lines += table(["Pin", "Direction", "Level", "Capacitance (fF)", "Function"], [
        ["RFP, RFN", "in", "AC coupled", "", "RF input, 1930 to 1990 MHz, from a 100 ohm differential source"],
        ["LIP", "in", "0 to VDDC", capacitance("lip"), "LO, 1960 MHz; the quad phases follow the crossing of LIP and LIN"],
        ["LIN", "in", "0 to VDDC", capacitance("lin"), "complement of LIP, received as such; its skew moves the LO duty"],
        ["CIP", "in", "0 to VDDC", capacitance("cip"), "chopper clock, 122.5 MHz, synchronous with the LO, used with CHSEL low"],
        ["CIN", "in", "0 to VDDC", capacitance("cin"), "complement of CIP, received as such, used with CHSEL low"],
        ["CHSEL", "in", "CMOS", capacitance("chsel"), "chopper from CIP (low) or from LO/16 (high)"],
        ["IBIAS", "in", "20 uA", "", "reference current into the pin"],
        ["T0 to T5", "in", "CMOS", "", "trim code, 32 at reset"],
        ["CMPCLK, SWAP", "in", "CMOS", "", "comparator strobe and input swap, from the SAR logic"],
        ["CMPQ", "out", "CMOS", "", "comparator decision, 1 for OUTP above OUTN at SWAP = 0"],
        ["OUTP, OUTN", "out", "VCM +/- 0.2 V", "", "baseband output, each loaded by 1 pF"],
        ["VDD, VDDC, VSS", "supply", "1.14 to 1.26 V", "", "VDDC feeds lo_drive and chop_drive"],
    ], [13, 9, 13, 12, 43])
    return lines


def conditions(sheet, runs, commit, changed):
    channel = runs[CHANNEL]
    corners = channel.config.get("corner", [])
    lines = title("3 Operating conditions and corners", "=")
    lines += title("3.1 Corners", "-")
    lines += paragraph(f"Every row is judged at the corners of the {CHANNEL} configuration, listed below. The resistor, "
                       "capacitor and HBT columns name the kit's model corners.")
    lines += table(["Corner", "Process", "VDD (V)", "Temperature (C)", "res, cap, hbt"],
                   [[corner["name"], corner.get("process", ""), number(corner.get("vdd", math.nan)), number(corner.get("temp", math.nan)),
                     corner.get("res", "typical")] for corner in corners])
    temperatures = sorted({float(temp) for entry in channel.config.get("spec", []) for temp in entry.get("at", {}).get("temp", [])})
    samples = sorted({entry["samples"] for entry in channel.config.get("spec", []) if entry.get("samples")})
    words = []
    if temperatures:
        words.append("Rows that name a temperature range are run at both ends of it at every corner ("
                     + " and ".join(f"{temp:g} C" for temp in temperatures) + "), in place of the corner's own temperature.")
    if samples:
        words.append("Rows over the mismatch set are run on " + " or ".join(str(count) for count in samples)
                     + " fixed-seed samples at each of their corners.")
    if words:
        lines += paragraph(" ".join(words))

    lines += title("3.2 Runs", "-")
    state = "which was clean" if not changed else f"which had {len(changed)} uncommitted or untracked paths"
    lines += paragraph(
        f"Every figure below comes from one of the signoff runs listed here, read from {sheet.shown(sheet.build)}. The "
        f"datasheet was generated in checkout {commit}, {state}. The last column compares the input files that each "
        "report records with the files of that checkout.")
    cells = []
    for run in runs.values():
        checks = run.report["checks"]
        counts = {}
        for check in checks.values():
            counts[check["status"]] = counts.get(check["status"], 0) + 1
        inputs = "all equal" if not run.changed else f"{len(run.changed)} of {len(run.report['inputs'])} differ"
        cells.append([run.name, f"signoff/{run.name}.toml", run.config.get("kind", ""), run.report["verdict"],
                      ", ".join(f"{count} {status}" for status, count in counts.items()), inputs])
    lines += table(["Run", "Configuration", "Kind", "Verdict", "Checks", "Inputs against checkout"], cells)
    return lines


def rows_section(channel, rows, opening):
    corner_names = [corner["name"] for corner in channel.config.get("corner", [])]
    lines = paragraph(opening)
    lines += row_table(rows, corner_names)
    told = row_notes(rows)
    if told:
        lines += paragraph("The open rows and the rows that are not met are listed below, with the reason that "
                           "signoff/pending or the report gives.")
        lines += bullets(told)
    return lines


SOURCE_COLUMNS = ("The Source column says whether a figure is simulated on transistors, computed by the real-number "
               "model or estimated, and the Netlist column which blocks the testbench simulated from their extracted "
               "layout.")


def electrical(sheet, channel, rows):
    lines = title("4 Electrical characteristics", "=")
    lines += rows_section(channel, rows, f"The rows below are judged in the {CHANNEL} run at the corners that each row "
                          "names. " + SOURCE_COLUMNS + " A range in a corner's column spans that corner's temperature ends.")

    lines += title("4.1 Conversion gain", "-")
    gain_row = next((row for row in channel.rows if row.name == "gain"), None)
    runs = bench_figures(channel, "conversion")
    usable = [one for one in runs if one[1] is not None and "gain_db" in one[1]]
    source = f"{sheet.shown(channel.folder)}/spec/conversion"
    if runs:
        lines += paragraph(f"The conversion testbench prints the gain on transistors and the model's gain with its parameters "
                           f"from block runs at the same corner. The table below is read from the command.log of each run "
                           f"folder in {source}, simulated on {netlist_of(channel, 'conversion')}. The supply current "
                           "includes the drive current from VDDC.")
        lines += figures_table(channel, runs, CONVERSION_COLUMNS, "Corner")
        lines += paragraph("The phase of the quads' commutation against the LO pins, the overlap of LOP and LON in the "
                           "conversion transients and the gain that the overlap costs are listed below from the same "
                           "runs. The cost is an estimate that takes the overlap as a dead zone at each crossing, "
                           "20 log10(cos(pi overlap / T_LO)).")
        lines += figures_table(channel, runs, COMMUTATION_COLUMNS, "Corner")
    else:
        lines += paragraph(f"The {CHANNEL} run left no conversion run folders in {source}, so the conversion figures "
                           "at each corner are missing from this datasheet.")
    plot = "conversion_gain.png"
    if usable:
        plot_gain(channel, usable, gain_row.minimum if gain_row else None, sheet.draft(plot))
        lines += figure_block(sheet.image(plot),
                              f"Conversion gain at each corner, transistors ({netlist_of(channel, 'conversion')}) and model. "
                              f"Generated by scripts/datasheet.py from the conversion bench of the {CHANNEL} run "
                              f"(section 3.2), in {source}.")
    else:
        lines += sheet.skip(plot, f"no conversion run of the {CHANNEL} run printed gain_db")

    lines += title("4.2 Running headroom", "-")
    if runs:
        lines += paragraph("The running headroom of each group is its smallest VDS - VDSAT over the last chopper period "
                           "of the conversion transients, with VDSAT from the operating point, together with the share of "
                           "that period spent below zero. The groups are the gm pair, its tail and the load's PMOS "
                           f"sources. The figures are listed below from the command.log of each run folder in {source}, "
                           f"simulated on {netlist_of(channel, 'conversion')}.")
        lines += figures_table(channel, runs, HEADROOM_COLUMNS, "Corner")
    else:
        lines += paragraph(f"The {CHANNEL} run left no conversion run folders in {source}, so the running headroom is "
                           "missing from this datasheet.")

    lines += clock_inputs(sheet, channel)
    lines += divider_mode(sheet, channel)
    lines += vddc_split(sheet)
    lines += tia_loop(sheet, channel)
    return lines


def tia_loop(sheet, channel):
    """The OTA's gain in its TIA loading, with the unloaded ratio beside it, from the ota_loop deck's post."""
    lines = title("4.6 TIA loop and the OTA's gain in its loading", "-")
    source = f"{sheet.shown(channel.folder)}/spec/ota_loop"
    runs = bench_figures(channel, "ota_loop", "post.log")
    if not runs:
        return lines + sheet.lack("table of the TIA loop", f"the {CHANNEL} run left no ota_loop run folders in {source}")
    lines += paragraph("The TIA loop is broken between the OTA's outputs and the feedback side, with the quads held, "
                       "and its loop gain T at 10 Hz is read by voltage and current injection at the break. The "
                       "feedback factor is the share of the feedback side's differential swing that reaches the OTA's "
                       "inputs, and the OTA's gain in its TIA loading, into Rf and the mixer's output, is T over the "
                       "feedback factor. The ratio of the OTA's output to its input on the OTA's side of the break "
                       "holds the drop across the OTA's own output resistance, so it is the OTA's gain at its own "
                       "outputs, unloaded, and is listed beside it. The figures are read from the post.log of each "
                       f"run folder in {source}, simulated on {netlist_of(channel, 'ota_loop')}.")
    lines += figures_table(channel, runs, TIA_LOOP_COLUMNS, "Corner", "post.log")
    return lines


def clock_inputs(sheet, channel):
    lines = title("4.3 Clock inputs", "-")
    bench = sheet.root / CLOCK_BENCH
    if bench.is_file():
        clocks = read_clock_source(bench)
        senses = read_duty_sense(bench)
        lines += paragraph(f"Every channel testbench drives the clock pins from sources with the defects of a real clock "
                           f"source, listed below as {CLOCK_BENCH.as_posix()} sets them. LIP (CIP) is high for half a "
                           "period plus or minus the duty error, and LIN (CIN) is its complement, late by the skew. Each "
                           "pin is fed through its own series resistor, the source resistance.")
        lines += table(["Clock", "Pins", "Edge, 0 to 100% (ps)", "Duty error (%)", "Skew (ps)", "Source resistance (ohm)"],
                       [[clock, ", ".join(found["pins"]), number(found["edge"] * 1e12), number(found["duty"] * 100),
                         number(found["skew"] * 1e12), " and ".join(dict.fromkeys(number(ohm) for ohm in found["ohms"]))]
                        for clock, found in clocks.items()])
        lines += paragraph("The duty errors take the sign of the drive cells' own duty residual at each corner, as the "
                           "drive testbench measures it, so that the pins' error adds to the cells' own. The high time of "
                           "LIP and CIP at each corner is listed below.")
        lines += table(["Corner", "LIP high (%)", "CIP high (%)"],
                       [[corner, number(50 + sense["lo"] * clocks["LO"]["duty"] * 100),
                         number(50 + sense["chop"] * clocks["chopper"]["duty"] * 100)] for corner, sense in senses.items()])
    else:
        lines += sheet.lack("table of the clock source conditions", f"{CLOCK_BENCH.as_posix()} is missing")

    source = f"{sheet.shown(channel.folder)}/spec/drive"
    runs = bench_figures(channel, "drive")
    if runs:
        lines += paragraph("The drive testbench runs lo_drive into the mixer quad, with the mixer outputs held at VCM, "
                           "and chop_drive into the chopped load, from pins with these defects in both senses and both "
                           "skew signs. The crossing is the level at which the two phases cross, over VDD, the lowest "
                           "for the LO and the highest for the chopper. The overlap is the mean time per crossing in "
                           "which both phases are above VDD/2 (LO) or both below it (chopper). The duty is the share of "
                           "the period with the P phase above the N phase. A cell's own residual is the mean duty of the "
                           "two senses less 50%, and its own error the largest distance of a duty from 50% beyond the "
                           "pins' own error. The delay runs from the rising mid-level crossing of LIP to the next rise "
                           f"of LOP over LON. The LO figures are listed below from the command.log of each run folder "
                           f"in {source}, simulated on {netlist_of(channel, 'drive')}.")
        lines += figures_table(channel, runs, LO_DRIVE_COLUMNS, "Corner")
        lines += paragraph("The chopper figures of the same runs are listed below. The divider duty and period are read "
                           "with CHSEL high, where the chopper comes from LO/16, and the period error is the largest "
                           "distance of a chopper period from 16 LO periods.")
        lines += figures_table(channel, runs, CHOP_DRIVE_COLUMNS, "Corner")
        lines += paragraph("The input capacitance of each clock pin in the same runs is listed below. Each pin gives "
                           "the larger of its values held low and held high, except CHSEL, which is read held low alone.")
        lines += figures_table(channel, runs, PIN_CAPACITANCE_COLUMNS, "Corner")
    else:
        lines += sheet.lack("table of the clock drive figures", f"the {CHANNEL} run left no drive run folders in {source}")

    source = f"{sheet.shown(channel.folder)}/spec/conversion"
    runs = bench_figures(channel, "conversion")
    if runs:
        lines += paragraph("The current of the drive cells from VDDC, averaged over the conversion transients, is listed "
                           f"below with its share of the supply current, from the command.log of each run folder in "
                           f"{source}. The testbench prints it with the sign of its ammeter, and its magnitude is shown.")
        lines += figures_table(channel, runs, DRIVE_CURRENT_COLUMNS, "Corner")
    else:
        lines += sheet.lack("drive current", f"the {CHANNEL} run left no conversion run folders in {source}")
    return lines


def vddc_split(sheet):
    """The running figures with VDDC and VDD at opposite ends of the supply range, from make crossings."""
    lines = title("4.5 Clock drive supply apart from VDD", "-")
    name = "table of the clock drive supply apart from VDD"
    config = sheet.root / SPLIT_CONFIG
    folder = sheet.root / "build" / "crossings" / "vddc_split" / "spec" / "conversion"
    if not config.is_file():
        return lines + sheet.lack(name, f"{SPLIT_CONFIG.as_posix()} is missing")
    if not folder.is_dir():
        return lines + sheet.lack(name, f"make crossings has not run its VDDC corners ({sheet.shown(folder)} is missing)")
    try:
        corners = {corner["name"]: corner for corner in tomllib.loads(config.read_text()).get("corner", [])}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config}: {error}") from None
    cells = []
    for corner, found in corners.items():
        log = folder / corner / "command.log"
        if not log.is_file():
            return lines + sheet.lack(name, f"{sheet.shown(folder)} holds no {corner}/command.log")
        figures, _ = read_figures(log)
        lacking = [figure for figure in SPLIT_FIGURES if figure not in figures]
        if lacking:
            raise DatasheetError(f"{log} lacks {', '.join(lacking)}")
        vddc = found.get("params", {}).get("vddc")
        if vddc is None:
            raise DatasheetError(f"{config}: corner {corner} gives VDDC no level of its own")
        cells.append([corner, number(found["vdd"]), number(vddc), number(found["temp"]),
                      *(number(figures[figure][-1]) for figure in SPLIT_FIGURES)])
    lines += paragraph("VDDC, the supply of the clock drive, is a pin of its own. The clock pins swing to VDDC, and the "
                       "quad gates' high level follows it, while the gm pair's common mode follows VDD. The conversion "
                       "testbench was run at ss with VDD and VDDC at opposite ends of the supply range, where the running "
                       f"headroom of the gm pair is tightest. The figures are read from {sheet.shown(folder)}, written by "
                       "make crossings on the extracted core, which is not part of the signoff runs of section 3.2. "
                       + ("The running headroom stays above zero in both, so VDDC may sit anywhere in the supply range "
                          "whatever VDD is." if all(float(row[-1]) > 0 for row in cells) else
                          "The running headroom falls below zero in at least one of them, so VDDC must stay closer to "
                          "VDD than these corners set it."))
    lines += table(["Corner", "VDD (V)", "VDDC (V)", "Temperature (C)", "Gain (dB)", "Running headroom (mV)"], cells)
    return lines


def divider_mode(sheet, channel):
    lines = title("4.4 Chopper from the LO divider", "-")
    source = f"{sheet.shown(channel.folder)}/spec/conversion"
    runs = [one for one in bench_figures(channel, "conversion") if one[1] is not None and "gain_divider_db" in one[1]]
    if runs:
        lines += paragraph("With CHSEL high the chopper comes from the LO divider. At the typical corner the conversion "
                           "testbench repeats its transients in that mode, with CHSEL rising at 100 ps so that the "
                           f"operating point still sees the chopper held by its pins. The figures are listed below from "
                           f"the command.log of the run folder in {source}, simulated on {netlist_of(channel, 'conversion')}.")
        lines += figures_table(channel, runs, DIVIDER_COLUMNS, "Corner")
    else:
        lines += sheet.lack("table of the divider mode", f"no conversion run of the {CHANNEL} run printed gain_divider_db in {source}")
    return lines


def matching(sheet, channel, rows):
    lines = title("5 Dynamic matching and noise", "=")
    lines += rows_section(channel, rows,
                          "The chopping attenuation is the ratio of the unchopped to the chopped load output noise at "
                          "100 Hz, computed by the model from the load's own .noise with the chopper held and its "
                          "commutation from a short transient through chop_drive, with the chopper from the pins or, in "
                          "the divider rows, from the LO divider. The noise figure is an estimate from .noise with the quads "
                          "held in one state, scaled for switching, with the chopped load term from the model. The "
                          "estimate leaves out the switching quads' own 1/f noise, which reaches the output while both LO "
                          f"phases conduct at each crossing. The rows are judged in the {CHANNEL} run.")

    lines += title("5.1 Noise estimate", "-")
    source = f"{sheet.shown(channel.folder)}/spec/conversion"
    runs = bench_figures(channel, "conversion")
    if runs:
        lines += paragraph(f"The terms of the noise estimate at 100 kHz are listed below in nV/rtHz referred to the input, "
                           f"from the command.log of each conversion run folder in {source}, simulated on "
                           f"{netlist_of(channel, 'conversion')}. Each term is an estimate, and the chopped load term is "
                           "computed by the model. The OTA term is the OTA's own noise scaled by the running over the "
                           "held noise gain, and the baseband term holds the rest of the baseband noise.")
        lines += figures_table(channel, runs, NOISE_COLUMNS, "Corner")
        lines += paragraph("The input impedance across OP/ON, read with the TIA loop open at AOP/AON, the share k of an "
                           "OUTP - OUTN step that reaches OP - ON, and the OTA's noise gain are listed below from the same "
                           "runs, with the quads running and held.")
        lines += figures_table(channel, runs, IMPEDANCE_COLUMNS, "Corner")
    else:
        lines += paragraph(f"The {CHANNEL} run left no conversion run folders in {source}, so the terms of the noise "
                           "estimate are missing from this datasheet.")

    lines += title("5.2 Chopped load noise", "-")
    source = f"{sheet.shown(channel.folder)}/spec/chop"
    runs = bench_figures(channel, "chop")
    if runs:
        lines += paragraph(f"The model's load output noise at 100 Hz is listed below for each chop run, from the command.log "
                           f"of each run folder in {source}. The model's parameters come from runs of "
                           f"{netlist_of(channel, 'chop')}. The divider columns take the chopper from the LO divider.")
        lines += figures_table(channel, runs, CHOP_COLUMNS)
    else:
        lines += paragraph(f"The {CHANNEL} run left no chop run folders in {source}, so the chopped load noise is "
                           "missing from this datasheet.")
    plot = "load_noise.png"
    sweeps = [(folder, read_sweep(folder / "load_noise_sweep.txt")) for folder, _, _ in runs
              if (folder / "load_noise_sweep.txt").is_file()]
    absent = [point_text(*folder_point(channel, folder)) for folder, _, _ in runs if not (folder / "load_noise_sweep.txt").is_file()]
    if sweeps:
        plot_load_noise(channel, sweeps, sheet.draft(plot))
        caption = (f"Load output noise of the model against frequency, chopped and unchopped. Generated by "
                   f"scripts/datasheet.py from load_noise_sweep.txt of the chop bench of the {CHANNEL} run (section 3.2), "
                   f"in {source}, with the model's parameters from runs of {netlist_of(channel, 'chop')}.")
        if absent:
            caption += f" The chop runs at {'; '.join(absent)} left no sweep and are not drawn."
            sheet.missing.append(f"The load noise plot lacks the chop runs at {'; '.join(absent)}, which left no load_noise_sweep.txt.")
            warn(f"no load_noise_sweep.txt in the chop runs at {'; '.join(absent)}")
        lines += figure_block(sheet.image(plot), caption)
    else:
        lines += sheet.skip(plot, f"no chop run folder of the {CHANNEL} run holds load_noise_sweep.txt")
    lines += duty_table(sheet)
    return lines


def duty_table(sheet):
    lines = title("5.3 Chopping attenuation against the pins' duty error", "-")
    name = "table of the chopping attenuation against the pins' duty error"
    folder = sheet.duty / DUTY_FOLDER
    if not sheet.duty.is_dir():
        return lines + sheet.lack(name, f"make duty has not run ({sheet.shown(sheet.duty)} is missing)")
    if not (folder / "command.log").is_file():
        return lines + sheet.lack(name, f"{sheet.shown(sheet.duty)} holds no {DUTY_FOLDER.as_posix()}/command.log, "
                                        "so make duty has not finished")
    rows, _ = read_duty_table(folder / "command.log")
    if (folder / "cells.spice").is_file():
        netlist = f"The model's parameters come from the load's block runs at tt, simulated on {netlist_text([folder])}."
    else:
        netlist = ("The model's parameters come from the load's block runs at tt, and the run folder holds no "
                   "cells.spice, so their netlist is not recorded.")
    lines += paragraph(
        "The model's chopping attenuation at 100 Hz and the uncommuted share are listed below against the duty error "
        "of the pins, a positive error holding the P pin high for longer. With the chopper from the pins (CHSEL low) "
        "the error is the chopper pins'. With the chopper from the LO divider (CHSEL high) the chopper pins are not "
        "used, and the error is the LO pins', which clock the divider. The last column is the LO's commutation duty at "
        f"the quad gates at that error of the LO pins, LIN 10 ps late. {netlist} The figures are read from "
        f"{sheet.shown(folder)}/command.log, written by make duty, which is not part of the signoff runs of section 3.2.")
    lines += table(["Duty error (%)", "Pins, attenuation (dB)", "Pins, uncommuted share",
                    "Divider, attenuation (dB)", "Divider, uncommuted share", "LO commutation duty (%)"],
                   [[number(label / 10), number(found[("pin", "attenuation_db")]), number(found[("pin", "eps")]),
                     number(found[("divider", "attenuation_db")]), number(found[("divider", "eps")]),
                     number(found[("lo", "duty_pct")])]
                    for label, found in rows.items()])
    return lines


def offset(sheet, channel, rows):
    lines = title("6 Offset and calibration", "=")
    lines += rows_section(channel, rows,
                          "The trim code of each mismatch sample comes from the SAR logic closed on the model, with that "
                          "sample's code table and running offset, and is applied to the transistors. The offset after "
                          "trim is a magnitude, and the offset before trim is printed. The rows are judged in the "
                          f"{CHANNEL} run.")
    lines += title("6.1 Mismatch samples", "-")
    source = f"{sheet.shown(channel.folder)}/spec/offset"
    runs = bench_figures(channel, "offset")
    if runs:
        lines += paragraph(f"The calibration of every sample is listed below, from the command.log of each offset run "
                           f"folder in {source}, simulated on {netlist_of(channel, 'offset')}.")
        lines += figures_table(channel, runs, OFFSET_COLUMNS, "Sample")
    else:
        lines += paragraph(f"The {CHANNEL} run left no offset run folders in {source}, so the samples are missing "
                           "from this datasheet.")
    plot = "offset_trim.png"
    usable = [one for one in runs if one[1] is not None and {"before_mv", "after_mv"} <= set(one[1])]
    if usable:
        limit = next((row.maximum for row in channel.rows if row.figure == "offset.after_mv"), None)
        plot_offset(channel, usable, limit, sheet.draft(plot))
        lines += figure_block(sheet.image(plot),
                              f"Output offset before trim and its magnitude after trim, every mismatch sample at each "
                              f"corner ({netlist_of(channel, 'offset')}). Generated by scripts/datasheet.py from the "
                              f"offset bench of the {CHANNEL} run (section 3.2), in {source}.")
    else:
        lines += sheet.skip(plot, f"no offset run of the {CHANNEL} run printed before_mv and after_mv")
    return lines


def logic(channel, rows):
    lines = title("7 Calibration logic", "=")
    lines += paragraph("The SAR logic is one synthesisable SystemVerilog module (rtl/sar_trim.sv), clocked by CHP. It waits "
                       "1024 cycles after reset before its first strobe, then sets the trim code one bit at a time and "
                       "strobes the comparator 64 cycles after each change. Its ports are listed below.")
    lines += table(["Port", "Direction", "Function"], [
        ["clk", "in", "CHP, 122.5 MHz"],
        ["rst_n", "in", "asynchronous reset, released synchronously"],
        ["cmpq", "in", "comparator decision"],
        ["cmpclk", "out", "comparator strobe, one clock high"],
        ["swap", "out", "comparator input swap, high in the second pass"],
        ["trim[5:0]", "out", "trim code, 32 during reset"],
        ["done", "out", "high once the mean code is applied"],
    ])
    lines += rows_section(channel, rows, f"The logic's rows are judged in the {CHANNEL} run at one corner, because logic "
                          "simulation and the flow's own slow and fast timing corners have no analog corner.")
    return lines


def layout(sheet, runs):
    lines = title("8 Layout", "=")
    lines += paragraph("The OTA with its CMFB and the chopped load are drawn by klayout.db scripts (layout/ota.py, "
                       "layout/chop_load.py). Each block has its own signoff run of kind analog, which checks DRC and LVS, "
                       "extracts its wiring capacitance and judges one row on the extracted block alone.")
    cells = []
    for name in DRAWN:
        run = runs[name]
        checks = run.report["checks"]

        def said(check):
            found = checks.get(check)
            if not found or check in run.report["not_run"]:
                return "not run"
            texts = "; ".join(item["text"] for item in found["items"])
            return f"{found['status']}: {texts}" if texts else found["status"]

        area = run.report["figures"].get(f"{name}.area_um2")
        wiring = run.report["figures"].get(f"{name}.wiring_fF")
        cells.append([name, number(area) if area is not None else "not measured", number(wiring) if wiring is not None else "not measured",
                      said("drc"), said("lvs")])
    lines += paragraph("The drawn blocks are summarised below, from the ota and chop_load runs.")
    lines += table(["Block", "Area (um2)", "Wiring (fF)", "DRC", "LVS"], cells, [10, 10, 10, 30, 30])

    rows = [row for name in DRAWN for row in runs[name].rows]
    corner_names = list(dict.fromkeys(corner["name"] for name in DRAWN for corner in runs[name].config.get("corner", [])))
    lines += paragraph("The row of each drawn block is listed below, judged in that block's own run on its extracted "
                       "netlist at every corner and temperature end.")
    lines += row_table(rows, corner_names)
    told = row_notes(rows)
    if told:
        lines += bullets(told)

    # the pictures stay where the layout scripts write them, so each is kept once
    for name in DRAWN:
        source = sheet.root / "layout" / f"{name}.png"
        plot = f"{name}_layout.png"
        if not source.is_file():
            lines += sheet.skip(plot, f"layout/{name}.png is missing (make layout writes it)")
            continue
        gds = f"build/gds/{name}.gds"
        if gds not in runs[name].report["inputs"]:
            checked = f"The {name} run does not record {gds} among its inputs."
        elif gds in runs[name].changed:
            checked = f"{gds} in the checkout differs from the GDS that the {name} run checked."
        else:
            checked = f"The {name} run checked {gds} as it is in the checkout."
        lines += figure_block(os.path.relpath(source, sheet.output),
                              f"Layout of {name}, the picture that layout/{name}.py writes when it draws the block. "
                              f"{checked}")
    return lines


def verification(sheet, runs, pending, changed):
    lines = title("9 Verification and open items", "=")
    lines += title("9.1 Checks", "-")
    lines += paragraph("The checks of each run are listed below with their status, as report.json gives them. A check "
                       "marked open failed only on rows that signoff/pending lists.")
    cells = []
    for run in runs.values():
        for check, found in run.report["checks"].items():
            status = "not run" if check in run.report["not_run"] else found["status"]
            passed = sum(item["status"] == "pass" for item in found["items"])
            cells.append([run.name, check, status, f"{passed} of {len(found['items'])}" if found["items"] else ""])
        for check in run.report["not_run"]:
            if check not in run.report["checks"]:
                cells.append([run.name, check, "not run", ""])
    lines += table(["Run", "Check", "Status", "Items passed"], cells, [12, 12, 10, 12])

    failed = [(run.name, check, item) for run in runs.values() for check, found in run.report["checks"].items()
              for item in found["items"] if item["status"] != "pass" and check != "spec"]
    if failed:
        lines += paragraph("The items that did not pass outside the specification rows are listed below.")
        lines += bullets([f"{name}, {check}, {item['name']}: {item['text']}"
                          + (f" (open: {item['pending']})" if "pending" in item else "") for name, check, item in failed])

    lines += title("9.2 Planted faults", "-")
    faults = [[run.name, item["name"], item["status"], item["text"]] for run in runs.values()
              for item in run.report["checks"].get("faults", {}).get("items", [])]
    if faults:
        lines += paragraph("Each planted fault is a patch under tests/faults that signoff applies to a copy of the "
                           "project before it runs the fault's row again. The faults and what caught them are listed "
                           "below.")
        lines += table(["Run", "Fault", "Status", "Caught by"], faults, [12, 22, 8, 58])
    else:
        lines += paragraph("The runs list no planted fault.")

    lines += title("9.3 Open items", "-")
    if pending:
        lines += paragraph("The open items of signoff/pending are listed below. Keys of the form NAME:spec:ROW are "
                           "rows that signoff judges, and the others are the project's own items.")
        lines += table(["Key", "Reason"], [[key, reason] for key, reason in pending.items()], [28, 72])
    else:
        lines += paragraph("signoff/pending lists no open item.")

    lines += title("9.4 Notes of the runs", "-")
    lines += paragraph("signoff notes what each check left out or estimated. The notes of these runs are listed below.")
    notes = [f"{run.name}, {check}: {note}" for run in runs.values() for check, found in run.report["checks"].items()
             for note in found["notes"] if not note.startswith("stretch row ")]
    lines += bullets(notes) if notes else paragraph("The runs hold no note.")

    lines += title("9.5 What this datasheet lacks", "-")
    lacking = list(sheet.missing)
    if changed:
        lacking.append("The checkout had uncommitted or untracked paths when the datasheet was generated: "
                       + ", ".join(changed[:12]) + (f" and {len(changed) - 12} more." if len(changed) > 12 else "."))
    for run in runs.values():
        if run.changed:
            lacking.append(f"The {run.name} run's inputs differ from the checkout's files: " + ", ".join(run.changed[:12])
                           + (f" and {len(run.changed) - 12} more." if len(run.changed) > 12 else "."))
        if run.report["not_run"]:
            lacking.append(f"The {run.name} run left out the checks {', '.join(run.report['not_run'])}.")
    lines += bullets(lacking) if lacking else paragraph("Every plot and table of this datasheet was drawn from the runs, and "
                                                         "every run's inputs equal the checkout's files.")
    return lines


def write(root, build, output, duty=None):
    plots = output / "plots"
    outputs = [os.path.relpath(output / "datasheet.rst", root), os.path.relpath(plots, root)]
    pending = read_pending(root / "signoff" / "pending")
    runs = {name: load_run(root, build, name, pending) for name in CONFIGS}
    commit, changed = checkout(root, outputs)
    output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=output, prefix=".plots-") as staging:
        sheet = Datasheet(root, build, output, pathlib.Path(staging), duty)
        lines = document(sheet, runs, pending, commit, changed)

        # plots into place
        plots.mkdir(exist_ok=True)
        for plot in sheet.skipped:
            (plots / plot).unlink(missing_ok=True)
        for drawn in sheet.staging.iterdir():
            os.replace(drawn, plots / drawn.name)
    (output / "datasheet.rst").write_text("\n".join(lines) + "\n")
    return output / "datasheet.rst"


def document(sheet, runs, pending, commit, changed):
    channel = runs[CHANNEL]
    by_section = {}
    for row in channel.rows:
        by_section.setdefault(row.section, []).append(row)

    state = "clean" if not changed else "with uncommitted changes"
    lines = [f".. generated by scripts/datasheet.py from the signoff runs in {sheet.shown(sheet.build)}; do not edit", ""]
    lines += title("north-chop datasheet", "=", over=True)
    lines += paragraph(f"This datasheet is generated by scripts/datasheet.py from the last signoff runs of the "
                       f"{', '.join(CONFIGS)} configurations, in checkout {commit} ({state}). It must not be edited by "
                       "hand. Run make datasheet again after the runs change.")
    lines += description()
    lines += pins(sheet, channel)
    lines += conditions(sheet, runs, commit, changed)
    lines += electrical(sheet, channel, by_section.get(4, []))
    lines += matching(sheet, channel, by_section.get(5, []))
    lines += offset(sheet, channel, by_section.get(6, []))
    lines += logic(channel, by_section.get(7, []))
    lines += layout(sheet, runs)
    lines += verification(sheet, runs, pending, changed)
    while lines and not lines[-1]:
        lines.pop()
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last signoff runs.")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="project root (default: this checkout)")
    parser.add_argument("--build", type=pathlib.Path, help="folder of the runs (default: ROOT/build/signoff)")
    parser.add_argument("--output", type=pathlib.Path, help="folder of datasheet.rst and plots/ (default: ROOT/doc)")
    parser.add_argument("--duty", type=pathlib.Path, help="folder of the make duty run (default: ROOT/build/duty)")
    options = parser.parse_args(arguments)
    root = options.root.resolve()
    build = (options.build or root / "build" / "signoff").resolve()
    output = (options.output or root / "doc").resolve()
    duty = (options.duty or root / "build" / "duty").resolve()
    written = write(root, build, output, duty)
    print(f"datasheet: wrote {written}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
