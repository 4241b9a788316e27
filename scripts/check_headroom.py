#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# check_headroom.py   headroom table and the ss_cold stack rule
# ------------------------------------------------------------------------------

import pathlib
import re
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPS = ["-20.0", "85.0"]
RULE_MV = 50.0
RULE_POINT = ("ss_cold", "-20.0")
PENDING_KEY = "headroom_ss_cold"
# the load's CMFB pair once left saturation here, which turned the OTA's
# common-mode loop positive; every stack must stay saturated at this point
SATURATED_POINT = ("ss_cold", "85.0")


class HeadroomError(Exception):
    pass


def read_point(path):
    if not path.is_file():
        raise HeadroomError(f"{path} is missing")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(hr_\w+)\s*=\s*(\S+)\s*$", path.read_text())}
    if "hr_min_mv" not in found or "hr_quad_mv" not in found:
        raise HeadroomError(f"{path} lacks hr_min_mv or hr_quad_mv")
    return found


def check(folder, pending_text):
    """Print the table; return the lines that break the rule without a pending row."""
    table = {(corner, temp): read_point(folder / f"{corner}_temp_{temp}" / "command.log") for corner in CORNERS for temp in TEMPS}
    print(f"{'corner':10} {'temp':>6} {'all stacks':>10} {'quad':>8}   (least VDS - VDSAT, mV)")
    for (corner, temp), found in table.items():
        print(f"{corner:10} {temp:>6} {found['hr_min_mv']:10.1f} {found['hr_quad_mv']:8.1f}")
    hot = table[SATURATED_POINT]
    out = [f"{name} = {value:.1f} mV" for name, value in hot.items() if name != "hr_quad_mv" and value < 0]
    if out:
        return [f"at ss_cold, 85 C: {', '.join(out)}, out of saturation"]
    rule = table[RULE_POINT]
    misses = [f"{name} = {value:.1f} mV" for name, value in rule.items() if name != "hr_quad_mv" and value < RULE_MV]
    listed = re.search(rf"(?m)^{PENDING_KEY}\s+\S", pending_text) is not None
    if misses and not listed:
        return [f"at ss_cold, -20 C: {miss}, under the {RULE_MV:.0f} mV rule and not in signoff/pending" for miss in misses]
    if misses:
        print(f"note: {', '.join(misses)} under the {RULE_MV:.0f} mV rule at ss_cold, listed as {PENDING_KEY} in signoff/pending")
    elif listed:
        return [f"{PENDING_KEY} is listed in signoff/pending but every stack meets the rule: remove the row"]
    return []


def main(arguments):
    if len(arguments) != 2:
        raise HeadroomError("usage: check_headroom.py VALUES_CSV PENDING")
    folder = pathlib.Path(arguments[0]).parent / "headroom"
    pending = pathlib.Path(arguments[1])
    if not pending.is_file():
        raise HeadroomError(f"{pending} is missing")
    problems = check(folder, pending.read_text())
    for problem in problems:
        print(f"headroom: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
