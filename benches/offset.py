#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset.py   trim table, offset before and after trim
# ------------------------------------------------------------------------------

import re
import sys

import blocks
import measure
import model
import ngrun
from measure import MeasureError
from ngrun import TCHOP

# Whole chopper periods. The untrimmed run starts near the running offset
# (ngrun.settled_start); the trimmed run also takes the residual that the
# untrimmed run measured, so it starts closer still and can end sooner. Any
# window whose half-window means differ by more than the tolerance is followed
# by the next one (EXTENSIONS), which is how a sample whose running offset lies
# far from the mean of its held states still settles: the quads' mismatch acts
# through the LO overlap, which no held state shows. With that in place the
# windows moved from 24 to 30 and 12 to 18 periods to 20 to 26 and 6 to 12;
# at 10 to 16 no trimmed run's halves had differed by more than 0.03 mV.
# The pins keep ngrun's defects, their duty errors in the sense of the drive
# cells' own residuals at the corner (ngrun.DUTY_SENSE), so that the two add.
WINDOWS = {"untrimmed": (20 * TCHOP, 26 * TCHOP), "trimmed": (6 * TCHOP, 12 * TCHOP)}
STEP_CEILING = 40e-12
SETTLE_TOLERANCE = 0.1e-3
START_CODE = 32
SAME_DRAW = 1e-6
# further windows a transient may take when its first is not settled
EXTENSIONS = 2


def netlist(setting):
    """One circuit text for both sessions of the sample, so both draw the same mismatch.

    The sources hold code 32 and run the LO and chopper. An operating point
    takes the pulse sources at their first level (LON and CHN high), which
    holds both quads.
    """
    text = setting.top(f"offset, sample {setting.seed or 'nominal'}")
    text += ngrun.stimulus(setting, rf=0, code=START_CODE)
    text += ngrun.channel(setting)
    return text + ".save v(outp) v(outn)\n"


def settled_run(setting, window, residual=0.0):
    """Control lines of one transient from a near-settled start, ending in its two half-window means.

    A window whose halves differ by more than the tolerance is followed by
    the next window of the same length, at most EXTENSIONS times, so that a
    sample whose running offset lies far from its held states still settles;
    the last window's means are printed last.
    """
    span = window[1] - window[0]
    windows = [(window[0] + index * span, window[1] + index * span) for index in range(EXTENSIONS + 1)]
    # control variables, because a vector made now would stay in the
    # operating point's plot, out of the transient's sight
    lines = [ngrun.settled_start(setting, residual) + "set settled = 0",
             f"stop when time > {windows[0][1] + 2e-9:.6e}",
             f"tran 1p {windows[-1][1] + 2e-9:.6e} 0 {STEP_CEILING:.3e}"]
    for index, (start, end) in enumerate(windows):
        middle = (start + end) / 2
        check = ["let vod = v(outp) - v(outn)",
                 f"meas tran out_first avg vod from={start:.6e} to={middle:.6e}",
                 f"meas tran out_second avg vod from={middle:.6e} to={end:.6e}",
                 f"if abs(out_first - out_second) lt {SETTLE_TOLERANCE:.3e}", "  set settled = 1", "end"]
        if index == 0:
            lines += check
            continue
        resume = ["delete all"] + ([f"stop when time > {end + 2e-9:.6e}"] if index < EXTENSIONS else []) + ["resume"]
        lines += ["if $settled eq 0"] + ["  " + line for line in resume + check] + ["end"]
    return "\n".join(lines + ["rusage trantime", ""])


def untrimmed(setting, circuit):
    """Code table with both quads held, then the settled offset at code 32."""
    control = f"""
.control
op
let held_start = v(outp) - v(outn)
let ladder_ua = (abs(@n.xdut.xch.xtrim.xrs4.nr1[ibody]) + abs(@n.xdut.xch.xtrim.xra5.nr1[ibody])) * 1e6
let rf_ohm = (@n.xdut.xch.xtia.xrfp.nr1[r_ac] + @n.xdut.xch.xtia.xrfn.nr1[r_ac]) / 2
print held_start ladder_ua rf_ohm
dc vcode 0 63 1
let row = v(outp) - v(outn)
wrdata table.dat row
alter vcode dc = {START_CODE}
{settled_run(setting, WINDOWS["untrimmed"])}.endc
"""
    text = ngrun.run(setting, "untrimmed", circuit + control)
    found = ngrun.values(text)
    held, ladder, rf_ohm, mean, first, second = ngrun.need(found, "held_start", "ladder_ua", "rf_ohm", "held_mean",
                                                           "out_first", "out_second")
    table = ngrun.code_table(setting.folder / "table.dat")
    before = measure.settled(first, second, SETTLE_TOLERANCE)
    return (table, held, measure.ladder_step(rf_ohm, ladder * 1e-6), before, before - mean,
            ngrun.transient_seconds(text), rf_ohm)


def trimmed(setting, circuit, code, residual):
    control = f"""
.control
op
let held_start = v(outp) - v(outn)
print held_start
alter vcode dc = {code}
{settled_run(setting, WINDOWS["trimmed"], residual)}.endc
"""
    text = ngrun.run(setting, "trimmed", circuit + control)
    held, first, second = ngrun.need(ngrun.values(text), "held_start", "out_first", "out_second")
    return measure.settled(first, second, SETTLE_TOLERANCE), held, ngrun.transient_seconds(text)


def comparator_offset(setting):
    """The comparator's own offset from its block bench. Its netlist differs, so it is a separate draw."""
    body = (setting.root / "benches" / "comparator.sp").read_text().split("\n")[1:]
    body = [line for line in body if not re.match(r"(?i)\s*\.(include|lib|end)\b", line) or re.match(r"(?i)\s*\.endc", line)]
    text = f'* comparator offset\n.include "{setting.header}"\n.include "{setting.netlist}"\n' + "\n".join(body)
    log = ngrun.run(setting, "comparator", text)
    return ngrun.need(ngrun.values(log), "cmp_offset_mv", "cmp_offset_swapped_mv", "cmp_offset_reverses")


def calibration(setting, table, before, rf_ohm, straight):
    """The SAR of rtl/ closed on the channel model: codes of both passes, mean code and residual.

    The model takes the table's steps from code 32 and the running offset at
    code 32, both turned into currents through Rf T / (1 + T), so the
    decisions do not depend on Rf or T. The comparator's offset is its own
    block run's, a separate mismatch draw.
    """
    loop = blocks.tia_loop(setting)
    transimpedance = rf_ohm * loop["t"] / (1 + loop["t"])
    currents = [(value - table[START_CODE]) / transimpedance for value in table]
    parameters = {"TABLE": model.write_table(setting.folder / "table_currents.txt", currents),
                  "I_OS": before / transimpedance, "R_F": rf_ohm, "C_F": blocks.feedback_capacitance(setting),
                  "T": loop["t"], "V_CMP": -straight * 1e-3}
    found = model.icarus(setting.folder, "calibration", parameters, logic=True)
    return dict(zip(("code_straight", "code_swapped", "trim_code", "residual_mv", "first_strobe_cycle"),
                    ngrun.need(found, "code_straight", "code_swapped", "trim_code", "residual_mv", "first_strobe_cycle")))


def main(arguments):
    if arguments not in ([], ["--calibration-only"]):
        raise MeasureError(f"unknown arguments {arguments}")
    setting = ngrun.Setting()
    circuit = netlist(setting)
    table, held_table, formula_step, before, residual, untrimmed_cpu, rf_ohm = untrimmed(setting, circuit)

    # the two SAR passes cancel the comparator's offset only if it reverses
    straight, swapped, reverses = comparator_offset(setting)
    if reverses != 1:
        raise MeasureError(f"the comparator's offset does not reverse with SWAP: {straight:g} mV straight, {swapped:g} mV swapped")

    calibrated = calibration(setting, table, before, rf_ohm, straight)
    code = int(calibrated["trim_code"])
    print("note: the trim code comes from the SAR logic closed on the model, with this sample's code table and running offset")
    print("note: cmp_offset_mv comes from the comparator's own block bench, a separate mismatch draw")
    print(f"before_mv = {before * 1e3:.4f}")
    print(f"code_straight = {int(calibrated['code_straight'])}")
    print(f"code_swapped = {int(calibrated['code_swapped'])}")
    print(f"trim_code = {code}")
    print(f"model_residual_mv = {calibrated['residual_mv']:.4f}")
    print(f"cmp_offset_mv = {straight:.4f}")
    print(f"cmp_offset_swapped_mv = {swapped:.4f}")
    if arguments:
        print(f"cpu_s = {ngrun.children_cpu():.1f}")
        return

    predicted = measure.reachable(before, table, START_CODE)[code]
    after, held_after, trimmed_cpu = trimmed(setting, circuit, code, residual)
    if abs(held_after - held_table) > SAME_DRAW:
        raise MeasureError(f"the sessions drew different mismatch: held offset {held_after:g} V against {held_table:g} V")

    step, lsb = measure.table_steps(table)
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"step_ratio = {step / lsb:.4f}")
    print(f"formula_step_mv = {formula_step * 1e3:.4f}")
    print(f"step_formula_error_pct = {abs(formula_step / lsb - 1) * 100:.3f}")
    print(f"predicted_after_mv = {abs(predicted) * 1e3:.4f}")
    print(f"after_mv = {abs(after) * 1e3:.4f}")
    print(f"span_margin_mv = {measure.span_margin(before, table, START_CODE) * 1e3:.4f}")
    print(f"tran_cpu_s = {untrimmed_cpu + trimmed_cpu:.1f}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
