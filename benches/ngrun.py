# ------------------------------------------------------------------------------
# ngrun.py   channel stimulus, ngspice runs and log reading
# ------------------------------------------------------------------------------

import cmath
import math
import os
import pathlib
import re
import resource
import subprocess

from measure import MeasureError

FLO = 1.96e9
TLO = 1 / FLO
TCHOP = 16 * TLO
# first LO and chopper mid-level crossing; the sources start at their first
# level, so an operating point sees both quads held (LON and CHN high)
EDGE = 50e-12
RF_EMF = 10e-3

# Defects of a real clock source at the pins: edges (0 to 100%), duty error
# (LIP or CIP high for longer, in the sense of DUTY_SENSE) and skew (LIN or
# CIN late). A bench may turn a sign where the other one hurts its figure.
LO_EDGE = 80e-12
LO_DUTY = 0.02
LO_SKEW = 10e-12
CHOP_EDGE = 100e-12
CHOP_DUTY = 0.01
CHOP_SKEW = 10e-12

# Sense of the pins' duty errors at each corner: the sign of the drive cell's
# own duty residual there (lo_duty_residual_pct and chop_duty_residual_pct of
# the drive bench, which prints duty_sense_ok = 0 where this table disagrees),
# so that the pins' error adds to the cell's own and never cancels it.
DUTY_SENSE = {
    "tt":                {"lo": -1, "chop": +1},
    "ss_cold":           {"lo": -1, "chop": +1},
    "ff_hot":            {"lo": -1, "chop": +1},
    # make crossings (crossings.toml and vddc_split.toml)
    "ss_1v14_85c":       {"lo": +1, "chop": +1},
    "ff_1v14_85c":       {"lo": -1, "chop": +1},
    "ff_1v26_m20c":      {"lo": -1, "chop": +1},
    "tt_rwcs":           {"lo": -1, "chop": +1},
    "tt_rbcs":           {"lo": -1, "chop": +1},
    "sf_1v14_m20c":      {"lo": -1, "chop": +1},
    "sf_1v14_85c":       {"lo": -1, "chop": +1},
    "sf_1v26_m20c":      {"lo": -1, "chop": +1},
    "sf_1v26_85c":       {"lo": -1, "chop": +1},
    "fs_1v14_m20c":      {"lo": -1, "chop": +1},
    "fs_1v14_85c":       {"lo": -1, "chop": +1},
    "fs_1v26_m20c":      {"lo": -1, "chop": +1},
    "fs_1v26_85c":       {"lo": -1, "chop": +1},
    "ss_cold_vddc_low":  {"lo": -1, "chop": +1},
    "ss_cold_vddc_high": {"lo": -1, "chop": +1},
}
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such command|unable to open|too (few|many) parameters")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class Setting:
    """The corner, sample and files that signoff hands to a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        # a corner may give the clock drive a supply of its own
        self.vddc = float(os.environ.get("SIGNOFF_VDDC") or self.vdd)
        self.root = pathlib.Path.cwd()

    def top(self, title):
        return "\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                          f'.include "{self.root / "circuits" / "tia.sp"}"', f'.include "{self.root / "circuits" / "channel.sp"}"', ""])


def run(setting, name, deck):
    """Run one deck in the bench folder; any ngspice error raises. Returns the log text."""
    path = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    # stdbuf keeps ngspice's notes on stderr from landing inside a printed line
    with open(log, "w") as out, open(log.with_suffix(".err"), "w") as err:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=setting.folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace") + log.with_suffix(".err").read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode or errors:
        raise MeasureError(f"ngspice failed in {name}: {errors[0] if errors else f'exit code {done.returncode}'} (see {log})")
    return text


def values(text):
    """{name: float} of 'name = number' lines; a name printed twice keeps its last value."""
    found = {}
    for name, word in VALUE.findall(text):
        try:
            found[name.lower()] = float(word.rstrip(","))
        except ValueError:
            continue
    return found


def children_cpu():
    """User plus system CPU seconds of every ngspice run this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def transient_seconds(text):
    """ngspice's own transient CPU time from 'rusage trantime'."""
    found = re.search(r"(?im)^\s*Transient analysis time\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError("the log lacks the transient analysis time")
    return float(found[1])


def code_table(path, codes=64):
    """Output offset at every code from a wrdata file of a DC sweep of Vcode."""
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    rows = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if words:
            if len(words) != 2:
                raise MeasureError(f"{path.name} holds a line of {len(words)} columns")
            rows[round(float(words[0]))] = float(words[1])
    if sorted(rows) != list(range(codes)):
        raise MeasureError(f"the code table has {len(rows)} of {codes} codes")
    return [rows[code] for code in range(codes)]


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log lacks {', '.join(missing)}")
    return [found[name] for name in names]


# ==============================================================================
# Channel stimulus
# ==============================================================================

def stimulus(setting, lo="run", chop="run", phase=0.0, rf=RF_EMF, code=32, strobes=(), swaps=(), loads=True, flip=None,
             rf_ac=True, mode="pin", defects=None, start_aid=None):
    """Bench sources around the channel: supply, IBIAS, LO, chopper, RF, trim code, comparator controls, loads.

    strobes are CMPCLK rising times; swaps are (time, level) steps of SWAP;
    flip turns the RF phase by 180 degrees at that time, a whole number of
    RF periods. rf_ac puts the noise and AC input on the RF sources; a loop
    bench turns it off so that only its own injection drives the loop.
    mode "divider" takes the chopper from the LO divider from 100 ps on, so
    that the operating point still sees the chopper held by its pins.
    phase is the RF phase against the pins' LO; a bench that wants it against
    the quad's commutation adds the drive's phase (blocks.mixer_transconductance).
    """
    vdd = setting.vdd
    # phase 0 puts the RF peak in the middle of the LIP-high half period
    rf_phase = phase - 360 * FLO * EDGE
    lines = [f"Vdd   VDD   0     {vdd}"]
    lines += clock_supply(setting)
    lines += ["* IBIAS, 20 uA into the pin from 1 Mohm and 1 pF",
              "Iib   0     IBS   20u", "Rib   IBS   0     1meg", "Cib   IBS   0     1p"]
    running = "run" in (lo, chop)
    clocks = clock_pulses(setting, **(defects or {})) if running else {}
    level = getattr(setting, "vddc", vdd)
    if lo == "run":
        lines += ["* LO, 1960 MHz, 50 ohm a line, with the pin defects; LIP rises through mid-level at EDGE",
                  f"Vlip  LIPS  0     pulse({' '.join(clocks['vlip'])})",
                  f"Vlin  LINS  0     pulse({' '.join(clocks['vlin'])})"]
    else:
        lines += ["* LO held, LOP high", f"Vlip  LIPS  0     {level}", "Vlin  LINS  0     0"]
    lines += ["Rlip  LIPS  LIP   50", "Rlin  LINS  LIN   50"]
    if chop == "run":
        lines += ["* chopper, LO/16, 100 ohm a line, with the pin defects, edges centred on LO edges",
                  f"Vcip  CIPS  0     pulse({' '.join(clocks['vcip'])})",
                  f"Vcin  CINS  0     pulse({' '.join(clocks['vcin'])})"]
    else:
        lines += ["* chopper held, CHP high", f"Vcip  CIPS  0     {level}", "Vcin  CINS  0     0"]
    lines += ["Rcip  CIPS  CIP   100", "Rcin  CINS  CIN   100"]
    if mode == "pin":
        lines += ["* chopper from the pins", "Vsel  CHSEL 0     0"]
    elif mode == "divider":
        lines += ["* chopper from the LO divider after the operating point", f"Vsel  CHSEL 0     pwl(0 0 100p {level})"]
    else:
        raise MeasureError(f"unknown chopper mode {mode!r}")
    lines += ["* RF source, 100 ohm differential, EMF peak split between the sides"]
    if not rf_ac:
        if rf or flip is not None:
            raise MeasureError("an RF source without AC input is only written at rest")
        lines += ["Vrfp  RFPS  0     dc 0", "Vrfn  RFNS  0     dc 0"]
    elif flip is None:
        lines += [f"Vrfp  RFPS  0     dc 0 ac 0.5 sin(0 {rf / 2:.6e} {FLO:.6e} 0 0 {rf_phase:.4f})",
                  f"Vrfn  RFNS  0     dc 0 ac -0.5 sin(0 {-rf / 2:.6e} {FLO:.6e} 0 0 {rf_phase:.4f})"]
    else:
        lines += rf_steps(rf, rf_phase, flip)
    lines += ["Rrfp  RFPS  RFP   50", "Rrfn  RFNS  RFN   50"]
    if not 0 <= code <= 63:
        raise MeasureError(f"trim code {code} is out of range")
    lines += ["* trim code: one source, decoded to the six bits, so a DC sweep of Vcode walks the codes",
              f"Vcode CODE  0     dc {code}"]
    lines += [f"Bt{bit}   T{bit}    0     V = {vdd} * (floor(v(code) / {2 ** bit} + 1e-3) - 2 * floor(v(code) / {2 ** (bit + 1)} + 1e-3))"
              for bit in range(6)]
    lines += ["* comparator strobe and swap, 100 ps edges, 100 ohm"]
    lines.append(f"Vclk  CLKS  0     {pwl_pulses(strobes, vdd, 6e-9)}")
    lines.append(f"Vswp  SWPS  0     {pwl_steps(swaps, vdd)}")
    lines += ["Rclk  CLKS  CMPCLK 100", "Rswp  SWPS  SWAP  100"]
    if loads:
        lines += ["* next stage and logic input", "Clp   OUTP  0     1p", "Cln   OUTN  0     1p", "Cq    CMPQ  0     10f"]
    if start_aid is None:
        start_aid = lo == "run" and chop == "run"
    if start_aid:
        lines += ["* start aid, zero from 100 ps on; settled_start sets its first value",
                  "Istart xdut.xch.op xdut.xch.on pwl(0 0 100p 0)"]
    return "\n".join(lines) + "\n"


def rf_steps(rf, rf_phase, flip):
    """RF sources whose phase steps at given times, each a whole number of RF periods.

    flip is one time (the phase turns by 180 degrees there) or a list of
    (time, degrees) steps. Each step adds a sine that starts at its time, of
    the amplitude and phase that turn the sum to the new phase; before its
    start it adds a DC that the mixer's coupling capacitors block.
    """
    steps = [(flip, 180.0)] if isinstance(flip, (int, float)) else list(flip)
    lines = [f"Vrfp  RFPX0 0     dc 0 ac 0.5 sin(0 {rf / 2:.6e} {FLO:.6e} 0 0 {rf_phase:.4f})",
             f"Vrfn  RFNX0 0     dc 0 ac -0.5 sin(0 {-rf / 2:.6e} {FLO:.6e} 0 0 {rf_phase:.4f})"]
    current = 0.0
    for index, (when, degrees) in enumerate(steps, 1):
        if abs(when * FLO - round(when * FLO)) > 1e-6:
            raise MeasureError(f"the RF phase step at {when:g} s is not on a whole RF period")
        # new - old phasor of unit amplitude
        old = cmath.exp(1j * math.radians(current))
        new = cmath.exp(1j * math.radians(degrees))
        delta = new - old
        amplitude, angle = abs(delta), math.degrees(cmath.phase(delta))
        tail = "S" if index == len(steps) else f"X{index}"
        lines += [f"Vstp{index} RFP{tail} RFPX{index - 1} sin(0 {amplitude * rf / 2:.6e} {FLO:.6e} {when:.9e} 0 {rf_phase + angle:.4f})",
                  f"Vstn{index} RFN{tail} RFNX{index - 1} sin(0 {-amplitude * rf / 2:.6e} {FLO:.6e} {when:.9e} 0 {rf_phase + angle:.4f})"]
        current = degrees
    return lines


def clock_supply(setting):
    """VDDC through an ammeter, from VDD or from a level of its own."""
    vddc = getattr(setting, "vddc", setting.vdd)
    if vddc == setting.vdd:
        return ["* clock drive supply, through an ammeter", "Vddc  VDD   VDDC  0"]
    return [f"* clock drive supply at {vddc} V, through an ammeter", f"Vddr  VDDR  0     {vddc}", "Vddc  VDDR  VDDC  0"]


def duty_error(setting, clock):
    """The pins' duty error of the LO or chopper in the sense that adds to the drive cell's own at this corner."""
    corner = getattr(setting, "corner", None)
    if corner not in DUTY_SENSE:
        raise MeasureError(f"no duty sense is set for corner {corner!r}; run the drive bench there and add it to DUTY_SENSE")
    return DUTY_SENSE[corner][clock] * {"lo": LO_DUTY, "chop": CHOP_DUTY}[clock]


def clock_pulses(setting, lo_duty=None, lo_skew=LO_SKEW, chop_duty=None, chop_skew=CHOP_SKEW):
    """Pulse words of the LO and chopper pin sources; each pair starts with LIN and CIN high.

    LIP (CIP) is high for (0.5 + duty) of the period at mid-level, and LIN
    (CIN) is its complement, late by the skew. A negative skew delays LIP
    (CIP) instead, so that no source starts before zero. A duty left as None
    takes the corner's sense (duty_error). The pins swing to VDDC.
    """
    vdd = getattr(setting, "vddc", setting.vdd)
    lo_duty = duty_error(setting, "lo") if lo_duty is None else lo_duty
    chop_duty = duty_error(setting, "chop") if chop_duty is None else chop_duty

    def pair(edge, period, duty, skew):
        width = (0.5 + duty) * period - edge
        if not 0 < width < period - 2 * edge or EDGE - edge / 2 < 0 or abs(skew) >= period / 4:
            raise MeasureError(f"a duty error of {duty:g} or a skew of {skew:g} s does not fit the clock")
        words = [f"{edge:.6e}", f"{edge:.6e}", f"{width:.6e}", f"{period:.6e}"]
        start = EDGE - edge / 2
        return ([f"{start + max(-skew, 0):.6e}"] + words, [f"{start + max(skew, 0):.6e}"] + words)

    lo_p, lo_n = pair(LO_EDGE, TLO, lo_duty, lo_skew)
    chop_p, chop_n = pair(CHOP_EDGE, TCHOP, chop_duty, chop_skew)
    return {"vlip": ["0", f"{vdd}"] + lo_p, "vlin": [f"{vdd}", "0"] + lo_n,
            "vcip": ["0", f"{vdd}"] + chop_p, "vcin": [f"{vdd}", "0"] + chop_n}


def settled_start(setting, residual=0.0, defects=None):
    """Control lines that start the next transient near its running offset.

    The held-quad offset carries the load and pair mismatch that the running
    quads average away (about 55 mV held against 2 mV running in one typical
    sample). The mean of the four held states (printed as held_mean) is close
    to the running value, so Istart is set to put the operating point there,
    plus a residual that an earlier run of the same sample measured. It falls
    to zero in the first 100 ps, while the quads start.
    """
    clocks = clock_pulses(setting, **(defects or {}))

    def hold(names, swapped):
        lines = []
        for name in names:
            words = list(clocks[name])
            if swapped:
                words[0], words[1] = words[1], words[0]
            lines.append(f"alter @{name}[pulse] = [ {' '.join(words)} ]")
        return lines

    lines = ["* start near the running offset", "alter @istart[pwl] = [ 0 0 100p 0 ]"]
    steps = [[], hold(["vlip", "vlin"], True), hold(["vcip", "vcin"], True), hold(["vlip", "vlin"], False)]
    for number, change in enumerate(steps, 1):
        lines += change + ["op", "let held = v(outp) - v(outn)", f"set held_{number} = $&held"]
    lines += hold(["vcip", "vcin"], False)
    lines += ["alter @istart[pwl] = [ 0 1e-6 100p 0 ]", "op",
              "let ohm_per_amp = (v(outp) - v(outn) - $held_1) / 1e-6",
              "let held_mean = ($held_1 + $held_2 + $held_3 + $held_4) / 4",
              f"let start_amps = (held_mean + {residual:.6e} - $held_1) / ohm_per_amp",
              "print held_mean start_amps",
              "alter @istart[pwl] = [ 0 $&start_amps 100p 0 ]"]
    return "\n".join(lines) + "\n"


def pwl_pulses(rises, vdd, width, edge=100e-12):
    if not rises:
        return "0"
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd}", f"{rise + edge + width:.6e} {vdd}", f"{rise + 2 * edge + width:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def pwl_steps(steps, vdd, edge=100e-12):
    if not steps:
        return "0"
    points, level = ["0 0"], 0
    for when, new in steps:
        points += [f"{when:.6e} {level * vdd}", f"{when + edge:.6e} {new * vdd}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def channel(setting):
    """The channel instance, with its common-mode nodes guessed at 0.63 VDD.

    Without the guess the operating point fails Newton and gmin stepping and
    takes source stepping, because the TIA also has a latched state near VSS.
    """
    level = 0.63 * setting.vdd
    nodes = ["outp", "outn", "xdut.xch.op", "xdut.xch.on", "xdut.xch.vcm"]
    return ("Xdut  RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ OUTP OUTN IBS VDD VDDC 0 channel\n"
            + ".nodeset " + " ".join(f"v({node})={level:.4f}" for node in nodes) + "\n")


# ==============================================================================
# Held sources of the deck benches
# ==============================================================================

class DeckSupply:
    """A supply that a plain deck takes from signoff's vdd parameter."""

    vdd = "{vdd}"


def held_sources():
    """benches/held.sp: the channel's bench sources with both quads held, for the plain decks."""
    banner = ["* " + "-" * 78, "* held.sp   channel bench sources, both quads held", "* " + "-" * 78, "",
              "* Generated by benches/ngrun.py (python3 benches/ngrun.py > benches/held.sp)",
              "* from the sources that the command benches use; do not edit.", ""]
    return "\n".join(banner) + "\n" + stimulus(DeckSupply(), lo="held", chop="held", rf=0, rf_ac=False)


if __name__ == "__main__":
    print(held_sources(), end="")
