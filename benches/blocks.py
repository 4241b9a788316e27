# ------------------------------------------------------------------------------
# blocks.py   block runs that give the model its parameters
# ------------------------------------------------------------------------------

import math
import re

import measure
import model
import ngrun
from measure import MeasureError
from ngrun import FLO, RF_EMF, TCHOP, TLO

LOOP_FREQUENCY = 10.0
MIXER_PHASE_CYCLES = 20
LOAD_FREQUENCIES = (100.0, 1e3, 10e3, 100e3)
FLICKER_REFERENCE = 100.0
PERTURBATION = 2e-6
COMMUTATION_PERIODS = (4, 12)
LOAD_STEP_CEILING = 20e-12


# ==============================================================================
# TIA: Rf, Cf and loop gain
# ==============================================================================

def tia_loop(setting):
    """Rf and Cf from the operating point, and the TIA loop gain at 10 Hz by double injection, quads held."""
    deck = setting.top("TIA loop gain at 10 Hz, quads held")
    deck += ngrun.stimulus(setting, lo="held", chop="held", rf=0, rf_ac=False)
    level = 0.63 * setting.vdd
    deck += f"""
* break between the OTA outputs and the feedback side
Xdut  RFP RFN LOP LON CHP CHN T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ OUTP OUTN IBS
+ AOP AON LCM LCM OCM OCM VDD 0 channel_open
Vinp  OUTP  AOP   dc 0 ac 0
Vinn  OUTN  AON   dc 0 ac 0
Iinp  0     OUTP  dc 0 ac 0
Iinn  0     OUTN  dc 0 ac 0
.nodeset v(outp)={level:.4f} v(outn)={level:.4f} v(xdut.op)={level:.4f} v(xdut.on)={level:.4f} v(xdut.vcm)={level:.4f}

.control
op
let rf_p = @n.xdut.xtia.xrfp.nr1[r_ac]
let rf_n = @n.xdut.xtia.xrfn.nr1[r_ac]
print rf_p rf_n
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 1 {LOOP_FREQUENCY} {LOOP_FREQUENCY}
let tv = -(v(aop) - v(aon)) / (v(outp) - v(outn))
let tv_re = real(tv)
let tv_im = imag(tv)
print tv_re tv_im
alter vinp acmag = 0
alter vinn acmag = 0
alter iinp acmag = 0.5
alter iinn acmag = 0.5
alter iinn acphase = 180
ac lin 1 {LOOP_FREQUENCY} {LOOP_FREQUENCY}
let ix = i(vinp) - i(vinn)
let ti = ix / (1 - ix)
let ti_re = real(ti)
let ti_im = imag(ti)
print ti_re ti_im
.endc
"""
    found = ngrun.values(ngrun.run(setting, "block_tia", deck))
    rf_p, rf_n, tv_re, tv_im, ti_re, ti_im = ngrun.need(found, "rf_p", "rf_n", "tv_re", "tv_im", "ti_re", "ti_im")
    loop = measure.middlebrook(complex(tv_re, tv_im), complex(ti_re, ti_im))
    if loop.real <= 0:
        raise MeasureError(f"the TIA loop gain at {LOOP_FREQUENCY:g} Hz is not positive: {loop:g}")
    return {"r_f": (rf_p + rf_n) / 2, "t": abs(loop)}


def feedback_capacitance(setting):
    """Cf of one side, the four MIM units of the tia level, from their own model at this corner."""
    deck = setting.top("Cf units") + f"""
Vdd   VDD   0     {setting.vdd}
XCF   VDD   0     cap_cmim w=55u l=55u
.control
op
let unit = @c.xcf.c1[capacitance]
print unit
.endc
"""
    unit, = ngrun.need(ngrun.values(ngrun.run(setting, "block_cf", deck)), "unit")
    return 4 * unit


def signal_path(setting):
    """Parameters of the model's signal path at this corner, trim held at code 32."""
    loop = tia_loop(setting)
    # code 32 in the table is its reference, so a table of zeros adds nothing
    table = model.write_table(setting.folder / "table_zero.txt", [0.0] * 64)
    return {"G_C": mixer_transconductance(setting), "TABLE": table, "I_OS": 0.0,
            "R_F": loop["r_f"], "C_F": feedback_capacitance(setting), "T": loop["t"]}


# ==============================================================================
# Mixer: conversion transconductance
# ==============================================================================

def mixer_transconductance(setting):
    """G_c from a short mixer transient with OP/ON held at VCM, RF at phase 0 then 180."""
    cycles = MIXER_PHASE_CYCLES
    flip = cycles * TLO
    deck = setting.top("mixer transconductance, outputs held")
    deck += ngrun.stimulus(setting, chop="held", flip=flip, loads=False)
    deck += f"""
XBIAS IBS   VBMIX VBLOAD VBOTA VCM VDD 0 bias
XMIX  RFP   RFN   LOP   LON   OP    ON    VBMIX VDD 0 mixer
* outputs held at the reference that the load's CMFB sets them to
Eop   OPH   0     VCM   0     1
Eon   ONH   0     VCM   0     1
Vop   OPH   OP    0
Von   ONH   ON    0
* the other bias outputs into their usual diodes
XDL   VBLOAD VBLOAD 0   0     sg13_lv_nmos w=16u l=2u ng=8
XDO   VBOTA VBOTA 0     0     sg13_lv_nmos w=16u l=2u ng=8
.save i(vop) i(von)
.control
tran 1p {2 * flip:.6e} 0 10p
let idiff = i(vop) - i(von)
meas tran phase_0 avg idiff from={flip / 2:.6e} to={flip:.6e}
meas tran phase_180 avg idiff from={1.5 * flip:.6e} to={2 * flip:.6e}
.endc
"""
    found = ngrun.values(ngrun.run(setting, "block_mixer", deck))
    phase_0, phase_180 = ngrun.need(found, "phase_0", "phase_180")
    # Vop and Von carry the current that the mixer sinks from OP and ON, and
    # i_d is the current into OP less that into ON, so the sign turns
    return -(phase_0 - phase_180) / 2 / RF_EMF


# ==============================================================================
# Load: noise and commutation
# ==============================================================================

def load_fixture(setting):
    """The load between its real neighbours, with OP and ON joined by a source that reads their difference current.

    The mixer side is its DC tail current and output resistance, the TIA side
    Rf and Cf to a held output common mode, as in the load_loop bench. SENSE
    reads i_d = i(OP) - i(ON) in volts per ampere.
    """
    vdd = setting.vdd
    return f"""
Vdd   VDD   0     {vdd}
Iib   0     IBS   20u
Rib   IBS   0     1meg
Cib   IBS   0     1p
XBIAS IBS   VBMIX VBLOAD VBOTA VCM VDD 0 bias
XDO   VBOTA VBOTA 0     0     sg13_lv_nmos w=16u l=2u ng=8

* mixer side: its tail, 100:1 from VBMIX, half drawn from each output
XMTR  VBMIX VBMIX 0     0     sg13_lv_nmos w=8u   l=1u ng=1
XMT   TL    VBMIX 0     0     sg13_lv_nmos w=848u l=1u ng=106
Vtl   TL    0     0.22
Fmp   OP    0     Vtl   -0.5
Fmn   ON    0     Vtl   -0.5
Rmp   OP    OUT   20k
Rmn   ON    OUT   20k

* TIA side
Vout  OUT   0     {0.63 * vdd}
XRFP  OUT   OP    0     rppd w=2u l=17u b=0
XRFN  OUT   ON    0     rppd w=2u l=17u b=0
XCFP  OUT   OP    cap_cmim w=55u l=55u m=4
XCFN  OUT   ON    cap_cmim w=55u l=55u m=4

* difference current, OP and ON at one voltage
Vdh   OP    ON    dc 0 ac 1
Hsense SENSE 0    Vdh   2

Xdut  OP    ON    CHP   CHN   VCM   VBLOAD CMG  CMG   VDD   0     chop_load
.nodeset v(op)={0.63 * vdd:.4f} v(on)={0.63 * vdd:.4f} v(vcm)={0.63 * vdd:.4f}
"""


def load_noise(setting):
    """S_w and S_f (at 100 Hz) of the load's difference current, chopper held, from the load's own devices."""
    deck = setting.top("load noise, chopper held") + load_fixture(setting)
    deck += f"""
Vchp  CHPS  0     {setting.vdd}
Vchn  CHNS  0     0
Rchp  CHPS  CHP   100
Rchn  CHNS  CHN   100
.control
op
"""
    for frequency in LOAD_FREQUENCIES:
        deck += f"noise v(sense) vdh lin 1 {frequency:g} {frequency:g} 1\necho noise_at {frequency:g}\nprint all\n"
    deck += ".endc\n"
    text = ngrun.run(setting, "block_load_noise", deck)
    density = {}
    for frequency, listing in zip(LOAD_FREQUENCIES, re.split(r"(?m)^noise_at \S+\s*$", text)[1:]):
        totals = measure.device_totals(listing)
        own = {name: value for name, value in totals.items() if ".xdut." in name.lower()}
        if not own:
            raise MeasureError("the load noise lists no device of the load")
        density[frequency] = sum(value ** 2 for value in own.values())
    if len(density) != len(LOAD_FREQUENCIES):
        raise MeasureError(f"the load noise run gave {len(density)} of {len(LOAD_FREQUENCIES)} frequencies")
    return flicker_fit(density)


def flicker_fit(density, reference=FLICKER_REFERENCE):
    """S_w and S_f at the reference frequency from the lowest and highest points of {Hz: A^2/Hz}.

    The points between are returned as the fit's largest error, in dB.
    """
    frequencies = sorted(density)
    if len(frequencies) < 2:
        raise MeasureError("a flicker fit needs two frequencies or more")
    low, high = frequencies[0], frequencies[-1]
    s_low, s_high = (measure.finite(density[f], f"noise at {f:g} Hz") for f in (low, high))
    flicker = (s_low - s_high) / (reference / low - reference / high)
    white = s_high - flicker * reference / high
    if flicker <= 0 or white <= 0:
        raise MeasureError(f"the load noise does not fall as white plus 1/f: {s_low:g} at {low:g} Hz, {s_high:g} at {high:g} Hz")
    error = max((abs(10 * math.log10((white + flicker * reference / f) / density[f])) for f in frequencies), default=0.0)
    return {"s_w": white, "s_f": flicker, "f0": reference, "fit_error_db": error}


def load_commutation(setting, node):
    """eps, the share of a DC current at one source's drain that reaches the output with the chopper running.

    The current is added at the source's drain (D1) with both signs, and the
    difference of the two runs cancels what does not depend on it. The share
    that reaches the output with the chopper held is returned beside it.
    """
    clocks = ngrun.clock_pulses(setting)
    start, stop = (periods * TCHOP for periods in COMMUTATION_PERIODS)
    deck = setting.top("load commutation, chopper running") + load_fixture(setting)
    deck += f"""
Vchp  CHPS  0     pulse({' '.join(clocks['vchp'])})
Vchn  CHNS  0     pulse({' '.join(clocks['vchn'])})
Rchp  CHPS  CHP   100
Rchn  CHNS  CHN   100
Ipert 0     {node} dc {PERTURBATION}
.save v(sense)
.control
op
let held_plus = v(sense)
set held_plus = $&held_plus
tran 1p {stop:.6e} 0 {LOAD_STEP_CEILING:.3e}
meas tran running_plus avg v(sense) from={start:.6e} to={stop:.6e}
alter ipert dc = {-PERTURBATION}
op
let held_swing = $held_plus - v(sense)
print held_swing
tran 1p {stop:.6e} 0 {LOAD_STEP_CEILING:.3e}
meas tran running_minus avg v(sense) from={start:.6e} to={stop:.6e}
.endc
"""
    found = ngrun.values(ngrun.run(setting, "block_load_commutation", deck))
    held, plus, minus = ngrun.need(found, "held_swing", "running_plus", "running_minus")
    return abs(plus - minus) / (2 * PERTURBATION), held / (2 * PERTURBATION)


def drain_node(setting, instance="xdut"):
    """The load's D1 net as ngspice names it, found in the netlist by its switch to OP gated by CHN."""
    text = setting.netlist.read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+chop_load\s+(.*?)^\.ends", text)
    if not body:
        raise MeasureError("the netlist holds no chop_load")
    lines = body[1].replace("\n+", " ").split("\n")
    ports = lines[0].split()
    if "CHN" not in [port.upper() for port in ports] or "OP" not in [port.upper() for port in ports]:
        raise MeasureError("chop_load has no OP or CHN port")
    found = set()
    for line in lines[1:]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and "pmos" in words[5].lower() and words[2].upper() == "CHN":
            ends = {words[1], words[3]}
            if "OP" in {end.upper() for end in ends}:
                found |= {end for end in ends if end.upper() != "OP"}
    if len(found) != 1:
        raise MeasureError(f"chop_load has {len(found)} nets switched to OP by CHN, not one")
    return f"{instance}.{found.pop().lower()}"
