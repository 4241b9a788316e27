#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chop.py   chopped load noise at 100 Hz, in the model
# ------------------------------------------------------------------------------

import sys

import blocks
import drive
import model
import ngrun
from measure import MeasureError

# pin duty errors of the datasheet's table, at the nominal temperature of tt:
# the chopper pins' in pin mode, the LO pins' in divider mode
DUTY_TABLE = (-0.05, -0.02, -0.01, -0.005, 0.0, 0.005, 0.01, 0.02, 0.05)


def load_parameters(setting, mode="pin", chop_duty=None, noise=None, lo_duty=None):
    """The load's noise and commutation from its own runs at this corner, as the model takes them.

    The chopper pins carry the bench's duty error and skew, the duty error in
    the sense that adds to chop_drive's own at this corner.
    """
    noise = noise or blocks.load_noise(setting)
    eps, held = blocks.load_commutation(setting, blocks.drain_node(setting), mode, chop_duty, lo_duty)
    parameters = {"S_W": noise["s_w"], "S_F": noise["s_f"], "F0": noise["f0"], "EPS": eps, "F_CH": 1 / ngrun.TCHOP}
    return parameters, {"fit_error_db": noise["fit_error_db"], "held_share": held, "noise": noise}


def attenuation(setting, parameters):
    found = model.icarus(setting.folder, "load_noise", parameters)
    return found, ngrun.need(found, "attenuation_db")[0]


def duty_label(error):
    """A duty error as a name part, in tenths of a percent: m50 for -5 %, p5 for +0.5 %."""
    tenths = round(error * 1000)
    return f"{'m' if tenths < 0 else 'p'}{abs(tenths)}"


def duty_table(setting):
    """Attenuation at 100 Hz against the pins' duty error in both modes, and the LO's commutation duty against its pins'."""
    noise = blocks.load_noise(setting)
    print("note: duty_pin_*: the chopper pins' duty error in pin mode (CIP high longer for a positive one); duty_divider_*: "
          "the LO pins' duty error in divider mode, where the chopper pins are not used; m50 is -5 %, p5 is +0.5 %")
    print("note: lo_duty_*: the commutation duty at the quad gates against the LO pins' duty error, LIN 10 ps late (drive bench's LO run)")
    for mode in ("pin", "divider"):
        for error in DUTY_TABLE:
            chop_duty, lo_duty = (error, None) if mode == "pin" else (None, error)
            parameters, _ = load_parameters(setting, mode, chop_duty, noise, lo_duty)
            _, value = attenuation(setting, parameters)
            label = duty_label(error)
            print(f"duty_{mode}_{label}_eps = {parameters['EPS']:.4e}")
            print(f"duty_{mode}_{label}_attenuation_db = {value:.3f}")
    for error in DUTY_TABLE:
        cells = drive.lo_drive(setting, 0, 1, duty_error=error)
        print(f"lo_duty_{duty_label(error)}_pct = {cells['i']['duty']:.4f}")


def main(arguments):
    setting = ngrun.Setting()
    if arguments == ["--duty-table"]:
        duty_table(setting)
        print(f"cpu_s = {ngrun.children_cpu():.1f}")
        return
    if arguments:
        raise MeasureError(f"unknown arguments {arguments}")
    parameters, checks = load_parameters(setting)
    found, value = attenuation(setting, parameters)
    divider, _ = load_parameters(setting, "divider", noise=checks["noise"])
    _, divider_value = attenuation(setting, divider)
    print("note: the load noise is the model's, from the load's .noise with the chopper held and its commutation from a transient")
    print(f"note: eps comes from the load driven through chop_drive, the chopper pins with a {ngrun.duty_error(setting, 'chop'):+.0%} "
          f"duty error (the sense of chop_drive's own residual at this corner) and CIN {ngrun.CHOP_SKEW * 1e12:.0f} ps late")
    print(f"s_w_pa = {parameters['S_W'] ** 0.5 * 1e12:.4f}")
    print(f"s_f_100_pa = {parameters['S_F'] ** 0.5 * 1e12:.4f}")
    print(f"flicker_corner_khz = {parameters['S_F'] * parameters['F0'] / parameters['S_W'] / 1e3:.3f}")
    print(f"fit_error_db = {checks['fit_error_db']:.3f}")
    print(f"held_share = {checks['held_share']:.4f}")
    print(f"eps = {parameters['EPS']:.4e}")
    for name in ("unchopped_100_pa", "chopped_100_pa", "unchopped_100k_pa", "chopped_100k_pa"):
        print(f"{name} = {ngrun.need(found, name)[0]:.4f}")
    print(f"attenuation_db = {value:.3f}")
    print(f"eps_divider = {divider['EPS']:.4e}")
    print(f"attenuation_divider_db = {divider_value:.3f}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"chop: {error}", file=sys.stderr)
        sys.exit(1)
