#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset.py   trim table, offset before and after trim
# ------------------------------------------------------------------------------

import re
import sys

import measure
import ngrun
from measure import MeasureError
from ngrun import TCHOP

WINDOW = (37 * TCHOP, 49 * TCHOP)
MIDDLE = 43 * TCHOP
STOP = 0.41e-6
STEP_CEILING = 10e-12
SETTLE_TOLERANCE = 0.3e-3
START_CODE = 32
SAME_DRAW = 1e-6


def netlist(setting):
    """One circuit text for every session of the sample, so every session draws the same mismatch.

    The sources hold code 32 and run the LO and chopper. An operating point
    takes the pulse sources at their first level (LON and CHN high), which
    holds both quads.
    """
    deck = setting.top(f"offset, sample {setting.seed or 'nominal'}")
    deck += ngrun.stimulus(setting, rf=0, code=START_CODE)
    deck += ngrun.channel(setting)
    return deck + ".save v(outp) v(outn)\n"


def code_table(setting, circuit):
    """Output offset at every code with both quads held, one DC sweep from the operating point at code 32."""
    control = """
.control
op
let held_start = v(outp) - v(outn)
let ladder_ua = (abs(@n.xdut.xch.xtrim.xrs4.nr1[ibody]) + abs(@n.xdut.xch.xtrim.xra5.nr1[ibody])) * 1e6
let rf_ohm = (@n.xdut.xch.xtia.xrfp.nr1[r_ac] + @n.xdut.xch.xtia.xrfn.nr1[r_ac]) / 2
print held_start ladder_ua rf_ohm
dc vcode 0 63 1
let row = v(outp) - v(outn)
wrdata table.dat row
.endc
"""
    text = ngrun.run(setting, "table", circuit + control)
    rows = {}
    for line in (setting.folder / "table.dat").read_text().split("\n"):
        words = line.split()
        if words:
            if len(words) != 2:
                raise MeasureError(f"table.dat holds a line of {len(words)} columns")
            rows[round(float(words[0]))] = float(words[1])
    if sorted(rows) != list(range(64)):
        raise MeasureError(f"the code table has {len(rows)} of 64 codes")
    start, ladder, rf_ohm = ngrun.need(ngrun.values(text), "held_start", "ladder_ua", "rf_ohm")
    return [rows[code] for code in range(64)], start, measure.ladder_step(rf_ohm, ladder * 1e-6)


def settled_offset(setting, circuit, code, name):
    control = f"""
.control
op
let held_start = v(outp) - v(outn)
print held_start
alter vcode dc = {code}
tran 1p {STOP} 0 {STEP_CEILING}
let vod = v(outp) - v(outn)
meas tran out_first avg vod from={WINDOW[0]} to={MIDDLE}
meas tran out_second avg vod from={MIDDLE} to={WINDOW[1]}
.endc
"""
    text = ngrun.run(setting, name, circuit + control)
    held, first, second = ngrun.need(ngrun.values(text), "held_start", "out_first", "out_second")
    return measure.settled(first, second, SETTLE_TOLERANCE), held


def comparator_offset(setting):
    """The comparator's own offset from its block bench. Its netlist differs, so it is a separate draw."""
    body = (setting.root / "benches" / "comparator.sp").read_text().split("\n")[1:]
    body = [line for line in body if not re.match(r"(?i)\s*\.(include|lib|end)\b", line) or re.match(r"(?i)\s*\.endc", line)]
    deck = f'* comparator offset\n.include "{setting.header}"\n.include "{setting.netlist}"\n' + "\n".join(body)
    text = ngrun.run(setting, "comparator", deck)
    return ngrun.need(ngrun.values(text), "cmp_offset_mv", "cmp_offset_swapped_mv", "cmp_offset_reverses")


def main():
    setting = ngrun.Setting()
    circuit = netlist(setting)
    table, held_table, formula_step = code_table(setting, circuit)
    before, held_before = settled_offset(setting, circuit, START_CODE, "tran_start")

    code = measure.nearest_code(before, table, START_CODE)
    predicted = measure.reachable(before, table, START_CODE)[code]
    after, held_after = settled_offset(setting, circuit, code, "tran_trimmed")

    for held in (held_before, held_after):
        if abs(held - held_table) > SAME_DRAW:
            raise MeasureError(f"the sessions drew different mismatch: held offset {held:g} V against {held_table:g} V")

    # the two SAR passes cancel the comparator's offset only if it reverses
    straight, swapped, reverses = comparator_offset(setting)
    if reverses != 1:
        raise MeasureError(f"the comparator's offset does not reverse with SWAP: {straight:g} mV straight, {swapped:g} mV swapped")

    print("note: the trim code is the table entry nearest zero; it does not yet come from the model's SAR")
    print("note: cmp_offset_mv comes from the comparator's own block bench, a separate mismatch draw")
    print(f"step_mv = {measure.largest_step(table) * 1e3:.4f}")
    lsb = abs(table[63] - table[0]) / 63
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"formula_step_mv = {formula_step * 1e3:.4f}")
    print(f"step_formula_error_pct = {abs(formula_step / lsb - 1) * 100:.3f}")
    print(f"before_mv = {before * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"predicted_after_mv = {abs(predicted) * 1e3:.4f}")
    print(f"after_mv = {abs(after) * 1e3:.4f}")
    print(f"span_margin_mv = {measure.span_margin(before, table, START_CODE) * 1e3:.4f}")
    print(f"cmp_offset_mv = {straight:.4f}")
    print(f"cmp_offset_swapped_mv = {swapped:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
