#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_table.py   trim code table at DC, quads held
# ------------------------------------------------------------------------------

import sys

import measure
import ngrun
from measure import MeasureError


def main():
    setting = ngrun.Setting()
    deck = setting.top("trim code table, quads held")
    deck += ngrun.stimulus(setting, lo="held", chop="held", rf=0)
    deck += ngrun.channel(setting)
    deck += """
.save v(outp) v(outn)
.control
dc vcode 0 63 1
let row = v(outp) - v(outn)
wrdata table.dat row
.endc
"""
    ngrun.run(setting, "table", deck)
    table = ngrun.code_table(setting.folder / "table.dat")
    step, lsb = measure.table_steps(table)
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"step_ratio = {step / lsb:.4f}")
    print(f"cpu_s = {ngrun.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_table: {error}", file=sys.stderr)
        sys.exit(1)
