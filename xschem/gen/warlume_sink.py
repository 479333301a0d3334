#!/usr/bin/env python3
import sys

from sheet import Sheet, run

# sink array, one unit per instance
UNITS = 10
UNIT_W, UNIT_L, UNIT_FINGERS = 1000, 0.5, 40

# gate pull-down
PULLDOWN_W, PULLDOWN_L = 4, 0.5

# substrate to deep n-well junction
JUNCTION_AREA, JUNCTION_PERIM = 20300, 574


def build():
    sheet = Sheet("warlume_sink")
    sheet.pin("gate", "in")
    sheet.pin("cath", "inout")
    sheet.pin("src", "inout")
    sheet.pin("hold", "in")
    sheet.pin("vdd", "inout")
    sheet.pin("vss", "inout")

    sheet.group(f"sink, {UNITS} units of {UNIT_W}/{UNIT_L} in one isolated p-well, body on src", columns=5)
    sheet.text("10000 um total, sized for the 20 mA gate at ss, -40 C, 1.62 V with the sense resistor "
               "at its high corner.")
    sheet.text("One unit per instance because the model bins stop at w = 1010 um.")
    for unit in range(UNITS):
        sheet.nfet("cath", "gate", "src", "src", UNIT_W, UNIT_L, nf=UNIT_FINGERS, model="nfet_g5v0d10v5",
                   note="40 fingers of 25 um" if unit == 0 else None)

    sheet.group("isolation junctions, areas estimated for a 2 x 5 unit floorplan")
    sheet.text("The p-well to deep n-well junction (18600 um2, 4 to 6 pF, 0.3 nA at 85 C) is left out of "
               "the netlist. The kit diode has almost no series resistance, so ngspice loses about 1e-3 of "
               "the current on its anode node, which put cath 2% apart from the sense current. D1 below is "
               "safe while vss is at 0 V.")
    sheet.diode("model__parasitic__diode_ps2dn", "vss", "vdd", JUNCTION_AREA, JUNCTION_PERIM,
                note="substrate to deep n-well")

    sheet.group("gate pull-down")
    sheet.nfet("gate", "hold", "vss", "vss", PULLDOWN_W, PULLDOWN_L,
               note="about 30 ns on 15 pF, l=0.5 for low leakage")

    sheet.group("estimated wire loads")
    sheet.wire_load("gate", "100f", note="gate bus across the array")
    sheet.wire_load("cath", "100f")
    sheet.wire_load("src", "100f")
    return sheet


if __name__ == "__main__":
    run(build, sys.argv)
