#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# conversion.py   conversion gain, supply current and noise estimate
# ------------------------------------------------------------------------------

import math
import re
import sys

import blocks
import chop
import measure
import model
import ngrun
from measure import MeasureError
from ngrun import RF_EMF, TCHOP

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
# a 40 ps ceiling moved gain_db by 0.14 dB at tt, because the LO edges are 40 ps
STEP_CEILING = 10e-12
SETTLE_TOLERANCE = 0.3e-3
LO_DUTY_ERROR = 0.02
KELVIN_OFFSET = 273.15

# RF side of the noise estimate: the source, coupling, gate bias, pair and tail
RF_SIDE = re.compile(r"^(rrf[pn]|n\.xdut\.xch\.xmix\.(xcc|xrg|xmg|xmt|xmr)\w*\.)", re.I)
PAIR = re.compile(r"^n\.xdut\.xch\.xmix\.xmg\w*\.", re.I)
LOAD = re.compile(r"^n\.xdut\.xch\.xload\.", re.I)


def transient(setting, phase, predicted):
    """Settled output, supply current and the two comparator decisions at one RF phase."""
    deck = setting.top(f"conversion transient, RF phase {phase}")
    deck += ngrun.stimulus(setting, phase=phase, strobes=STROBES, swaps=SWAPS)
    deck += ngrun.channel(setting)
    start, end = WINDOW
    middle = (start + end) / 2
    deck += "\n.save v(outp) v(outn) i(vdd) v(cmpq)\n.control\n" + ngrun.settled_start(setting, predicted)
    deck += f"""tran 1p {STOP:.6e} 0 {STEP_CEILING:.3e}
let vod = v(outp) - v(outn)
meas tran out_first avg vod from={start:.6e} to={middle:.6e}
meas tran out_second avg vod from={middle:.6e} to={end:.6e}
meas tran idd avg i(vdd) from={start:.6e} to={end:.6e}
meas tran q_straight find v(cmpq) at={STROBES[0] + 10e-9:.6e}
meas tran q_swapped find v(cmpq) at={STROBES[1] + 10e-9:.6e}
rusage traniter tranpoints trantime
.endc
"""
    text = ngrun.run(setting, f"tran_{phase}", deck)
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", text)
    if not points:
        raise MeasureError("the transient log lacks its step count")
    first, second, idd, straight, swapped = ngrun.need(ngrun.values(text), "out_first", "out_second", "idd",
                                                       "q_straight", "q_swapped")
    return {"out": measure.settled(first, second, SETTLE_TOLERANCE), "idd": -idd,
            "q": (straight > setting.vdd / 2, swapped > setting.vdd / 2),
            "cpu": ngrun.transient_seconds(text), "points": int(points[1])}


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


def noise_estimate(setting, gain, baseband_text, rf_text, load_output):
    """Input-referred noise at 100 kHz, nV/rtHz, as the sum of its terms.

    load_output is the chopped load's output noise at 100 kHz from the model,
    V/rtHz, which stands in for the load's devices of the held-quad run.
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
    bb_terms = {name: value for name, value in baseband.items() if not RF_SIDE.search(name) and not LOAD.search(name)}
    held_load = {name: value for name, value in baseband.items() if LOAD.search(name)}
    if not bb_terms or not held_load:
        raise MeasureError("the baseband noise lacks the load or the other baseband devices")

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
        "switching": switching * rf_ohm / gain,
        "pair_flicker_leak": measure.baseband_noise(pair_flicker, gain) * 2 * LO_DUTY_ERROR,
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


def print_noise(noise, terms, source, held_load, model_load):
    print("note: noise_nv is an estimate from .noise with the quads held, scaled for switching, "
          "with the load's chopped noise at 100 kHz from the model in place of the load's devices")
    print(f"note: the pair flicker leak assumes an LO duty error of {LO_DUTY_ERROR:.0%}")
    print(f"noise_nv = {noise * 1e9:.4f}")
    print(f"noise_source_nv = {source * 1e9:.4f}")
    for name, value in terms.items():
        print(f"noise_{name}_nv = {value * 1e9:.4f}")
    print(f"noise_load_held_nv = {held_load * 1e9:.4f}")
    print(f"noise_load_model_unchopped_nv = {model_load * 1e9:.4f}")


def noise_only(setting, gain_db):
    """The noise estimate alone, referred through a given conversion gain."""
    gain = 10 ** (gain_db / 20)
    parameters = blocks.signal_path(setting)
    chopped, unchopped, _ = load_output_noise(setting, parameters)
    noise, terms, source, held = noise_estimate(setting, gain, baseband_noise(setting), rf_noise(setting), chopped)
    print_noise(noise, terms, source, held, unchopped / gain)


def main(arguments):
    setting = ngrun.Setting()
    if arguments[:1] == ["--noise-only"]:
        if len(arguments) != 2:
            raise MeasureError("--noise-only takes the conversion gain in dB")
        return noise_only(setting, float(arguments[1]))
    if arguments:
        raise MeasureError(f"unknown arguments {arguments}")
    parameters = blocks.signal_path(setting)
    found = model.icarus(setting.folder, "gain", dict(parameters, RF_EMF=RF_EMF))
    modelled, model_v0, model_v180 = ngrun.need(found, "model_gain_db", "model_v0_mv", "model_v180_mv")
    runs = {0: transient(setting, 0, model_v0 * 1e-3), 180: transient(setting, 180, model_v180 * 1e-3)}
    cpu = runs[0]["cpu"] + runs[180]["cpu"]
    points = runs[0]["points"] + runs[180]["points"]
    v0, v180 = runs[0]["out"], runs[180]["out"]
    gain_db = measure.gain_db(v0, v180, RF_EMF)
    gain = 10 ** (gain_db / 20)
    idd = (runs[0]["idd"] + runs[180]["idd"]) / 2

    expected = [(True, False), (False, True)]
    decisions = sum(got == want for phase, pair in zip((0, 180), expected) for got, want in zip(runs[phase]["q"], pair))

    chopped, unchopped, load = load_output_noise(setting, parameters)
    noise, terms, source, held = noise_estimate(setting, gain, baseband_noise(setting), rf_noise(setting), chopped)
    print(f"v0_mv = {v0 * 1e3:.4f}")
    print(f"v180_mv = {v180 * 1e3:.4f}")
    print(f"gain_db = {gain_db:.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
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
    print_noise(noise, terms, source, held, unchopped / gain)
    print(f"cmp_decisions_ok = {decisions}")
    print(f"tran_cpu_s = {cpu:.1f}")
    print(f"tran_points = {points}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
