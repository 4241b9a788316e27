# ------------------------------------------------------------------------------
# model.py   runs of the real-number channel model
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess

import ngrun
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ["mixer", "chop_load", "trim", "tia", "comparator", "channel"]
SAR = ROOT / "rtl" / "sar_trim.sv"
TIMEOUT = 240
TROUBLE = re.compile(r"(?i)\b(fatal|error)\b")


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


# ==============================================================================
# Simulators
# ==============================================================================

def run(command, folder, what):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed, so {what} cannot run") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} ran past its {TIMEOUT} s time-out") from None


def finished(done, what, log):
    """The output of a simulation that exited cleanly; a $fatal, an error or a non-zero exit raises."""
    text = done.stdout + done.stderr
    log.write_text(text)
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if done.returncode or trouble:
        raise MeasureError(f"{what} failed: {trouble[0] if trouble else f'exit code {done.returncode}'} (see {log})")
    return text


def simulate_icarus(folder, top, files, parameters):
    """Compile and run a testbench in Icarus in its own folder; returns what it printed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{word}" for word in parameter_words(parameters)]
    compiled = run(command + [str(path) for path in files], folder, f"iverilog on {top}")
    if compiled.returncode:
        raise MeasureError(f"iverilog failed on {top}: {compiled.stderr.strip()[:400]}")
    return finished(run(["vvp", "-n", str(binary)], folder, f"{top} in Icarus"), f"{top} in Icarus", folder / f"{top}.log")


def simulate_verilator(folder, top, files, parameters, flags=()):
    """Build and run a testbench in Verilator in its own folder; returns what it printed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / f"verilator_{top}"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "--top-module", top,
               "--Mdir", str(build), "-o", top, "-j", "1", *flags]
    command += [f"-G{word}" for word in parameter_words(parameters)]
    compiled = run(command + [str(path) for path in files], folder, f"verilator on {top}")
    if compiled.returncode:
        raise MeasureError(f"verilator failed on {top}: {compiled.stderr.strip()[:400]}")
    return finished(run([str(build / top)], folder, f"{top} in Verilator"), f"{top} in Verilator",
                    folder / f"{top}_verilator.log")


def icarus(folder, top, parameters, logic=False):
    """One model testbench of benches/model in Icarus; returns {name: value} of its printed figures."""
    text = simulate_icarus(folder, top, sources(top, logic), parameters)
    found = ngrun.values(text)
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
