#!/usr/bin/env python3
import sys

from sheet import Sheet, run

# force straps, m4
STRAP_W, STRAP_L = 40, 80

# sense body, 100 ohm units in parallel
BODY_UNITS = 10
BODY_W, BODY_L = 20, 41.38

# kelvin taps, m1
TAP_W, TAP_L = 0.5, 100


def build():
    sheet = Sheet("warlume_rsense")
    sheet.pin("src", "inout")
    sheet.pin("kh", "out")
    sheet.pin("kl", "out")
    sheet.pin("pgnd", "inout")

    sheet.group("force path straps, estimated")
    sheet.resistor("res_generic_m4", "src", "top", STRAP_W, STRAP_L, note="m4 from the sink source bus")
    sheet.resistor("res_generic_m4", "bot", "pgnd", STRAP_W, STRAP_L, note="m4 to the pgnd pad")

    sheet.group(f"body, {BODY_UNITS} x 100 ohm in parallel, 0.1 mA per um of width at 20 mA")
    sheet.text("100 ohm unit, w=20 for 2 mA at 0.1 mA/um")
    for _ in range(BODY_UNITS):
        sheet.resistor("res_generic_po", "top", "bot", BODY_W, BODY_L)

    sheet.group("kelvin taps, no current")
    sheet.resistor("res_generic_m1", "kh", "top", TAP_W, TAP_L, note="taken at the strap, inside the force path")
    sheet.resistor("res_generic_m1", "bot", "kl", TAP_W, TAP_L, note="same as R13")

    sheet.group("estimated wire loads")
    sheet.text("referred to pgnd, the only ground this block has")
    sheet.wire_load("kh", "20f", ground="pgnd")
    sheet.wire_load("kl", "20f", ground="pgnd")
    sheet.wire_load("top", "100f", ground="pgnd")
    return sheet


if __name__ == "__main__":
    run(build, sys.argv)
