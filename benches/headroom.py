#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# headroom.py   VDS - VDSAT of every conducting MOS device
# ------------------------------------------------------------------------------

import fnmatch
import re
import sys

import ngrun
from measure import MeasureError

# devices meant to run in triode or to switch, judged elsewhere
EXEMPT = {
    "chop_load": ["xmw*"],          # chopper switches, judged by their drop
    "trim": ["xs*", "xi*"],         # steering switches and bit inverters
    "comparator": ["*"],            # dynamic latch, no static stack
    "lo_drive": ["*"],              # logic gates, judged by the running headroom
    "chop_drive": ["*"],
}
QUAD = "xmq*"
STATES = [(lo, chop) for lo in ("lop", "lon") for chop in ("chp", "chn")]
CONDUCTING = 1e-6


def subcircuits(texts):
    """{name: [(instance, model, nodes)]} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                found[current].append((head, positional[-1].lower(), positional[:-1]))
    return found


def devices(circuits, top, path):
    """(block, instance, ngspice device name, polarity) of every MOS below top."""
    for instance, model, _ in circuits.get(top, []):
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            yield top, instance, f"n.{path}.{instance}.n{model}", model[-4]
        elif model in circuits:
            yield from devices(circuits, model, f"{path}.{instance}")


def judged(block, instance):
    return not any(fnmatch.fnmatch(instance, pattern) for pattern in EXEMPT.get(block, []))


def main():
    setting = ngrun.Setting()
    texts = [setting.netlist.read_text()] + [(setting.root / "circuits" / name).read_text() for name in ("tia.sp", "channel.sp")]
    found = list(devices(subcircuits(texts), "channel", "xdut"))
    if not found:
        raise MeasureError("no MOS device found below the channel")

    deck = setting.top("headroom in each quad state") + ngrun.stimulus(setting, lo="held", chop="held") + ngrun.channel(setting)
    lines = []
    vdd = setting.vdd
    for lo, chop in STATES:
        lines += [f"alter vlip dc = {vdd if lo == 'lop' else 0}", f"alter vlin dc = {0 if lo == 'lop' else vdd}",
                  f"alter vcip dc = {vdd if chop == 'chp' else 0}", f"alter vcin dc = {0 if chop == 'chp' else vdd}", "op"]
        for number, (_, _, name, _) in enumerate(found):
            lines.append(f"echo \"dev {lo}{chop} {number} $&@{name}[vds] $&@{name}[vdss] $&@{name}[ids]\"")
    text = ngrun.run(setting, "headroom", deck + ".control\n" + "\n".join(lines) + "\n.endc\n")

    rows = re.findall(r"(?m)^dev (\w+) (\d+) (\S+) (\S+) (\S+)\s*$", text)
    if len(rows) != len(found) * len(STATES):
        raise MeasureError(f"read {len(rows)} device lines of {len(found) * len(STATES)}")
    margins, quad = {}, []
    for state, number, vds, vdsat, ids in rows:
        block, instance, _, _ = found[int(number)]
        vds, vdsat, ids = float(vds), float(vdsat), float(ids)
        if abs(ids) < CONDUCTING:
            continue
        margin = abs(vds) - abs(vdsat)
        if block == "mixer" and fnmatch.fnmatch(instance, QUAD):
            quad.append(margin)
        if judged(block, instance):
            key = f"{block}.{instance}"
            margins[key] = min(margin, margins.get(key, margin))
    if not margins or not quad:
        raise MeasureError("no conducting stack device or quad device was read")

    worst = min(margins, key=margins.get)
    print(f"note: worst stack device {worst}, {len(margins)} devices judged over {len(STATES)} quad states")
    for block in sorted({key.split('.')[0] for key in margins}):
        print(f"hr_{block}_mv = {min(value for key, value in margins.items() if key.startswith(block + '.')) * 1e3:.2f}")
    print(f"hr_min_mv = {margins[worst] * 1e3:.2f}")
    print(f"hr_quad_mv = {min(quad) * 1e3:.2f}")
    for key in sorted(margins):
        print(f"device {key} {margins[key] * 1e3:.1f} mV")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
