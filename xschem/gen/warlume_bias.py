#!/usr/bin/env python3
import sys

from sheet import Sheet, run

# beta multiplier core, lvt p units
CORE_P_W, CORE_P_L = 42, 3
CORE_K = 4
CORE_N_W, CORE_N_L = 4, 8
CORE_R_W, CORE_R_L = 0.35, 80

# outputs, n mirrors of the core
IB1_W = 8
IB2_W = 4

# start-up pull-up
PULLUP_W, PULLUP_L = 0.42, 16

# minimum devices
MIN_W, MIN_L = 0.42, 0.15
INVERTER_P_W = 0.84


def build():
    sheet = Sheet("warlume_bias")
    sheet.pin("en", "in")
    sheet.pin("ib1", "inout")
    sheet.pin("ib2", "inout")
    sheet.pin("vdd", "inout", side="left")
    sheet.pin("vss", "inout", side="left")

    sheet.group("enable inverter")
    sheet.pfet("enb", "en", "vdd", "vdd", INVERTER_P_W, MIN_L, note="minimum, static input")
    sheet.nfet("enb", "en", "vss", "vss", MIN_W, MIN_L, note="minimum")

    sheet.group("beta multiplier core")
    sheet.pfet("pg", "pg", "vdd", "vdd", CORE_P_W, CORE_P_L, model="pfet_01v8_lvt",
               note="long l, little dibl, gm r stays flat")
    for unit in range(CORE_K):
        sheet.pfet("ng", "pg", "s2", "s2", CORE_P_W, CORE_P_L, model="pfet_01v8_lvt",
                   note="k = 4, units of m3, own well" if unit == 0 else "unit of m3")
    sheet.resistor("res_high_po", "vdd", "s2", CORE_R_W, CORE_R_L, body="vss", note="sets gm, same type as dac r")
    sheet.nfet("pg", "ng", "vss", "vss", CORE_N_W, CORE_N_L, note="long l, low clm error")
    sheet.nfet("ng", "ng", "vss", "vss", CORE_N_W, CORE_N_L, note="mirror diode, as m8")

    sheet.group("outputs")
    sheet.nfet("ib1", "ng", "vss", "vss", IB1_W, CORE_N_L, note="2x core, tail and sinks")
    sheet.nfet("ib2", "ng", "vss", "vss", IB2_W, CORE_N_L, note="1x core, p cascode bias")

    sheet.group("start-up and disable")
    sheet.pfet("su", "enb", "vdd", "vdd", PULLUP_W, PULLUP_L, note="weak pull-up, long l")
    sheet.pfet("kick", "enb", "su", "vdd", PULLUP_W, PULLUP_L, note="second half of pull-up")
    sheet.nfet("kick", "ng", "vss", "vss", 1, 1, note="far stronger than pull-up")
    sheet.nfet("pg", "kick", "vss", "vss", 1, 0.5, note="pulls core on from zero")
    sheet.nfet("kick", "enb", "vss", "vss", MIN_W, MIN_L, note="minimum, off state")
    sheet.pfet("pg", "en", "vdd", "vdd", MIN_W, MIN_L, note="minimum, off state")
    sheet.nfet("ng", "enb", "vss", "vss", MIN_W, MIN_L, note="minimum, off state")
    return sheet


if __name__ == "__main__":
    run(build, sys.argv)
