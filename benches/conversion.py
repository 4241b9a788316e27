#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# conversion.py   conversion gain, supply current and noise estimate
# ------------------------------------------------------------------------------

import math
import re
import sys

import blocks
import chop
import drive
import measure
import model
import ngrun
from measure import MeasureError
from ngrun import RF_EMF, TCHOP, TLO

# ==============================================================================
# Run plan
# ==============================================================================

# One transient for each RF phase. Each starts near its settled output: the
# held operating point is moved to the running offset (ngrun.settled_start)
# plus the output that the model predicts for that phase, so the window can
# open after 14 chopper periods. At the three corners the half-window means
# then agreed within 0.051 mV, and the gain read within 0.019 dB of the single
# 0.77 us run that took both phases from the held start (89 periods). The
# strobes follow the window, because the comparator's kick would land in it.
WINDOW = (14 * TCHOP, 20 * TCHOP)
STROBES = (166e-9, 196e-9)
SWAPS = [(181e-9, 1)]
STOP = 212e-9
# The pins keep ngrun's defects, their duty errors in the sense of the drive
# cells' own residuals at the corner (ngrun.DUTY_SENSE), so that the two add.
# A 40 ps ceiling moved gain_db by 0.14 dB at tt when the bench drove the
# quads with 40 ps edges; the drive cells' own edges now set the step.
STEP_CEILING = 10e-12
SETTLE_TOLERANCE = 0.3e-3
# the divider mode is a project figure at the typical corner alone
DIVIDER_CORNERS = ("tt",)
# LO periods at the end of the window over which the quad gates' overlap and duty are read
OVERLAP_PERIODS = 8
KELVIN_OFFSET = 273.15

# Zin across OP/ON with the TIA loop open and the clocks running. A floating
# source forces OP - ON, so that the node settles within a chopper period; an
# OUTP - OUTN step would wait on Rf with Cf and the mixer's output capacitor,
# about 33 ns. Means over whole chopper periods, one period after each step.
IMPEDANCE_STEP = 5e-3
IMPEDANCE_SWITCH = 3 * TCHOP
IMPEDANCE_WINDOWS = ((1 * TCHOP, 3 * TCHOP), (4 * TCHOP, 6 * TCHOP))
IMPEDANCE_CEILING = 20e-12

# RF side of the noise estimate: the source, coupling, gate bias, pair and tail
RF_SIDE = re.compile(r"^(rrf[pn]|n\.xdut\.xch\.xmix\.(xcc|xrg|xmg|xmt|xmr)\w*\.)", re.I)
PAIR = re.compile(r"^n\.xdut\.xch\.xmix\.xmg\w*\.", re.I)
LOAD = re.compile(r"^n\.xdut\.xch\.xload\.", re.I)
OTA = re.compile(r"^n\.xdut\.xch\.xtia\.xa\.", re.I)


def overlap_cost_db(overlap, period=TLO):
    """Gain of a commutation whose phases both conduct for the overlap at each crossing, against an ideal one, dB.

    During the overlap the RF current splits between the outputs, which is a
    dead zone of that width at each crossing of the square wave; its
    fundamental falls as cos(pi overlap / period).
    """
    overlap = measure.finite(overlap, "overlap")
    if not 0 <= overlap < period / 2:
        raise MeasureError(f"an overlap of {overlap:g} s does not fit an LO period of {period:g} s")
    return 20 * math.log10(math.cos(math.pi * overlap / period))


def headroom_probes(setting):
    """Nets and devices of the running headroom: the gm pair, its tail and the load's sources.

    Returns {group: [(vds expression, vdsat device)]}, the VDS written from
    node voltages so that it does not depend on which end a drawn device
    calls its drain.
    """
    mixer = "xdut.xch.xmix"
    load = "xdut.xch.xload"
    groups = {"pair": [(f"v({mixer}.sp) - v({mixer}.tl)", f"n.{mixer}.xmg1.nsg13_lv_nmos"),
                       (f"v({mixer}.sn) - v({mixer}.tl)", f"n.{mixer}.xmg2.nsg13_lv_nmos")],
              "tail": [(f"v({mixer}.tl)", f"n.{mixer}.xmt.nsg13_lv_nmos")],
              "load": [(f"{setting.vdd} - v({load}.{net})", f"n.{load}.{device}")
                       for device, net in sorted(blocks.load_sources(setting).items())]}
    return groups


def running_headroom(path, groups, vdsat, window):
    """Smallest VDS - VDSAT of each group over the window, and the share of it spent below zero.

    path is a wrdata file of the probes' VDS in the order of groups, vdsat
    the operating point's VDSAT of each probe in that order.
    """
    names = [(group, index) for group, probes in groups.items() for index in range(len(probes))]
    times, columns = measure.read_columns(path, len(names))
    start, end = window
    picked = [index for index, time in enumerate(times) if start <= time <= end]
    if len(picked) < 10:
        raise MeasureError(f"{path.name} holds only {len(picked)} points in the headroom window")
    result = {}
    for group in groups:
        margins = []
        for column, (name, _) in enumerate(names):
            if name != group:
                continue
            margins.append([columns[column][index] - abs(vdsat[column]) for index in picked])
        worst = [min(values) for values in zip(*margins)]
        spans = [times[index + 1] - times[index] for index in picked[:-1]]
        below = sum(span for span, value in zip(spans, worst) if value < 0)
        result[group] = (min(worst), below / (times[picked[-1]] - times[picked[0]]))
    return result


def transient(setting, phase, predicted, groups, mode="pin"):
    """Settled output, supply current, running headroom and the two comparator decisions at one RF phase."""
    deck = setting.top(f"conversion transient, RF phase {phase:.1f}")
    deck += ngrun.stimulus(setting, phase=phase, strobes=STROBES, swaps=SWAPS, mode=mode)
    deck += ngrun.channel(setting)
    start, end = WINDOW
    middle = (start + end) / 2
    probes = [probe for group in groups.values() for probe in group]
    nodes = sorted({node for expression, _ in probes for node in re.findall(r"v\([^)]*\)", expression)})
    nodes += ["v(xdut.xch.lop)", "v(xdut.xch.lon)"]
    name = f"tran_{mode}_{round(phase) % 360}"
    deck += f"\n.save v(outp) v(outn) i(vdd) i(vddc) v(cmpq) {' '.join(nodes)}\n.control\n" + ngrun.settled_start(setting, predicted)
    deck += "".join(f"let vdsat_{index} = @{device}[vdss]\nprint vdsat_{index}\n" for index, (_, device) in enumerate(probes))
    deck += f"""tran 1p {STOP:.6e} 0 {STEP_CEILING:.3e}
let vod = v(outp) - v(outn)
meas tran out_first avg vod from={start:.6e} to={middle:.6e}
meas tran out_second avg vod from={middle:.6e} to={end:.6e}
meas tran idd avg i(vdd) from={start:.6e} to={end:.6e}
meas tran idd_drive avg i(vddc) from={start:.6e} to={end:.6e}
meas tran q_straight find v(cmpq) at={STROBES[0] + 10e-9:.6e}
meas tran q_swapped find v(cmpq) at={STROBES[1] + 10e-9:.6e}
"""
    deck += "".join(f"let vds_{index} = {expression}\n" for index, (expression, _) in enumerate(probes))
    deck += f"wrdata {name}_vds.dat {' '.join(f'vds_{index}' for index in range(len(probes)))}\n"
    deck += f"wrdata {name}_lo.dat v(xdut.xch.lop) v(xdut.xch.lon)\n"
    deck += "rusage traniter tranpoints trantime\n.endc\n"
    text = ngrun.run(setting, name, deck)
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", text)
    if not points:
        raise MeasureError("the transient log lacks its step count")
    found = ngrun.values(text)
    first, second, idd, drive_idd, straight, swapped, held = ngrun.need(found, "out_first", "out_second", "idd", "idd_drive",
                                                                        "q_straight", "q_swapped", "held_mean")
    vdsat = ngrun.need(found, *(f"vdsat_{index}" for index in range(len(probes))))
    headroom = running_headroom(setting.folder / f"{name}_vds.dat", groups, vdsat, (end - TCHOP, end))
    times, columns = measure.read_columns(setting.folder / f"{name}_lo.dat", 2)
    times, (lop, lon) = drive.window(times, columns, end - OVERLAP_PERIODS * TLO, end)
    overlap = drive.overlap(times, lop, lon, setting.vdd, TLO)
    duty = drive.duty(times, lop, lon, setting.vdd, TLO)
    return {"overlap": overlap, "duty": duty, "first": first, "second": second, "held_mean": held, "idd": -idd, "drive": drive_idd,
            "q": (straight > setting.vdd / 2, swapped > setting.vdd / 2), "headroom": headroom,
            "cpu": ngrun.transient_seconds(text), "points": int(points[1])}


def settled_transient(setting, phase, predicted, groups, mode="pin"):
    """transient() whose window must settle; an unsettled one is run once more from the output it reached.

    The start comes from the model's predicted output, and a model a few
    percent off leaves the window a few tenths of a millivolt short of
    settled, so the second run starts from the first one's last half-window
    mean and is judged alone.
    """
    run = transient(setting, phase, predicted, groups, mode)
    if abs(run["second"] - run["first"]) > SETTLE_TOLERANCE:
        print(f"note: the {mode}-mode run at RF phase {phase:.1f} was not settled ({run['first'] * 1e3:.4f} against "
              f"{run['second'] * 1e3:.4f} mV) and ran again from its last half-window mean")
        cpu = run["cpu"]
        run = transient(setting, phase, run["second"] - run["held_mean"], groups, mode)
        run["cpu"] += cpu
    run["out"] = measure.settled(run["first"], run["second"], SETTLE_TOLERANCE)
    return run


def impedance_source(plus, minus, step=IMPEDANCE_STEP, switch=IMPEDANCE_SWITCH):
    """The floating source across OP/ON: +step until the switch, then -step."""
    return f"Vzin  {plus} {minus} dc {step:.4e} pwl(0 {step:.4e} {switch:.6e} {step:.4e} {switch + 100e-12:.6e} {-step:.4e})\n"


def impedance_control(step=IMPEDANCE_STEP, windows=IMPEDANCE_WINDOWS, ceiling=IMPEDANCE_CEILING):
    """Control lines: the held change of i(vzin) from a DC sweep, then the running one from a transient."""
    (first_start, first_end), (second_start, second_end) = windows
    return f"""dc vzin {-step:.4e} {step:.4e} {2 * step:.4e}
let zin_held_di = i(vzin)[1] - i(vzin)[0]
print zin_held_di
tran 1p {second_end:.6e} 0 {ceiling:.3e}
meas tran zin_plus avg i(vzin) from={first_start:.6e} to={first_end:.6e}
meas tran zin_minus avg i(vzin) from={second_start:.6e} to={second_end:.6e}
let zin_run_di = zin_plus - zin_minus
print zin_run_di
"""


def input_impedance(setting):
    """Held and running Zin, k and noise gain at OP/ON, with the TIA loop open at AOP/AON.

    The OTA's outputs see the next stage's 1 pF and OUTP/OUTN are held at the
    OTA's output common mode, VCM, by bench sources.
    """
    level = 0.63 * setting.vdd
    deck = setting.top("input impedance at OP/ON, TIA loop open, clocks running")
    deck += ngrun.stimulus(setting, rf=0, loads=False, start_aid=False)
    deck += f"""
Xdut  RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ OUTP OUTN IBS
+ AOP AON LCM LCM OCM OCM VDD VDDC 0 channel_open
Cap   AOP   0     1p
Can   AON   0     1p
Eoutp OUTP  0     xdut.vcm 0 1
Eoutn OUTN  0     xdut.vcm 0 1
{impedance_source("xdut.op", "xdut.on")}.nodeset v(xdut.op)={level:.4f} v(xdut.on)={level:.4f} v(xdut.vcm)={level:.4f}
.save i(vzin)
.control
op
let rf_p = @n.xdut.xtia.xrfp.nr1[r_ac]
let rf_n = @n.xdut.xtia.xrfn.nr1[r_ac]
print rf_p rf_n
{impedance_control()}rusage trantime
.endc
"""
    text = ngrun.run(setting, "impedance", deck)
    rf_p, rf_n, held, running = ngrun.need(ngrun.values(text), "rf_p", "rf_n", "zin_held_di", "zin_run_di")
    rf_ohm = (rf_p + rf_n) / 2
    # i(vzin) flows from OP through the source, so the current into OP turns sign
    return {"held": measure.input_impedance(2 * IMPEDANCE_STEP, -held, rf_ohm),
            "running": measure.input_impedance(2 * IMPEDANCE_STEP, -running, rf_ohm),
            "cpu": ngrun.transient_seconds(text)}


def held_quads(setting, title):
    deck = setting.top(title)
    deck += ngrun.stimulus(setting, lo="held", chop="held")
    deck += ngrun.channel(setting)
    return deck


def baseband_noise(setting):
    deck = held_quads(setting, "baseband noise at 100 kHz, quads held")
    deck += """
.control
op
let rf_p = @n.xdut.xch.xtia.xrfp.nr1[r_ac]
let rf_n = @n.xdut.xch.xtia.xrfn.nr1[r_ac]
let pair_one = @n.xdut.xch.xmix.xmg1.nsg13_lv_nmos[ids]
let pair_two = @n.xdut.xch.xmix.xmg2.nsg13_lv_nmos[ids]
print rf_p rf_n pair_one pair_two
noise v(outp,outn) vrfp lin 1 100k 100k 1
print all
.endc
"""
    text = ngrun.run(setting, "noise_baseband", deck)
    return text


def rf_noise(setting):
    deck = held_quads(setting, "RF-side noise at the LO frequency, quads held")
    deck += f"""
.control
ac lin 1 {ngrun.FLO} {ngrun.FLO}
let rf_transfer = mag(v(outp,outn))
print rf_transfer
noise v(outp,outn) vrfp lin 1 {ngrun.FLO} {ngrun.FLO} 1
print all
.endc
"""
    text = ngrun.run(setting, "noise_rf", deck)
    return text


def noise_estimate(setting, gain, baseband_text, rf_text, load_output, ota_scale=1.0, lo_duty=0.5):
    """Input-referred noise at 100 kHz, nV/rtHz, as the sum of its terms.

    load_output is the chopped load's output noise at 100 kHz from the model,
    V/rtHz, which stands in for the load's devices of the held-quad run.
    ota_scale is the running noise gain over the held one, which the OTA's
    devices take; the held run shows neither the chopper's nor the quad's
    conductance across OP/ON. lo_duty is the quads' commutation duty, whose
    error passes a share |2 D - 1| of the gm pair's flicker to the output.
    The quad switches' own 1/f noise, which reaches the output while both LO
    phases conduct at each crossing, has no term.
    """
    kelvin = setting.temp + KELVIN_OFFSET
    found = ngrun.values(baseband_text)
    rf_p, rf_n, pair_one, pair_two = ngrun.need(found, "rf_p", "rf_n", "pair_one", "pair_two")
    baseband = measure.device_totals(baseband_text)
    held_rf = measure.device_totals(rf_text)
    transfer, = ngrun.need(ngrun.values(rf_text), "rf_transfer")

    rf_terms = {name: value for name, value in held_rf.items() if RF_SIDE.search(name)}
    source_terms = {name: value for name, value in rf_terms.items() if name.lower().startswith("rrf")}
    if len(source_terms) != 2 or not any(PAIR.search(name) for name in rf_terms):
        raise MeasureError("the RF-side noise lacks the source or the pair")
    bb_terms = {name: value for name, value in baseband.items()
                if not RF_SIDE.search(name) and not LOAD.search(name) and not OTA.search(name)}
    ota_terms = {name: value for name, value in baseband.items() if OTA.search(name)}
    held_load = {name: value for name, value in baseband.items() if LOAD.search(name)}
    if not bb_terms or not held_load or not ota_terms:
        raise MeasureError("the baseband noise lacks the load, the OTA or the other baseband devices")

    pair_flicker = {}
    for name in baseband:
        if PAIR.search(name):
            parts = measure.device_parts(baseband_text, name)
            flicker = [value for part, value in parts.items() if "flicker" in part and value > 0]
            if not flicker:
                raise MeasureError(f"no flicker share for {name}")
            pair_flicker[name] = max(flicker)

    rf_ohm = (rf_p + rf_n) / 2
    switching = measure.switching_pair_noise((abs(pair_one) + abs(pair_two)) / 2, setting.vdd / 2, kelvin)
    terms = {
        "rf": measure.rf_side_noise(rf_terms, transfer),
        "baseband": measure.baseband_noise(bb_terms, gain),
        "ota": measure.baseband_noise(ota_terms, gain) * measure.finite(ota_scale, "OTA noise gain ratio"),
        "switching": switching * rf_ohm / gain,
        "pair_flicker_leak": measure.baseband_noise(pair_flicker, gain) * abs(2 * measure.finite(lo_duty, "LO duty") - 1),
        "load_chopped": measure.baseband_noise({"load": load_output}, gain),
    }
    source = measure.rf_side_noise(source_terms, transfer)
    held = measure.baseband_noise(held_load, gain)
    return measure.total_noise(terms), terms, source, held


def load_output_noise(setting, parameters):
    """The chopped load's output noise at 100 kHz in the model, V/rtHz, through Rf T / (1 + T)."""
    load, _ = chop.load_parameters(setting)
    found = model.icarus(setting.folder, "load_noise", load)
    chopped, unchopped = ngrun.need(found, "chopped_100k_pa", "unchopped_100k_pa")
    transimpedance = parameters["R_F"] * parameters["T"] / (1 + parameters["T"])
    return chopped * 1e-12 * transimpedance, unchopped * 1e-12 * transimpedance, load


def print_noise(noise, terms, source, held_load, model_load, lo_duty=None):
    print("note: noise_nv is an estimate from .noise with the quads held, scaled for switching, "
          "with the load's chopped noise at 100 kHz from the model in place of the load's devices; "
          "it leaves out the switching quads' own 1/f noise")
    if lo_duty is None:
        print("note: the pair flicker leak takes a 50 % LO duty, because no transient of this run measured it")
    else:
        print(f"note: the pair flicker leak takes the LO commutation duty of the gain transients, {lo_duty * 100:.3f} %")
    print(f"noise_nv = {noise * 1e9:.4f}")
    print(f"noise_source_nv = {source * 1e9:.4f}")
    for name, value in terms.items():
        print(f"noise_{name}_nv = {value * 1e9:.4f}")
    print(f"noise_load_held_nv = {held_load * 1e9:.4f}")
    print(f"noise_load_model_unchopped_nv = {model_load * 1e9:.4f}")


def noise_only(setting, gain_db, ota_scale=None, lo_duty_pct=None):
    """The noise estimate alone, referred through a given conversion gain.

    ota_scale, the running over the held noise gain, is measured unless it is
    given. The LO commutation duty may be given in percent; without it the
    pair flicker leak is taken at a 50 % duty and the note says so.
    """
    gain = 10 ** (gain_db / 20)
    parameters, _ = blocks.signal_path(setting)
    chopped, unchopped, _ = load_output_noise(setting, parameters)
    impedance = None
    if ota_scale is None:
        impedance = input_impedance(setting)
        ota_scale = impedance["running"]["noise_gain"] / impedance["held"]["noise_gain"]
    lo_duty = None if lo_duty_pct is None else lo_duty_pct / 100
    noise, terms, source, held = noise_estimate(setting, gain, baseband_noise(setting), rf_noise(setting), chopped, ota_scale,
                                                0.5 if lo_duty is None else lo_duty)
    print_noise(noise, terms, source, held, unchopped / gain, lo_duty)
    if impedance:
        print_impedance(impedance)
    else:
        print(f"note: the OTA's noise gain ratio was given as {ota_scale:g}")


def print_impedance(impedance):
    print("note: Zin is read across OP/ON with the TIA loop open at AOP/AON and the LO and chopper running; "
          "k is the share of an OUTP - OUTN step that reaches OP - ON")
    for state in ("running", "held"):
        figures = impedance[state]
        suffix = "" if state == "running" else "_held"
        print(f"zin{suffix}_ohm = {figures['zin_ohm']:.1f}")
        print(f"zin_k{suffix} = {figures['k']:.4f}")
        print(f"noise_gain{suffix} = {figures['noise_gain']:.4f}")
    print(f"zin_tran_cpu_s = {impedance['cpu']:.1f}")


def main(arguments):
    setting = ngrun.Setting()
    if arguments[:1] == ["--noise-only"]:
        if len(arguments) not in (2, 3, 4):
            raise MeasureError("--noise-only takes the conversion gain in dB and may take the OTA's noise gain ratio "
                               "and the LO duty in percent")
        return noise_only(setting, *(float(word) for word in arguments[1:]))
    if arguments:
        raise MeasureError(f"unknown arguments {arguments}")
    parameters, drive_phase = blocks.signal_path(setting)
    found = model.icarus(setting.folder, "gain", dict(parameters, RF_EMF=RF_EMF))
    modelled, model_v0, model_v180 = ngrun.need(found, "model_gain_db", "model_v0_mv", "model_v180_mv")
    groups = headroom_probes(setting)
    predictions = ((0, model_v0), (180, model_v180))
    runs = {phase: settled_transient(setting, phase + drive_phase, predicted * 1e-3, groups) for phase, predicted in predictions}
    cpu = runs[0]["cpu"] + runs[180]["cpu"]
    points = runs[0]["points"] + runs[180]["points"]
    v0, v180 = runs[0]["out"], runs[180]["out"]
    gain_db = measure.gain_db(v0, v180, RF_EMF)
    gain = 10 ** (gain_db / 20)
    idd = (runs[0]["idd"] + runs[180]["idd"]) / 2
    drive_idd = (runs[0]["drive"] + runs[180]["drive"]) / 2
    overlap = (runs[0]["overlap"] + runs[180]["overlap"]) / 2
    lo_duty = (runs[0]["duty"] + runs[180]["duty"]) / 2
    divider = None
    if setting.corner in DIVIDER_CORNERS:
        # each divider-mode run starts from the settled output of its pin-mode twin, which the model predicts less well
        divider = {phase: settled_transient(setting, phase + drive_phase, runs[phase]["out"] - runs[phase]["held_mean"],
                                            groups, "divider")
                   for phase, _ in predictions}

    expected = [(True, False), (False, True)]
    decisions = sum(got == want for phase, pair in zip((0, 180), expected) for got, want in zip(runs[phase]["q"], pair))

    chopped, unchopped, load = load_output_noise(setting, parameters)
    impedance = input_impedance(setting)
    scale = impedance["running"]["noise_gain"] / impedance["held"]["noise_gain"]
    noise, terms, source, held = noise_estimate(setting, gain, baseband_noise(setting), rf_noise(setting), chopped, scale,
                                                lo_duty)
    print(f"v0_mv = {v0 * 1e3:.4f}")
    print(f"v180_mv = {v180 * 1e3:.4f}")
    print(f"gain_db = {gain_db:.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"idd_drive_ma = {drive_idd * 1e3:.4f}")
    print(f"drive_phase_deg = {drive_phase:.2f}")
    print("note: overlap_cost_db is an estimate: the commutation's fundamental with a dead zone of the overlap at each "
          "crossing, 20 log10(cos(pi overlap / T_LO))")
    print(f"lo_overlap_ps = {overlap * 1e12:.2f}")
    print(f"overlap_cost_db = {overlap_cost_db(overlap):.3f}")
    print("note: model_gain_db is the model's, with G_c, Rf, Cf and T from block runs at this corner")
    print(f"model_gc_ms = {parameters['G_C'] * 1e3:.4f}")
    print(f"model_rf_ohm = {parameters['R_F']:.2f}")
    print(f"model_cf_pf = {parameters['C_F'] * 1e12:.3f}")
    print(f"model_loop_gain_db = {20 * math.log10(parameters['T']):.3f}")
    print(f"model_v0_mv = {model_v0:.4f}")
    print(f"model_v180_mv = {model_v180:.4f}")
    print(f"model_gain_db = {modelled:.4f}")
    print(f"model_error_db = {abs(modelled - gain_db):.4f}")
    print(f"model_load_eps = {load['EPS']:.4e}")
    print(f"lo_duty_pct = {lo_duty * 100:.4f}")
    print_noise(noise, terms, source, held, unchopped / gain, lo_duty)
    print_impedance(impedance)
    print("note: running headroom is VDS - VDSAT over the last chopper period of the window, VDSAT from the operating point")
    for group in groups:
        worst = min(runs[phase]["headroom"][group][0] for phase in runs)
        share = max(runs[phase]["headroom"][group][1] for phase in runs)
        print(f"run_headroom_{group}_mv = {worst * 1e3:.2f}")
        print(f"run_headroom_{group}_below_pct = {share * 100:.2f}")
    print(f"run_headroom_mv = {min(runs[phase]['headroom'][group][0] for phase in runs for group in groups) * 1e3:.2f}")
    print(f"cmp_decisions_ok = {decisions}")
    if divider:
        print("note: *_divider: the same transients with the chopper from the LO divider (CHSEL high) from 100 ps on")
        print(f"gain_divider_db = {measure.gain_db(divider[0]['out'], divider[180]['out'], RF_EMF):.4f}")
        print(f"idd_divider_ma = {(divider[0]['idd'] + divider[180]['idd']) / 2 * 1e3:.4f}")
        print(f"idd_drive_divider_ma = {(divider[0]['drive'] + divider[180]['drive']) / 2 * 1e3:.4f}")
        cpu += divider[0]["cpu"] + divider[180]["cpu"]
    print(f"tran_cpu_s = {cpu:.1f}")
    print(f"tran_points = {points}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
