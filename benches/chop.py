#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chop.py   chopped load noise at 100 Hz, in the model
# ------------------------------------------------------------------------------

import sys

import blocks
import model
import ngrun
from measure import MeasureError

# chopper duty errors of the datasheet's table, at the nominal temperature of tt
DUTY_TABLE = (0.0, 0.005, 0.01, 0.02, 0.05)


def load_parameters(setting, mode="pin", chop_duty=ngrun.CHOP_DUTY, noise=None):
    """The load's noise and commutation from its own runs at this corner, as the model takes them.

    The chopper pins carry the bench's duty error and skew; only its size
    matters to eps, so the sign is the bench's default.
    """
    noise = noise or blocks.load_noise(setting)
    eps, held = blocks.load_commutation(setting, blocks.drain_node(setting), mode, chop_duty)
    parameters = {"S_W": noise["s_w"], "S_F": noise["s_f"], "F0": noise["f0"], "EPS": eps, "F_CH": 1 / ngrun.TCHOP}
    return parameters, {"fit_error_db": noise["fit_error_db"], "held_share": held, "noise": noise}


def attenuation(setting, parameters):
    found = model.icarus(setting.folder, "load_noise", parameters)
    return found, ngrun.need(found, "attenuation_db")[0]


def duty_table(setting):
    """Attenuation at 100 Hz against the chopper pins' duty error, in both modes."""
    noise = blocks.load_noise(setting)
    print("note: duty_*: the chopper pins' duty error; in divider mode the pins are not used, and the LO pins keep their own defects")
    for mode in ("pin", "divider"):
        for duty in DUTY_TABLE:
            parameters, _ = load_parameters(setting, mode, duty, noise)
            _, value = attenuation(setting, parameters)
            label = f"{duty * 1000:.0f}"
            print(f"duty_{mode}_{label}_eps = {parameters['EPS']:.4e}")
            print(f"duty_{mode}_{label}_attenuation_db = {value:.3f}")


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
    print("note: eps comes from the load driven through chop_drive, the chopper pins with a 1% duty error and 10 ps of skew")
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
