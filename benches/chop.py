#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chop.py   chopped load noise at 100 Hz, in the model
# ------------------------------------------------------------------------------

import sys

import blocks
import model
import ngrun
from measure import MeasureError


def load_parameters(setting):
    """The load's noise and commutation from its own runs at this corner, as the model takes them."""
    noise = blocks.load_noise(setting)
    eps, held = blocks.load_commutation(setting, blocks.drain_node(setting))
    parameters = {"S_W": noise["s_w"], "S_F": noise["s_f"], "F0": noise["f0"], "EPS": eps, "F_CH": 1 / ngrun.TCHOP}
    return parameters, {"fit_error_db": noise["fit_error_db"], "held_share": held}


def main():
    setting = ngrun.Setting()
    parameters, checks = load_parameters(setting)
    found = model.icarus(setting.folder, "load_noise", parameters)
    attenuation, = ngrun.need(found, "attenuation_db")
    print("note: the load noise is the model's, from the load's .noise with the chopper held and its commutation from a transient")
    print(f"s_w_pa = {parameters['S_W'] ** 0.5 * 1e12:.4f}")
    print(f"s_f_100_pa = {parameters['S_F'] ** 0.5 * 1e12:.4f}")
    print(f"flicker_corner_khz = {parameters['S_F'] * parameters['F0'] / parameters['S_W'] / 1e3:.3f}")
    print(f"fit_error_db = {checks['fit_error_db']:.3f}")
    print(f"held_share = {checks['held_share']:.4f}")
    print(f"eps = {parameters['EPS']:.4e}")
    for name in ("unchopped_100_pa", "chopped_100_pa", "unchopped_100k_pa", "chopped_100k_pa"):
        print(f"{name} = {ngrun.need(found, name)[0]:.4f}")
    print(f"attenuation_db = {attenuation:.3f}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"chop: {error}", file=sys.stderr)
        sys.exit(1)
