# ------------------------------------------------------------------------------
# blocks.py   block runs that give the model its parameters
# ------------------------------------------------------------------------------

import cmath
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
# from one chopper period after the current steps on, whole periods
COMMUTATION_PERIODS = (1, 4)
LOAD_STEP_CEILING = 20e-12
# differential output range of the TIA, VCM +/- 0.2 V a side
TIA_RANGE = 0.4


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
Xdut  RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ OUTP OUTN IBS
+ AOP AON LCM LCM OCM OCM VDD VDDC 0 channel_open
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
    """Parameters of the model's signal path at this corner, trim held at code 32, and the angle of G_c in degrees."""
    loop = tia_loop(setting)
    # code 32 in the table is its reference, so a table of zeros adds nothing
    table = model.write_table(setting.folder / "table_zero.txt", [0.0] * 64)
    transconductance = mixer_transconductance(setting)
    parameters = {"G_C": abs(transconductance), "TABLE": table, "I_OS": 0.0, "R_F": loop["r_f"],
                  "C_F": feedback_capacitance(setting), "T": loop["t"]}
    return parameters, math.degrees(cmath.phase(transconductance))


# ==============================================================================
# Mixer: conversion transconductance
# ==============================================================================

def mixer_transconductance(setting, defects=None):
    """G_c as a complex number, from a short mixer transient with OP/ON held at VCM.

    The RF phase steps through 0, 90, 180 and 270 degrees against the pins'
    LO, 20 LO cycles each. The angle of G_c is the phase at which the RF
    meets the quad's commutation, mostly the LO drive's delay; the channel
    benches turn their RF by it, so that phase 0 is the gain's peak.
    """
    cycles = MIXER_PHASE_CYCLES
    span = cycles * TLO
    deck = setting.top("mixer transconductance, outputs held")
    deck += ngrun.stimulus(setting, chop="held", flip=[(span, 90.0), (2 * span, 180.0), (3 * span, 270.0)], loads=False,
                           defects=defects)
    deck += f"""
XBIAS IBS   VBMIX VBLOAD VBOTA VCM VDD 0 bias
XLO   LIP   LIN   LOP   LON   LOC   VDDC  0     lo_drive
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
tran 1p {4 * span:.6e} 0 10p
let idiff = i(vop) - i(von)
"""
    for index in range(4):
        deck += f"meas tran phase_{index} avg idiff from={(index + 0.5) * span:.6e} to={(index + 1) * span:.6e}\n"
    deck += ".endc\n"
    found = ngrun.values(ngrun.run(setting, "block_mixer", deck))
    phase_0, phase_90, phase_180, phase_270 = ngrun.need(found, "phase_0", "phase_1", "phase_2", "phase_3")
    # Vop and Von carry the current that the mixer sinks from OP and ON, and
    # i_d is the current into OP less that into ON, so the sign turns
    return -complex(phase_0 - phase_180, phase_90 - phase_270) / 2 / RF_EMF


# ==============================================================================
# Load: noise and commutation
# ==============================================================================

def load_surroundings(setting, op, on, rest):
    """Supply, reference, bias and the mixer side of the load's fixtures.

    The mixer side is its DC tail current, half drawn from each output, and
    its output resistance to the node rest.
    """
    return f"""
Vdd   VDD   0     {setting.vdd}
Iib   0     IBS   20u
Rib   IBS   0     1meg
Cib   IBS   0     1p
XBIAS IBS   VBMIX VBLOAD VBOTA VCM VDD 0 bias

* mixer side: its tail, 100:1 from VBMIX
XMTR  VBMIX VBMIX 0     0     sg13_lv_nmos w=8u   l=1u ng=1
XMT   TL    VBMIX 0     0     sg13_lv_nmos w=848u l=1u ng=106
Vtl   TL    0     0.22
Fmp   {op:5} 0     Vtl   -0.5
Fmn   {on:5} 0     Vtl   -0.5
Rmp   {op:5} {rest:5} 20k
Rmn   {on:5} {rest:5} 20k
"""


def load_fixture(setting, joined=True):
    """The load between its real neighbours.

    Joined, OP and ON meet in a source, SENSE reads i_d = i(OP) - i(ON) in
    volts per ampere, and the TIA side is Rf and Cf to a held output common
    mode, as in the load_loop bench. Otherwise the load works into the
    channel's own TIA (tia_fixture).
    """
    if not joined:
        return tia_fixture(setting)
    level = 0.63 * setting.vdd
    return load_surroundings(setting, "OP", "ON", "OUT") + f"""XDO   VBOTA VBOTA 0     0     sg13_lv_nmos w=16u l=2u ng=8

* TIA side
Vout  OUT   0     {level}
XRFP  OUT   OP    0     rppd w=2u l=17u b=0
XRFN  OUT   ON    0     rppd w=2u l=17u b=0
XCFP  OUT   OP    cap_cmim w=55u l=55u m=4
XCFN  OUT   ON    cap_cmim w=55u l=55u m=4

* difference current, OP and ON at one voltage
Vdh   OP    ON    dc 0 ac 1
Hsense SENSE 0    Vdh   2

Xdut  OP    ON    CHP   CHN   VCM   VBLOAD CMG  CMG   VDD   0     chop_load
.nodeset v(op)={level:.4f} v(on)={level:.4f} v(vcm)={level:.4f}
"""


def tia_fixture(setting):
    """The load into the channel's own TIA, whose inputs hold OP and ON as two virtual grounds.

    The ammeters Vsp and Vsn carry the current into the load's OP and ON.
    """
    level = 0.63 * setting.vdd
    return load_surroundings(setting, "OPX", "ONX", "VCM") + f"""
* TIA, its outputs loaded by the next stage
XTIA  OPX   ONX   OUTP  OUTN  OUTP  OUTN  VCM   VBOTA OCM   OCM   VDD   0     tia
Clp   OUTP  0     1p
Cln   OUTN  0     1p

* an ammeter into each of the load's outputs
Vsp   OPX   OP    0
Vsn   ONX   ON    0

Xdut  OP    ON    CHP   CHN   VCM   VBLOAD CMG  CMG   VDD   0     chop_load
.nodeset v(op)={level:.4f} v(on)={level:.4f} v(vcm)={level:.4f} v(outp)={level:.4f} v(outn)={level:.4f}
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


def load_commutation(setting, node, mode="pin", chop_duty=None, lo_duty=None):
    """eps, the share of a DC current at one source's drain that reaches the outputs with the chopper running.

    The load is driven through chop_drive by the bench's chopper pins with
    their defects (pin mode), or by the divider from the LO through lo_drive
    (divider mode), into the channel's own TIA, whose inputs hold OP and ON
    as separate virtual grounds. The current steps on at the start of the
    transient, from an operating point without it, with both signs in two
    runs, and the difference of the two cancels what does not depend on it.
    The share that reaches the outputs with the chopper held is returned
    beside it.

    A load whose DC difference current drives the TIA out of its output
    range leaves it no virtual ground, so such a load is read again with OP
    and ON joined by a source, which takes any DC.
    """
    found = commutation_run(setting, node, mode, chop_duty, lo_duty, "tia")
    swing = max(abs(value) for value in ngrun.need(found, "swing_plus", "swing_minus"))
    if swing > TIA_RANGE:
        print(f"note: eps ({mode} mode) is read with OP and ON joined, because the load drove the TIA "
              f"{swing:.3f} V out of balance, past its {TIA_RANGE:.1f} V range")
        found = commutation_run(setting, node, mode, chop_duty, lo_duty, "joined")
    held, plus, minus = ngrun.need(found, "held_swing", "running_plus", "running_minus")
    return abs(plus - minus) / (2 * PERTURBATION), held / (2 * PERTURBATION)


def commutation_run(setting, node, mode, chop_duty, lo_duty, fixture):
    """The held and running difference currents of one commutation deck, TIA or joined fixture.

    A duty error left as None takes the corner's sense (ngrun.duty_error).
    """
    clocks = ngrun.clock_pulses(setting, chop_duty=chop_duty, lo_duty=lo_duty)
    start, stop = (periods * TCHOP for periods in COMMUTATION_PERIODS)
    vdd = setting.vdd
    if mode == "pin":
        lo = f"Vlip  LIPS  0     {vdd}\nVlin  LINS  0     0\nVsel  CHSEL 0     0\n"
    elif mode == "divider":
        lo = (f"Vlip  LIPS  0     pulse({' '.join(clocks['vlip'])})\n"
              f"Vlin  LINS  0     pulse({' '.join(clocks['vlin'])})\n"
              # the operating point sees the chopper held by its pins
              f"Vsel  CHSEL 0     pwl(0 0 100p {vdd})\n")
    else:
        raise MeasureError(f"unknown chopper mode {mode!r}")
    if fixture == "tia":
        reading, saved, swing = "i(vsn) - i(vsp)", "i(vsp) i(vsn) v(outp) v(outn)", "v(outp) - v(outn)"
    elif fixture == "joined":
        reading, saved, swing = "v(sense)", "v(sense)", "0 * v(sense)"
    else:
        raise MeasureError(f"unknown commutation fixture {fixture!r}")
    deck = setting.top(f"load commutation, chopper running, {mode} mode, {fixture} fixture")
    deck += load_fixture(setting, joined=fixture == "joined")
    deck += f"""
* chopper pins, LO pins and the drive cells
Vcip  CIPS  0     pulse({' '.join(clocks['vcip'])})
Vcin  CINS  0     pulse({' '.join(clocks['vcin'])})
Rcip  CIPS  CIP   100
Rcin  CINS  CIN   100
{lo}Rlip  LIPS  LIP   50
Rlin  LINS  LIN   50
XLO   LIP   LIN   LOP   LON   LOC   VDD   0     lo_drive
XCHD  CIP   CIN   CHSEL LOC   CHP   CHN   VDD   0     chop_drive
* the quad gates that lo_drive carries
Clop  LOP   0     0.3p
Clon  LON   0     0.3p

Ipert 0     {node} dc 0 pwl(0 0 100p {PERTURBATION})
.save {saved}
.control
alter ipert dc = {PERTURBATION}
op
let held_plus = {reading}
set held_plus = $&held_plus
alter ipert dc = {-PERTURBATION}
op
let held_swing = $held_plus - ({reading})
print held_swing
alter ipert dc = 0
tran 1p {stop:.6e} 0 {LOAD_STEP_CEILING:.3e}
let idiff = {reading}
let vod = {swing}
meas tran running_plus avg idiff from={start:.6e} to={stop:.6e}
meas tran swing_plus avg vod from={start:.6e} to={stop:.6e}
alter @ipert[pwl] = [ 0 0 100p {-PERTURBATION} ]
tran 1p {stop:.6e} 0 {LOAD_STEP_CEILING:.3e}
let idiff = {reading}
let vod = {swing}
meas tran running_minus avg idiff from={start:.6e} to={stop:.6e}
meas tran swing_minus avg vod from={start:.6e} to={stop:.6e}
rusage trantime
.endc
"""
    return ngrun.values(ngrun.run(setting, f"block_load_commutation_{mode}_{fixture}", deck))


def chop_load_body(setting):
    """(ports, device lines) of chop_load in the netlist, continuation lines joined."""
    text = setting.netlist.read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+chop_load\s+(.*?)^\.ends", text)
    if not body:
        raise MeasureError("the netlist holds no chop_load")
    lines = body[1].replace("\n+", " ").split("\n")
    return [port.upper() for port in lines[0].split()], [line.split() for line in lines[1:] if line.strip()]


def drain_nodes(setting):
    """The load's D1 and D2 nets, found in the netlist by their switches gated by CHN to OP and to ON."""
    ports, lines = chop_load_body(setting)
    if not {"CHN", "OP", "ON"} <= set(ports):
        raise MeasureError("chop_load has no OP, ON or CHN port")
    found = {"OP": set(), "ON": set()}
    for words in lines:
        if len(words) > 5 and words[0][0] in "xXmM" and "pmos" in words[5].lower() and words[2].upper() == "CHN":
            ends = {words[1], words[3]}
            for output in found:
                if output in {end.upper() for end in ends}:
                    found[output] |= {end for end in ends if end.upper() != output}
    if any(len(nets) != 1 for nets in found.values()):
        raise MeasureError(f"chop_load has {len(found['OP'])} nets switched to OP and {len(found['ON'])} to ON by CHN, not one each")
    return found["OP"].pop().lower(), found["ON"].pop().lower()


def drain_node(setting, instance="xdut"):
    """The load's D1 net as ngspice names it below the given instance."""
    return f"{instance}.{drain_nodes(setting)[0]}"


def load_sources(setting):
    """{device name below the load instance: its D net} of the PMOS sources between VDD and D1 or D2."""
    d1, d2 = drain_nodes(setting)
    _, lines = chop_load_body(setting)
    found = {}
    for words in lines:
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "sg13_lv_pmos" and words[2].upper() not in ("CHP", "CHN"):
            ends = {words[1].lower(), words[3].lower()}
            for net in (d1, d2):
                if ends == {"vdd", net}:
                    found[f"{words[0].lower()}.nsg13_lv_pmos"] = net
    if len([net for net in found.values() if net == d1]) < 1 or len([net for net in found.values() if net == d2]) < 1:
        raise MeasureError(f"no PMOS source found between VDD and each of {d1} and {d2}")
    return found
