# ------------------------------------------------------------------------------
# model.py   runs of the real-number channel model
# ------------------------------------------------------------------------------

import pathlib
import subprocess

import ngrun
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ["mixer", "chop_load", "trim", "tia", "comparator", "channel"]
SAR = ROOT / "rtl" / "sar_trim.sv"
TIMEOUT = 600


def sources(top, logic=False):
    files = [ROOT / "model" / f"{name}.sv" for name in MODEL]
    if logic:
        files.append(SAR)
    return files + [ROOT / "benches" / "model" / f"{top}.sv"]


def parameter_words(parameters):
    """Overrides as NAME=VALUE words; strings are quoted, numbers written in full."""
    words = []
    for name, value in parameters.items():
        if isinstance(value, (str, pathlib.Path)):
            words.append(f'{name}="{value}"')
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            words.append(f"{name}={float(value):.9e}")
        else:
            raise MeasureError(f"model parameter {name} has no usable value: {value!r}")
    return words


def icarus(folder, top, parameters, logic=False):
    """Compile and run one model testbench in Icarus; returns {name: value} of its printed figures."""
    folder = pathlib.Path(folder)
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{word}" for word in parameter_words(parameters)]
    command += [str(path) for path in sources(top, logic)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    if compiled.returncode:
        raise MeasureError(f"iverilog failed on {top}: {compiled.stderr.strip()[:400]}")
    return _values(top, subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT))


def verilator(folder, top, parameters, logic=False):
    """Build and run one model testbench in Verilator; returns {name: value}."""
    folder = pathlib.Path(folder)
    build = folder / f"verilator_{top}"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "--top-module", top,
               "--Mdir", str(build), "-o", top, "-j", "1"]
    command += [f"-G{word}" for word in parameter_words(parameters)]
    command += [str(path) for path in sources(top, logic)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    if compiled.returncode:
        raise MeasureError(f"verilator failed on {top}: {compiled.stderr.strip()[:400]}")
    return _values(top, subprocess.run([str(build / top)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT))


def _values(top, done):
    text = done.stdout + done.stderr
    if done.returncode or "fatal" in text.lower():
        raise MeasureError(f"the model testbench {top} failed: {text.strip()[-400:]}")
    found = ngrun.values(done.stdout)
    if not found:
        raise MeasureError(f"the model testbench {top} printed no figures")
    return found


def write_table(path, currents):
    """The trim currents, A, one a line from code 0, as trim.sv reads them."""
    if len(currents) != 64:
        raise MeasureError(f"a trim table needs 64 currents, not {len(currents)}")
    path = pathlib.Path(path)
    path.write_text("".join(f"{value:.9e}\n" for value in currents))
    return path
