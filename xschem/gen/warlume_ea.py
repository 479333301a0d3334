#!/usr/bin/env python3
import sys

from sheet import Sheet, run

# input pair, lvt
INPUT_W, INPUT_L, INPUT_FINGERS = 84, 0.5, 12

# p bias unit, tail of 12 units
BIAS_W, BIAS_L = 4, 4
TAIL_UNITS = 12

# folding sinks, units a side
SINK_W, SINK_L = 4, 4
SINK_UNITS = 8

# regulated n cascodes
CASCODE_N_W, CASCODE_N_L = 4, 0.5
BOOSTER_W, BOOSTER_L = 16, 0.5
BOOSTER_LOAD_W, BOOSTER_LOAD_L = 1, 16
BOOSTER_CAP = 7

# p cascode mirror
MIRROR_W, MIRROR_L, MIRROR_FINGERS = 32, 1, 4
CASCODE_P_W, CASCODE_P_L, CASCODE_P_FINGERS = 16, 1, 2
CASCODE_BIAS_W = 4
DROP_R_L = 170

# output switch and calibration clamps
SWITCH_N_W, SWITCH_P_W = 2, 4
CLAMP_W, CLAMP_L = 2, 0.5
CEILING_W, CEILING_L = 0.42, 1

# input switches
INPUT_SWITCH_W, INPUT_SWITCH_L = 0.42, 0.5

# dac reference and units
UNIT_W, UNIT_L = 0.5, 16
REFERENCE_UNITS = 6
FOLLOWER_W, FOLLOWER_L = 10, 0.5
REFERENCE_R_L = 277
OTA_PAIR_W, OTA_PAIR_L = 8, 4
OTA_LOAD_W, OTA_LOAD_L = 2, 16
OTA_TAIL_W, OTA_TAIL_L = 0.42, 10
FOLLOWER_CAP = 10
BITS = (("d0", 1), ("d1", 2), ("d2", 4), ("d3", 8), ("d4", 16))

# high_po width, minimum devices
HIGH_PO_W = 0.35
MIN_W, MIN_L = 0.42, 0.15
INVERTER_P_W = 0.84


def build():
    sheet = Sheet("warlume_ea")
    for net in ("inp", "inn"):
        sheet.pin(net, "in")
    for net in ("out", "cmp"):
        sheet.pin(net, "out")
    for net in ("cal", "pol", "mag4", "mag3", "mag2", "mag1", "mag0", "half", "hpol", "tst"):
        sheet.pin(net, "in")
    sheet.pin("atest", "inout")
    sheet.pin("vref", "in")
    sheet.pin("vrefn", "inout", side="left")
    sheet.pin("ib1", "inout")
    sheet.pin("ib2", "inout")
    sheet.pin("en", "in")
    sheet.pin("vdd", "inout")
    sheet.pin("vss", "inout")

    sheet.group("input pair")
    sheet.pfet("fl", "inp", "cs", "vdd", INPUT_W, INPUT_L, nf=INPUT_FINGERS, model="pfet_01v8_lvt",
               note="lvt for inputs near 0 v, area for offset, short l for charge")
    sheet.pfet("fr", "ing", "cs", "vdd", INPUT_W, INPUT_L, nf=INPUT_FINGERS, model="pfet_01v8_lvt",
               note="as m1, body on vdd keeps gate charge fixed")

    sheet.group("tail from ib1")
    sheet.pfet("ib1", "ib1", "vdd", "vdd", BIAS_W, BIAS_L, note="bias unit, long l for matching")
    for unit in range(TAIL_UNITS):
        sheet.pfet("cs", "ib1", "vdd", "vdd", BIAS_W, BIAS_L, note="tail unit, 12 of m3" if unit == 0 else None)

    sheet.group("folding sinks")
    sheet.pfet("vbn", "ib1", "vdd", "vdd", BIAS_W, BIAS_L, note="bias unit feeding the sink diode")
    sheet.nfet("vbn", "vbn", "vss", "vss", SINK_W, SINK_L, note="sink unit as diode")
    for side in ("fl", "fr"):
        for unit in range(SINK_UNITS):
            sheet.nfet(side, "vbn", "vss", "vss", SINK_W, SINK_L,
                       note=f"sink unit on {side}, 8 a side, long l for offset" if unit == 0 else None)

    sheet.group("regulated n cascodes")
    sheet.nfet("pm", "gbl", "fl", "vss", CASCODE_N_W, CASCODE_N_L, note="short l keeps folding pole high")
    sheet.nfet("cmp", "gbr", "fr", "vss", CASCODE_N_W, CASCODE_N_L, note="as left, small drain on cmp")
    sheet.nfet("gbl", "fl", "vss", "vss", BOOSTER_W, BOOSTER_L, model="nfet_01v8_lvt",
               note="booster, lvt vgs sets the folding node")
    sheet.nfet("gbr", "fr", "vss", "vss", BOOSTER_W, BOOSTER_L, model="nfet_01v8_lvt", note="as left")
    sheet.pfet("gbl", "ib1", "vdd", "vdd", BOOSTER_LOAD_W, BOOSTER_LOAD_L, note="booster load, about 0.15 ua")
    sheet.pfet("gbr", "ib1", "vdd", "vdd", BOOSTER_LOAD_W, BOOSTER_LOAD_L, note="as left")
    sheet.mim_cap("cap_mim_m3_1", "gbl", "vss", BOOSTER_CAP, BOOSTER_CAP,
                  note="booster bandwidth under the folding pole")
    sheet.mim_cap("cap_mim_m3_1", "gbr", "vss", BOOSTER_CAP, BOOSTER_CAP, note="as left")

    sheet.group("p cascode mirror")
    sheet.pfet("tl", "pm", "vdd", "vdd", MIRROR_W, MIRROR_L, nf=MIRROR_FINGERS,
               note="wide for low vdsat at the ceiling")
    sheet.pfet("tr", "pm", "vdd", "vdd", MIRROR_W, MIRROR_L, nf=MIRROR_FINGERS, note="as left")
    sheet.pfet("pm", "ib2", "tl", "vdd", CASCODE_P_W, CASCODE_P_L, nf=CASCODE_P_FINGERS,
               note="long l for output resistance, two fingers halve drain")
    sheet.pfet("cmp", "ib2", "tr", "vdd", CASCODE_P_W, CASCODE_P_L, nf=CASCODE_P_FINGERS, note="as left")
    sheet.resistor("res_high_po", "vdd", "px", HIGH_PO_W, DROP_R_L, body="vss",
                   note="top device drop, grows with temperature like vdsat")
    sheet.pfet("ib2", "ib2", "px", "vdd", CASCODE_BIAS_W, CASCODE_P_L,
               note="quarter of m42 at a quarter of its current")

    sheet.group("output switch and calibration clamps")
    sheet.nfet("out", "calb", "cmp", "vss", SWITCH_N_W, MIN_L, model="nfet_01v8_lvt",
               note="lvt pair conducts from 0.45 to 1.42 v")
    sheet.pfet("out", "cal", "cmp", "vdd", SWITCH_P_W, 0.35, model="pfet_01v8_lvt", note="lvt, minimum l")
    sheet.nfet("vdd", "gcl", "cmp", "vss", CLAMP_W, CLAMP_L, note="holds cmp above the folding node in cal")
    sheet.pfet("gcl", "calb", "gbl", "vdd", MIN_W, MIN_L, note="minimum, passes the booster level in cal")
    sheet.nfet("gcl", "calb", "vss", "vss", MIN_W, MIN_L, note="minimum, clamp gate off outside cal")
    sheet.pfet("vss", "gch", "cmp", "vdd", CEILING_W, CEILING_L, model="pfet_01v8_lvt",
               note="lvt against the mirror gate, keeps the top out of triode in cal")
    sheet.nfet("gch", "cal", "pm", "vss", MIN_W, MIN_L, note="minimum, passes the mirror gate in cal")
    sheet.pfet("gch", "cal", "vdd", "vdd", MIN_W, MIN_L, note="minimum, clamp gate off outside cal")

    sheet.group("input switches")
    sheet.nfet("ing", "calb", "inn", "vss", INPUT_SWITCH_W, INPUT_SWITCH_L, note="long l, low leakage")
    sheet.nfet("ing", "cal", "inp", "vss", INPUT_SWITCH_W, INPUT_SWITCH_L, note="small, little charge on inp")
    sheet.nfet("inn", "tst", "atest", "vss", MIN_W, MIN_L, note="minimum, test only")

    sheet.group("dac reference")
    for unit in range(REFERENCE_UNITS):
        sheet.pfet("dg", "dg", "vdd", "vdd", UNIT_W, UNIT_L,
                   note="dac unit as diode, 6 in parallel" if unit == 0 else None)
    sheet.nfet("dg", "vx", "vr", "vss", FOLLOWER_W, FOLLOWER_L, model="nfet_01v8_lvt",
               note="follower, wide for low vgs")
    sheet.resistor("res_high_po", "vr", "vrefn", HIGH_PO_W, REFERENCE_R_L, body="vss",
                   note="reference current vref / r2, same type as bias r")
    sheet.pfet("oa", "vref", "os", "os", OTA_PAIR_W, OTA_PAIR_L, note="area for offset, high vt leaves room for vx")
    sheet.pfet("vx", "vr", "os", "os", OTA_PAIR_W, OTA_PAIR_L, note="as left")
    sheet.nfet("oa", "oa", "vss", "vss", OTA_LOAD_W, OTA_LOAD_L, note="long l load for offset")
    sheet.nfet("vx", "oa", "vss", "vss", OTA_LOAD_W, OTA_LOAD_L, note="as left")
    sheet.pfet("os", "ib1", "vdd", "vdd", OTA_TAIL_W, OTA_TAIL_L, note="about 0.2 ua")
    sheet.mim_cap("cap_mim_m3_1", "vx", "vss", FOLLOWER_CAP, FOLLOWER_CAP, note="dominant pole of the v to i loop")

    sheet.group("dac units")
    for net, count in BITS:
        for unit in range(count):
            sheet.pfet(net, "dg", "vdd", "vdd", UNIT_W, UNIT_L,
                       note=f"{count} x unit on {net}, long l for matching" if unit == 0 else None)
    sheet.pfet("hx", "dg", "vdd", "vdd", UNIT_W, UNIT_L, note="half cell, two units in series")
    sheet.pfet("dh", "dg", "hx", "vdd", UNIT_W, UNIT_L, note="second unit of the half cell")

    sheet.group("dac steering")
    sheet.text("Minimum switches. The dump side keeps every unit on.")
    for bit, (net, _) in enumerate(BITS):
        sheet.nfet(net, f"mag{bit}", "sum", "vss", MIN_W, MIN_L)
        sheet.nfet(net, f"mag{bit}b", "vss", "vss", MIN_W, MIN_L)
    sheet.nfet("dh", "half", "hsum", "vss", MIN_W, MIN_L)
    sheet.nfet("dh", "halfb", "vss", "vss", MIN_W, MIN_L)
    sheet.nfet("sum", "pol", "fl", "vss", MIN_W, MIN_L, note="pol 1 feeds the inp side, pulls cmp down")
    sheet.nfet("sum", "polb", "fr", "vss", MIN_W, MIN_L)
    sheet.nfet("hsum", "hpol", "fl", "vss", MIN_W, MIN_L)
    sheet.nfet("hsum", "hpolb", "fr", "vss", MIN_W, MIN_L)

    sheet.group("off state")
    sheet.pfet("ib1", "en", "vdd", "vdd", MIN_W, MIN_L, note="minimum, holds the p bias off")
    sheet.pfet("ib2", "en", "vdd", "vdd", MIN_W, MIN_L, note="minimum, holds the p cascode gate off")
    sheet.pfet("dg", "en", "vdd", "vdd", MIN_W, MIN_L, note="minimum, holds the dac units off")
    sheet.nfet("vx", "enb", "vss", "vss", MIN_W, MIN_L, note="minimum, holds the v to i follower off")
    sheet.nfet("vbn", "enb", "vss", "vss", MIN_W, MIN_L, note="minimum, holds the sinks off")
    sheet.nfet("cs", "enb", "vss", "vss", MIN_W, MIN_L, note="minimum, fixes the input pair off state")

    sheet.group("complements")
    sheet.text("Minimum inverters.")
    for signal in ("en", "cal", "pol", "mag0", "mag1", "mag2", "mag3", "mag4", "half", "hpol"):
        sheet.pfet(f"{signal}b", signal, "vdd", "vdd", INVERTER_P_W, MIN_L)
        sheet.nfet(f"{signal}b", signal, "vss", "vss", MIN_W, MIN_L)

    sheet.group("wire loads")
    sheet.wire_load("cmp", "3f", note="detector and switch wiring")
    sheet.wire_load("out", "10f", note="route to the sink gate")
    sheet.wire_load("fl", "3f", note="folding node wiring")
    sheet.wire_load("fr", "3f", note="folding node wiring")
    sheet.wire_load("sum", "5f", note="dac bus")
    sheet.wire_load("dg", "20f", note="unit gate bus")
    sheet.wire_load("inp", "5f", note="input route")
    sheet.wire_load("ing", "3f", note="switch wiring")
    sheet.wire_load("pm", "3f", note="mirror gate wiring")
    return sheet


if __name__ == "__main__":
    run(build, sys.argv)
