#!/usr/bin/env python3
import sys

from sheet import Sheet, run

# logic
LOGIC_P_W, LOGIC_N_W, LOGIC_L = 0.84, 0.42, 0.15
BUFFER_P_W, BUFFER_N_W = 1.5, 0.5
SERIES_P_W = 1.68

# gate switches
SWITCH_W, SWITCH_L = 2, 0.5

# filter, 1 Mohm xhigh_po units
UNITS = 10
UNIT_W, UNIT_L = 0.35, 135.6

# filter capacitors, stacked mim pairs on each node
PAIRS = 14
CAP_W, CAP_L = 30, 30


def build():
    sheet = Sheet("warlume_d2v")
    sheet.pin("pwm", "in")
    sheet.pin("vref", "inout")
    sheet.pin("vrefn", "inout")
    sheet.pin("vdim", "out")
    sheet.pin("vdd", "inout")
    sheet.pin("vss", "inout")

    def inverter(output, drive):
        sheet.pfet(output, drive, "vdd", "vdd", LOGIC_P_W, LOGIC_L, note="min logic")
        sheet.nfet(output, drive, "vss", "vss", LOGIC_N_W, LOGIC_L, note="min logic")

    sheet.group("input buffer")
    sheet.pfet("pwmb", "pwm", "vdd", "vdd", BUFFER_P_W, LOGIC_L, note="threshold near vdd/2, 5 ns pin edges")
    sheet.nfet("pwmb", "pwm", "vss", "vss", BUFFER_N_W, LOGIC_L, note="3:1 with M1 for a mid-rail threshold")
    sheet.pfet("pwmt", "pwmb", "vdd", "vdd", LOGIC_P_W, LOGIC_L, note="min logic, light load")
    sheet.nfet("pwmt", "pwmb", "vss", "vss", LOGIC_N_W, LOGIC_L, note="min logic")

    sheet.group("non-overlap phases")
    sheet.text("ph drives the vref switch and pl the vrefn switch.")
    for phase, series, drive, delayed in (("ph", "nh", "pwmb", "pld"), ("pl", "nl", "pwmt", "phd")):
        sheet.pfet(series, drive, "vdd", "vdd", SERIES_P_W, LOGIC_L, note="series pair, 2x width")
        sheet.pfet(phase, delayed, series, "vdd", SERIES_P_W, LOGIC_L, note="series pair, 2x width")
        sheet.nfet(phase, drive, "vss", "vss", LOGIC_N_W, LOGIC_L, note="min logic")
        sheet.nfet(phase, delayed, "vss", "vss", LOGIC_N_W, LOGIC_L, note="min logic")

    sheet.group("feedback delay sets the dead time")
    inverter("phx", "ph")
    inverter("phd", "phx")
    inverter("plx", "pl")
    inverter("pld", "plx")

    sheet.group("gate switches")
    sheet.nfet("n0", "ph", "vref", "vss", SWITCH_W, SWITCH_L,
               note="ron near 1.3k against 10M, l=0.5 for low leakage")
    sheet.nfet("n0", "pl", "vrefn", "vss", SWITCH_W, SWITCH_L, note="same as M21 so the ron terms cancel")

    sections = (("first", "n0", "ra", "mid"), ("second", "mid", "rb", "vdim"))
    for section, start, inner, end in sections:
        sheet.group(f"{section} section, {UNITS} x 1 Mohm", columns=UNITS)
        if section == "first":
            sheet.text("w=0.35 is the narrowest xhigh_po, least area for 10 Mohm. "
                       "The 1 Mohm unit length is from the kit equation.")
        nets = [start] + [f"{inner}{index}" for index in range(1, UNITS)] + [end]
        for index in range(UNITS):
            sheet.resistor("res_xhigh_po", nets[index], nets[index + 1], UNIT_W, UNIT_L, body="vss")

    sheet.group(f"capacitors, {PAIRS} stacked 30x30 pairs a node, about 50 pF", columns=PAIRS // 2)
    sheet.text("30x30 is the largest mim unit. m3_1 top and m3_2 bottom share m4 on the node, "
               "so m3 and m5 on vrefn shield it.")
    sheet.text("The caps return to vrefn, not vss, so that the filter holds its voltage against kl "
               "when the led current lifts kl by a few mV at enable.")
    for net in ("mid", "vdim"):
        for _ in range(PAIRS):
            sheet.mim_cap("cap_mim_m3_1", net, "vrefn", CAP_W, CAP_L)
        for _ in range(PAIRS):
            sheet.mim_cap("cap_mim_m3_2", "vrefn", net, CAP_W, CAP_L)

    sheet.group("estimated wire loads")
    sheet.wire_load("n0", "10f", name="C100")
    sheet.wire_load("mid", "50f", name="C101", note="across both arrays")
    sheet.wire_load("vdim", "50f", name="C102", note="to the amplifier")
    sheet.wire_load("pwm", "20f", name="C103")
    return sheet


if __name__ == "__main__":
    run(build, sys.argv)
