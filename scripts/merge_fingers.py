#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py   one instance per transistor in an extracted netlist
# ------------------------------------------------------------------------------

import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class MergeError(Exception):
    pass


def number(text, where):
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(found[1]) * SCALE[found[2]]


def joined(text):
    """Lines with SPICE continuations folded in."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not lines:
                raise MergeError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def finger(line, number_of_line):
    """(name, drain, gate, source, body, model, {parameter: text}) of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"line {number_of_line}: '{word}' after the model is no parameter")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"line {number_of_line}: {words[0]} has no {key}")
    if number(parameters.get("m", "1"), f"line {number_of_line}") != 1:
        raise MergeError(f"line {number_of_line}: {words[0]} has m other than 1")
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), parameters


def merge(text):
    """The netlist with every group of fingers on the same four nets as one instance.

    Returns (text, fingers, instances). Junction areas and perimeters are
    summed per net, so a finger whose source and drain are swapped adds its
    source area to the merged drain. Every other line is kept as it is.
    """
    lines = joined(text)
    groups, order, out = {}, [], []
    for index, line in enumerate(lines, 1):
        parsed = finger(line, index)
        if parsed is None:
            out.append(line)
            continue
        name, drain, gate, source, body, model, parameters = parsed
        ng = number(parameters.get("ng", "1"), f"line {index}")
        width = number(parameters["w"], f"line {index}")
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTIONS + ("w", "ng", "m")))
        key = (model, gate, body, frozenset((drain, source)), f"{width / ng:.4e}", rest)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "body": body, "model": model,
                           "w": 0.0, "ng": 0.0, "rest": rest, "sums": {part: 0.0 for part in JUNCTIONS}}
            order.append(key)
            out.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        for part in JUNCTIONS:
            if part not in parameters:
                raise MergeError(f"line {index}: {name} has no {part}")
            side = part
            if swapped:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[part]
            group["sums"][side] += number(parameters[part], f"line {index}")
        group["w"] += width
        group["ng"] += ng
    fingers = sum(int(round(groups[key]["ng"])) for key in order)
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        group = groups[item]
        sums = group["sums"]
        extra = " ".join(f"{key}={value}" for key, value in group["rest"] if key != "l")
        line = (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['body']} {group['model']} "
                f"w={group['w']:.6g} l={dict(group['rest'])['l']} ng={int(round(group['ng']))} "
                f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
        text_out.append(line + (" " + extra if extra else ""))
    return "\n".join(text_out) + "\n", fingers, len(order)


def main(arguments):
    if len(arguments) != 2:
        raise MergeError("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = arguments
    try:
        text = open(source).read()
    except OSError as error:
        raise MergeError(f"cannot read {source}: {error}") from None
    if ".subckt" not in text.lower():
        raise MergeError(f"{source} holds no subcircuit")
    merged, fingers, instances = merge(text)
    if instances == 0:
        raise MergeError(f"{source} holds no MOS device")
    header = f"* merged from {source} by scripts/merge_fingers.py: {fingers} fingers as {instances} instances\n"
    with open(target, "w") as out:
        out.write(header + merged)
    print(f"{target}: {fingers} fingers as {instances} instances")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
