#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# conversion.py   conversion gain, supply current and noise estimate
# ------------------------------------------------------------------------------

import re
import sys

import measure
import ngrun
from measure import MeasureError
from ngrun import RF_EMF, TCHOP

# ==============================================================================
# Run plan
# ==============================================================================

# Both RF phases in one transient. The run starts near the running offset
# (ngrun.settled_start); phase 0 is read from 34 chopper periods on, after the
# 0.14 V signal step, and phase 180 from 38 periods after the 0.28 V flip. In a
# clean CI run the half-window means moved by at most 0.21 mV (ss_cold), and
# at tt this run read within 0.004 dB of two separate runs.
WINDOWS = {0: (34 * TCHOP, 40 * TCHOP), 180: (83 * TCHOP, 89 * TCHOP)}
FLIP = 725 / ngrun.FLO
STROBES = {0: (330e-9, 360e-9), 180: (730e-9, 760e-9)}
SWAPS = [(345e-9, 1), (368e-9, 0), (745e-9, 1)]
STOP = 0.772e-6
# a 40 ps ceiling moved gain_db by 0.14 dB at tt, because the LO edges are 40 ps
STEP_CEILING = 10e-12
SETTLE_TOLERANCE = 1e-3
LO_DUTY_ERROR = 0.02
KELVIN_OFFSET = 273.15

# RF side of the noise estimate: the source, coupling, gate bias, pair and tail
RF_SIDE = re.compile(r"^(rrf[pn]|n\.xdut\.xch\.xmix\.(xcc|xrg|xmg|xmt|xmr)\w*\.)", re.I)
PAIR = re.compile(r"^n\.xdut\.xch\.xmix\.xmg\w*\.", re.I)


def transient(setting):
    deck = setting.top("conversion transient, RF phase 0 then 180")
    strobes = STROBES[0] + STROBES[180]
    deck += ngrun.stimulus(setting, strobes=strobes, swaps=SWAPS, flip=FLIP)
    deck += ngrun.channel(setting)
    measures = []
    for phase, (start, end) in WINDOWS.items():
        middle = (start + end) / 2
        measures += [f"meas tran out_first_{phase} avg vod from={start:.6e} to={middle:.6e}",
                     f"meas tran out_second_{phase} avg vod from={middle:.6e} to={end:.6e}",
                     f"meas tran idd_{phase} avg i(vdd) from={start:.6e} to={end:.6e}",
                     f"meas tran q_straight_{phase} find v(cmpq) at={STROBES[phase][0] + 10e-9:.6e}",
                     f"meas tran q_swapped_{phase} find v(cmpq) at={STROBES[phase][1] + 10e-9:.6e}"]
    deck += "\n.save v(outp) v(outn) i(vdd) v(cmpq)\n.control\n" + ngrun.settled_start(setting)
    deck += f"tran 1p {STOP:.6e} 0 {STEP_CEILING:.3e}\nlet vod = v(outp) - v(outn)\n"
    deck += "\n".join(measures) + "\nrusage traniter tranpoints trantime\n.endc\n"
    text = ngrun.run(setting, "tran", deck)
    found = ngrun.values(text)
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", text)
    if not points:
        raise MeasureError("the transient log lacks its step count")
    runs = {}
    for phase in WINDOWS:
        first, second, idd, straight, swapped = ngrun.need(found, f"out_first_{phase}", f"out_second_{phase}", f"idd_{phase}",
                                                           f"q_straight_{phase}", f"q_swapped_{phase}")
        runs[phase] = {"out": measure.settled(first, second, SETTLE_TOLERANCE), "idd": -idd,
                       "q": (straight > setting.vdd / 2, swapped > setting.vdd / 2)}
    return runs, ngrun.transient_seconds(text), int(points[1])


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


def noise_estimate(setting, gain, baseband_text, rf_text):
    """Input-referred noise at 100 kHz, nV/rtHz, as the sum of its four terms."""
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
    bb_terms = {name: value for name, value in baseband.items() if not RF_SIDE.search(name)}
    if not bb_terms:
        raise MeasureError("the baseband noise holds no device")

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
    }
    source = measure.rf_side_noise(source_terms, transfer)
    return measure.total_noise(terms), terms, source


def noise_only(setting, gain_db):
    """The noise estimate alone, referred through a given conversion gain."""
    noise, terms, source = noise_estimate(setting, 10 ** (gain_db / 20), baseband_noise(setting), rf_noise(setting))
    print(f"noise_nv = {noise * 1e9:.4f}")
    print(f"noise_source_nv = {source * 1e9:.4f}")
    for name, value in terms.items():
        print(f"noise_{name}_nv = {value * 1e9:.4f}")


def main(arguments):
    setting = ngrun.Setting()
    if arguments[:1] == ["--noise-only"]:
        if len(arguments) != 2:
            raise MeasureError("--noise-only takes the conversion gain in dB")
        return noise_only(setting, float(arguments[1]))
    if arguments:
        raise MeasureError(f"unknown arguments {arguments}")
    runs, cpu, points = transient(setting)
    v0, v180 = runs[0]["out"], runs[180]["out"]
    gain_db = measure.gain_db(v0, v180, RF_EMF)
    gain = 10 ** (gain_db / 20)
    idd = (runs[0]["idd"] + runs[180]["idd"]) / 2

    expected = [(True, False), (False, True)]
    decisions = sum(got == want for phase, pair in zip((0, 180), expected) for got, want in zip(runs[phase]["q"], pair))

    noise, terms, source = noise_estimate(setting, gain, baseband_noise(setting), rf_noise(setting))
    print("note: noise_nv is an estimate from .noise with the quads held, scaled for switching; "
          "the load's flicker is taken unchopped, which overstates it")
    print(f"note: the pair flicker leak assumes an LO duty error of {LO_DUTY_ERROR:.0%}")
    print(f"v0_mv = {v0 * 1e3:.4f}")
    print(f"v180_mv = {v180 * 1e3:.4f}")
    print(f"gain_db = {gain_db:.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"noise_nv = {noise * 1e9:.4f}")
    print(f"noise_source_nv = {source * 1e9:.4f}")
    for name, value in terms.items():
        print(f"noise_{name}_nv = {value * 1e9:.4f}")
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
