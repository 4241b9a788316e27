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

# whole chopper periods from 0.3 us, by which the 45 ns TIA settling from the
# held operating point is down to a few uV
WINDOW = (37 * TCHOP, 49 * TCHOP)
MIDDLE = 43 * TCHOP
STROBES = (0.405e-6, 0.445e-6)
SWAP_AT = 0.425e-6
STOP = 0.49e-6
STEP_CEILING = 10e-12
SETTLE_TOLERANCE = 1e-3
LO_DUTY_ERROR = 0.02
KELVIN_OFFSET = 273.15

# RF side of the noise estimate: the source, coupling, gate bias, pair and tail
RF_SIDE = re.compile(r"^(rrf[pn]|n\.xdut\.xch\.xmix\.(xcc|xrg|xmg|xmt|xmr)\w*\.)", re.I)
PAIR = re.compile(r"^n\.xdut\.xch\.xmix\.xmg\w*\.", re.I)


def transient(setting, phase):
    deck = setting.top(f"conversion transient, RF phase {phase}")
    deck += ngrun.stimulus(setting, phase=phase, strobes=STROBES, swaps=[(SWAP_AT, 1)])
    deck += ngrun.channel(setting)
    deck += f"""
.save v(outp) v(outn) i(vdd) v(cmpq)
.control
tran 1p {STOP} 0 {STEP_CEILING}
let vod = v(outp) - v(outn)
meas tran out_first avg vod from={WINDOW[0]} to={MIDDLE}
meas tran out_second avg vod from={MIDDLE} to={WINDOW[1]}
meas tran idd avg i(vdd) from={WINDOW[0]} to={WINDOW[1]}
meas tran q_straight find v(cmpq) at={STROBES[0] + 10e-9}
meas tran q_swapped find v(cmpq) at={STROBES[1] + 10e-9}
rusage traniter tranpoints trantime
.endc
"""
    text = ngrun.run(setting, f"tran_{phase}", deck)
    found = ngrun.values(text)
    first, second, idd, straight, swapped = ngrun.need(found, "out_first", "out_second", "idd", "q_straight", "q_swapped")
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"(?im)^\s*Transient analysis time\s*=\s*(\S+)", text)
    if not points or not seconds:
        raise MeasureError("the transient log lacks its step count or CPU time")
    return {"out": measure.settled(first, second, SETTLE_TOLERANCE), "idd": -idd, "q": (straight > setting.vdd / 2, swapped > setting.vdd / 2),
            "cpu": float(seconds[1]), "points": int(points[1])}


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
    runs = {phase: transient(setting, phase) for phase in (0, 180)}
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
    print(f"tran_cpu_s = {runs[0]['cpu']:.1f}")
    print(f"tran_points = {runs[0]['points']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
