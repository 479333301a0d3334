#!/usr/bin/env python3
"""Command bench of the channel model at one corner and seed.

block: the block runs alone, printing the model's parameters
agreement: block runs, then the model's and the transistors' calibrations (benches/cal.sp) at the
seed's own offset and at offsets injected into the input pair, then the model's calibration over raw
offsets across the whole trim range

Every block run is made on the whole channel's netlist with sources in the sequencer's place
(benches/model_sequencer.spice), because the kit draws mismatch in the order of the instances, so
only the same netlist gives the amplifier the mismatch that it has in the transistor calibration.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

from inner_loops import simulate
from range_bench import BenchError, figures, input_fingers, offset_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
MODEL = ROOT / "build/model/warlume_model_cal_tb.vvp"
SWEEP_POINTS = 401

# the least reach of the trim range on either side (the plan's, row trim_range), below which a sweep
# would judge a dead or shrunken dac over a range too small to fail
SWEEP_REACH_MV = 14.0

FULL_CODE = 31

# raw offsets that the bench offset on the input pair's inp-side thresholds sets, each with the code
# forced after its calibration: full scale on the side that the search takes. The bench offset is
# taken from the seed's own raw offset, so that a seed's own offset never carries a search off the
# trim range.
INJECTED = {"minus13": -13e-3, "plus13": 13e-3}
FORCED_CODES = {"own": FULL_CODE, "minus13": FULL_CODE, "plus13": -FULL_CODE}


# trim settings of the step run, each a signed code and a half cell up (+1), down (-1) or off (0)
STEP_SETTINGS = {
    "code0": (0, 0),
    **{f"up{bit}": (1 << bit, 0) for bit in range(5)},
    **{f"down{bit}": (-(1 << bit), 0) for bit in range(5)},
    "half_up": (0, 1),
    "half_down": (0, -1),
}
STEP_FIGURES = (*(f"offset_{label}_v" for label in STEP_SETTINGS), "gate_v", "loop_bandwidth_hz",
                "filter_ref_v", "filter_mid_offset_v", "filter_vdim_offset_v",
                "filter_hm_re", "filter_hm_im", "filter_hv_re", "filter_hv_im",
                "filter_current_re", "filter_current_im",
                *(f"raw_offset_{name}_v" for name in INJECTED), *(f"injected_{name}_v" for name in INJECTED))
FILTER_HZ = 100
# the output in calibration is read at these offsets about the offset's balance, which span the
# detector's threshold inside the clamps' window; the model takes the slope where the output crosses
# the threshold, and the own level on that tangent, so that it flips where the transistors do
TRANSFER_V = (-120e-6, -40e-6, 40e-6, 120e-6)
STEP_SAVES = ("v(xdut.xcore.kh)", "v(xdut.xcore.vdim)", "v(xdut.gate)", "v(xdut.out)", "v(vref)", "v(vrefn)",
              "v(xdut.xcore.xd2v.mid)", "i(vrefsrc)")
ENTRY_SAVES = ("v(xdut.xcore.kh)", "v(xdut.xcore.vdim)", "v(vrefn)", "v(xdut.out)", "v(xdut.xcore.xreg.cmp)",
               "v(xdut.xcore.xreg.cal)", "v(xdut.xcore.xreg.hold)", "v(xdut.det)")

# the output after an entry at code 0 (the raw offset), at these times after the entry; the
# sign decision and the first judged sample fall 1 and 2 us after it
RECOVERY_S = (0.3e-6, 0.6e-6, 1.0e-6, 2.0e-6)
RECOVERY_DRIVEN_V = 0.3
HIGH_MARGIN_V = 0.05
ENTRY_FIGURES = ("entry_level_v", "zero_offset_v", "hold_discharge_s",
                 *(f"entry_cmp{index}_v" for index in range(len(TRANSFER_V))),
                 *(f"zero_{index}_v" for index in range(len(RECOVERY_S))))
SEQUENCER = "v.xdut.xseq"

# the level that the entry leaves, read once the clamps' gates have followed cal
ENTRY_LEVEL_S = 50e-9

# each side's dynamics are measured where a search decides: a step of the magnitude from the last code
# on the far side of zero to the first two on the near side, the first at least NEAR_LEAST_V past zero,
# timed at the detector. The inner decision is made at a bench offset that sets the raw offset to
# INNER_STEPS steps, the outer one at the injected offset.
NEAR_LEAST_V = 0.1e-3
FAR_LEAST_V = 0.15e-3
INNER_STEPS = 1.5
SIDES = {"up": 1, "down": -1}
SWITCH_AT_S = 100e-9
EDGE_S = 5e-9
DECISION_STOP_S = 3.2e-6


def filter_sections(frequency, hm, hv, admittance):
    """R1, C1, R2, C2 of a two-section ladder from one frequency of its transfers and input admittance.

    With D(s) = 1 + s (R1 C1 + R1 C2 + R2 C2) + s^2 R1 C1 R2 C2: vdim / vref = 1 / D,
    mid / vref = (1 + s R2 C2) / D and i / vref = s (C1 + C2 + s R2 C1 C2) / D.
    """
    s = 2j * math.pi * frequency
    inverse = 1 / hv
    a1 = inverse.imag / s.imag
    a2 = (1 - inverse.real) / (s.imag ** 2)
    tau2 = ((hm / hv - 1) / s).real
    total = (admittance * inverse / s).real
    if min(a1, a2, tau2, total) <= 0:
        raise BenchError("filter: the ac response is not that of an rc ladder")
    r1c1 = a2 / tau2
    r1c2 = a1 - r1c1 - tau2
    if r1c2 <= 0:
        raise BenchError("filter: the ac response is not that of an rc ladder")
    c1 = total * r1c1 / (r1c1 + r1c2)
    c2 = total - c1
    return r1c1 / c1, c1, tau2 / c2, c2


def step_parameters(steps):
    """Raw offset, bit steps and half cells from the offsets of the step run."""
    raw = steps["offset_code0_v"]
    values = {"raw_offset_v": raw}
    for side in ("up", "down"):
        for bit in range(5):
            values[f"step_{side}{bit}_v"] = steps[f"offset_{side}{bit}_v"] - raw
        values[f"half_{side}_v"] = steps[f"offset_half_{side}_v"] - raw
    return values


def filter_parameters(steps):
    """Filter sections and leakage from the channel's filter at code 0."""
    hm = complex(steps["filter_hm_re"], steps["filter_hm_im"])
    hv = complex(steps["filter_hv_re"], steps["filter_hv_im"])
    admittance = complex(steps["filter_current_re"], steps["filter_current_im"])
    r1, c1, r2, c2 = filter_sections(FILTER_HZ, hm, hv, admittance)

    # leakage into each node from the offsets it leaves with pwm high
    leak_vdim = steps["filter_vdim_offset_v"] / r2
    leak_mid = steps["filter_mid_offset_v"] / r1 - leak_vdim
    return {
        "vref_v": steps["filter_ref_v"],
        "filter_r1_ohm": r1, "filter_c1_f": c1, "filter_r2_ohm": r2, "filter_c2_f": c2,
        "filter_leak_mid_a": leak_mid, "filter_leak_vdim_a": leak_vdim,
    }


def trim_offset(values, code, half, raw="raw_offset_v"):
    """The model's offset at a signed code, with the half cell up (+1), down (-1) or off (0)."""
    side = "down" if code < 0 else "up"
    offset = values[raw]
    offset += sum(values[f"step_{side}{bit}_v"] for bit in range(5) if abs(code) >> bit & 1)
    offset += values.get(f"{side}_bow_v", 0.0) * (abs(code) / FULL_CODE) ** 3
    if half:
        offset += values["half_up_v" if half > 0 else "half_down_v"]
    return offset


def settings_near(values, target):
    """Every code and half-cell setting, by its model offset's distance from the target."""
    settings = [(code, half) for code in range(-31, 32) for half in (-1, 0, 1)]
    return sorted(settings, key=lambda setting: abs(trim_offset(values, *setting) - target))


def decision_codes(values, side, raw):
    """The far code and the two near codes of a search on one side (signed, half cell off), at a raw
    offset: the search counts the magnitude up until the offset changes sign."""
    sign = SIDES[side]

    def offset(magnitude):
        return trim_offset(values, sign * magnitude, 0, raw)

    if -sign * offset(0) <= 0:
        raise BenchError(f"{side} decision: the raw offset {values[raw] * 1e3:.4g} mV does not search that side")
    crossing = next((magnitude for magnitude in range(1, FULL_CODE + 1) if sign * offset(magnitude) > 0), None)
    if crossing is None:
        raise BenchError(f"{side} decision: the trim range does not reach {values[raw] * 1e3:.4g} mV")
    near = crossing if sign * offset(crossing) >= NEAR_LEAST_V else crossing + 1
    far = crossing - 1 if -sign * offset(crossing - 1) >= FAR_LEAST_V else crossing - 2
    if far < 0 or near + 1 > FULL_CODE:
        raise BenchError(f"{side} decision: codes {far} to {near + 1} leave the trim range")
    return sign * far, sign * near, sign * (near + 1)


def recovery(entry, rate, delay, gain, low, high):
    """The output's own recovery after the entry, apart from the part that the offset drives: the
    entry at code 0 less the model's response to the raw offset, gain x offset x (1 - exp(-(t -
    dead time) x rate / gain)). It is taken where that entry settles inside the clamps' window;
    where it settles at a clamp, the level that the entry leaves is held."""
    offset = entry["zero_offset_v"]
    samples = [entry[f"zero_{index}_v"] for index in range(len(RECOVERY_S))]
    if not low + HIGH_MARGIN_V < samples[-1] < high - HIGH_MARGIN_V:
        return [entry["entry_level_v"]] * len(RECOVERY_S)
    return [sample - gain * offset * (1 - math.exp(-max(0.0, time - delay) * rate / gain))
            for sample, time in zip(samples, RECOVERY_S)]


def decision_fit(level, threshold, own, gain, offsets, times):
    """Rate per volt of offset and dead time of the model's output, from its crossing of the
    threshold at two offsets. The model's output waits for the dead time, then leaves the level
    on one pole around its own recovery: x' = k e - x k / gain, so that the crossing falls at
    dead time + gain / k x ln((level - own - gain e) / (threshold - own - gain e)). A dead time
    below zero is taken as zero, with the rate that times the first crossing."""
    (first, second), (first_time, second_time) = offsets, times
    if not (first * second > 0 and abs(first) < abs(second)):
        raise BenchError("decision: the two offsets are not on one side in rising order")
    if not 0 < second_time < first_time:
        raise BenchError(f"decision: crossings at {first_time * 1e9:.4g} and {second_time * 1e9:.4g} ns "
                         "are not faster at the larger offset")

    def log_ratio(offset):
        ratio = (level - own - gain * offset) / (threshold - own - gain * offset)
        if ratio <= 1:
            raise BenchError("decision: the level and the threshold are on one side of the offset's target")
        return math.log(ratio)

    rate = gain * (log_ratio(first) - log_ratio(second)) / (first_time - second_time)
    delay = first_time - gain * log_ratio(first) / rate
    if delay < 0:
        delay = 0.0
        rate = gain * log_ratio(first) / first_time
    return rate, delay


def setting_levels(setting, cal=False):
    """The sequencer's sources for bias on, a signed code, a half cell up (+1), down (-1) or
    off (0), and cal with hold, each on or off."""
    code, half = setting
    levels = {"vbias": True, "vcal": cal, "vhold": cal, "vpol": code < 0, "vhalf": half != 0, "vhpol": half < 0}
    levels.update({f"vmag{bit}": bool(abs(code) >> bit & 1) for bit in range(5)})
    return levels


def setting_lines(setting, vdd, cal=False):
    """alter lines that set the sequencer's sources for an operating point."""
    return "".join(f"alter @{SEQUENCER}.{source}[dc] = {vdd if on else 0}\n"
                   for source, on in setting_levels(setting, cal).items())


def switch_lines(old, new, vdd, at_s, cal=True):
    """alter lines that hold every source of the sequencer's place at one setting and move it to
    another during a transient; a source keeps its pulse in later runs, so every one is set."""
    before, after = setting_levels(old, cal), setting_levels(new, cal)
    return "".join(f"alter @{SEQUENCER}.{source}[pulse] = [ {vdd if before[source] else 0} "
                   f"{vdd if after[source] else 0} {at_s:.3g} {EDGE_S:.3g} {EDGE_S:.3g} 20u 40u ]\n"
                   for source in before)


# an operating point with the filter's res_xhigh_po at hundreds of volts is taken again through gmin
# stepping alone; a direct Newton start and gmin stepping each settled one of them there in some samples
CHECKED_OP = """op
if abs(v(xdut.xcore.vdim) - v(vref)) gt 0.05
  option noopiter
  op
  option noopiter=0
end
if abs(v(xdut.xcore.vdim) - v(vref)) gt 0.05
  echo "Error: the operating point holds vdim away from the reference"
end
"""


def measure(name, expression, unit=""):
    """Lines that print an expression under the name with its unit's suffix."""
    return f'let {name} = {expression}\necho "{name}{unit} = $&{name}"\n'


def step_control(vdd, fingers):
    """Each trim setting by operating points with the filter's offsets at code 0, the closed-loop
    bandwidth, the filter's and the amplifier's ac responses, and the raw offset at each injected
    offset."""
    offset = "v(xdut.xcore.kh) - v(xdut.xcore.vdim)"
    lines = []
    for label, setting in STEP_SETTINGS.items():
        lines += [setting_lines(setting, vdd), CHECKED_OP, measure(f"offset_{label}", offset, "_v")]
        if label == "code0":
            lines.append('set raw_zero = "$&offset_code0"\n')
        if setting == (0, 0):
            lines += [measure("gate", "v(xdut.gate)", "_v"),
                      measure("filter_ref", "v(vref) - v(vrefn)", "_v"),
                      measure("filter_mid_offset", "v(xdut.xcore.xd2v.mid) - v(vref)", "_v"),
                      measure("filter_vdim_offset", "v(xdut.xcore.vdim) - v(xdut.xcore.xd2v.mid)", "_v")]
    lines += [setting_lines((0, 0), vdd),
              # closed-loop bandwidth from the rise time of kh after one trim step
              f"alter @{SEQUENCER}.vmag0[pulse] = [ 0 {vdd} 100n {EDGE_S:.3g} {EDGE_S:.3g} 10u 20u ]\n",
              "tran 5n 1.6u 0 5n\n",
              "meas tran kh_start find v(xdut.xcore.kh) at=90n\n",
              "meas tran kh_end avg v(xdut.xcore.kh) from=1.4u to=1.6u\n",
              "let kh_low = kh_start + 0.1 * (kh_end - kh_start)\n",
              "let kh_high = kh_start + 0.9 * (kh_end - kh_start)\n",
              "meas tran rise_low when v(xdut.xcore.kh)=$&kh_low rise=1\n",
              "meas tran rise_high when v(xdut.xcore.kh)=$&kh_high rise=1\n",
              measure("loop_bandwidth", "0.35 / (rise_high - rise_low)", "_hz"),
              f"alter @{SEQUENCER}.vmag0[pulse] = [ 0 0 100n {EDGE_S:.3g} {EDGE_S:.3g} 10u 20u ]\n",
              # filter sections: both nodes and the reference's current
              "alter @vrefsrc[acmag] = 1\n",
              f"ac lin 1 {FILTER_HZ} {FILTER_HZ}\n",
              "let reference = v(vref) - v(vrefn)\n",
              "let hm = (v(xdut.xcore.xd2v.mid) - v(vrefn)) / reference\n",
              "let hv = (v(xdut.xcore.vdim) - v(vrefn)) / reference\n",
              "let current = -i(vrefsrc) / reference\n",
              measure("filter_hm_re", "real(hm)", ""), measure("filter_hm_im", "imag(hm)", ""),
              measure("filter_hv_re", "real(hv)", ""), measure("filter_hv_im", "imag(hv)", ""),
              measure("filter_current_re", "real(current)", ""),
              measure("filter_current_im", "imag(current)", ""),
              "alter @vrefsrc[acmag] = 0\n"]
    # raw offsets with the bench offset on the input pair, which is then taken off again
    applied = "0"
    for name, vos in INJECTED.items():
        lines += [f"let injected_{name} = {vos:.6g} - ($raw_zero)\n",
                  f'set injected_{name} = "$&injected_{name}"\n',
                  f"let bench_{name} = $injected_{name} - ({applied})\n",
                  f'set bench_{name} = "$&bench_{name}"\n',
                  offset_lines(fingers, f"bench_{name}"), CHECKED_OP, measure(f"raw_offset_{name}", offset, "_v"),
                  f'echo "injected_{name}_v = $injected_{name}"\n']
        applied = f"$injected_{name}"
    lines += [f"let bench_back = -({applied})\n", 'set bench_back = "$&bench_back"\n',
              offset_lines(fingers, "bench_back")]
    return "".join(lines)


def injected(values, name):
    """The bench offset of an injected raw offset, as the step run set it."""
    return values.get(f"injected_{name}_v", INJECTED[name])


def cal_transfer_lines(name, setting, fingers, vdd, slope, balance=None):
    """The output in calibration at a trim setting, at the offsets TRANSFER_V about the offset's
    balance, reached by the bench offset and then taken back. balance names the control vector that
    holds the setting's offset in regulation, or is None where it is near zero."""
    start = f"(-{balance} + {TRANSFER_V[0]}) / {slope}" if balance else f"{TRANSFER_V[0] / slope}"
    lines = [setting_lines(setting, vdd, cal=True),
             f"let transfer_start = {start}\n", 'set transfer_start = "$&transfer_start"\n',
             offset_lines(fingers, "transfer_start")]
    for index, offset in enumerate(TRANSFER_V):
        if index:
            lines.append(offset_lines(fingers, (offset - TRANSFER_V[index - 1]) / slope))
        lines += [CHECKED_OP, measure(f"{name}_cmp{index}", "v(xdut.xcore.xreg.cmp)", "_v")]
    lines += [f"let transfer_back = -$transfer_start - {(TRANSFER_V[-1] - TRANSFER_V[0]) / slope}\n",
              'set transfer_back = "$&transfer_back"\n', offset_lines(fingers, "transfer_back")]
    return "".join(lines)


def transfer_names(name):
    return tuple(f"{name}_cmp{index}_v" for index in range(len(TRANSFER_V)))


def cal_gain(entry, name, threshold):
    """The gain at cmp in calibration, the slope of the measured output where it crosses the
    threshold (on the end segment beyond the points), and the offset of that crossing. An output
    that does not rise with the offset fails."""
    levels = [entry[figure] for figure in transfer_names(name)]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError(f"{name}: the output in calibration does not rise with the offset")
    index = next((index for index in range(1, len(levels)) if levels[index] >= threshold), len(levels) - 1)
    low, high = levels[index - 1], levels[index]
    slope = (high - low) / (TRANSFER_V[index] - TRANSFER_V[index - 1])
    return slope, TRANSFER_V[index - 1] + (threshold - low) / slope


def entry_control(vdd, fingers, vos, slope):
    """A timed entry from regulation at code 0, with a bench offset that cancels the raw offset, so
    that the output shows its own recovery, and the sense voltage's fall while hold pulls the sink
    gate down."""
    offset = "v(xdut.xcore.kh) - v(xdut.xcore.vdim)"
    lines = [offset_lines(fingers, vos), setting_lines((0, 0), vdd), CHECKED_OP, measure("zero_offset", offset, "_v"),
             f"alter @{SEQUENCER}.vcal[pulse] = [ 0 {vdd} 100n 5n 5n 10u 20u ]\n",
             f"alter @{SEQUENCER}.vhold[pulse] = [ 0 {vdd} 100n 5n 5n 10u 20u ]\n",
             f"tran 5n {RECOVERY_S[-1] + 0.2e-6:.3g} 0 5n\n",
             f"meas tran entry_at when v(xdut.xcore.xreg.cal)={vdd / 2} rise=1\n",
             f"meas tran hold_at when v(xdut.xcore.xreg.hold)={vdd / 2} rise=1\n",
             "let sense = v(xdut.xcore.kh) - v(vrefn)\n",
             "meas tran sense_start find sense at=90n\n",
             "let sense_end = sense_start * exp(-1)\n",
             "meas tran sense_fall when sense=$&sense_end fall=1 td=90n\n",
             measure("hold_discharge", "sense_fall - hold_at", "_s"),
             f"let sample_at = entry_at + {ENTRY_LEVEL_S}\n",
             "meas tran entry_level find v(xdut.xcore.xreg.cmp) at=$&sample_at\n",
             'echo "entry_level_v = $&entry_level"\n']
    for index, time in enumerate(RECOVERY_S):
        lines += [f"let sample_at = entry_at + {time}\n",
                  f"meas tran zero_{index} find v(xdut.xcore.xreg.cmp) at=$&sample_at\n",
                  f'echo "zero_{index}_v = $&zero_{index}"\n']
    lines.append(cal_transfer_lines("entry", (0, 0), fingers, vdd, slope))
    return "".join(lines)


def decision_names(name):
    return (f"{name}_level_v", f"{name}_first_s", f"{name}_second_s", f"{name}_check_offset_v", f"{name}_threshold_v",
            *(transfer_names(name) if name.endswith("outer") else ()))


def decision_control(name, side, values, raw, vos_change, fingers, vdd):
    """One side's decision at a bench offset: the offset at the first near code, and for the outer
    decision the output in calibration about the balance there, then two steps from the far code's level in calibration to the
    two near codes, each timed from the step to the detector's flip."""
    far, first, second = decision_codes(values, side, raw)
    offset = "v(xdut.xcore.kh) - v(xdut.xcore.vdim)"
    flip = "fall" if SIDES[side] > 0 else "rise"
    lines = [offset_lines(fingers, vos_change), setting_lines((first, 0), vdd),
             switch_lines((first, 0), (first, 0), vdd, 0, cal=False), CHECKED_OP,
             measure(f"{name}_check_offset", offset, "_v")]
    if name.endswith("outer"):
        lines.append(cal_transfer_lines(name, (first, 0), fingers, vdd, raw_slope(values), f"{name}_check_offset"))
    for index, near in enumerate((first, second)):
        label = f"{name}_{('first', 'second')[index]}"
        lines += [switch_lines((far, 0), (near, 0), vdd, SWITCH_AT_S),
                  f"tran 100n {DECISION_STOP_S:.3g} 0 100n\n",
                  f"meas tran {label}_flip when v(xdut.det)={vdd / 2} {flip}=last "
                  f"td={SWITCH_AT_S + EDGE_S:.3g}\n",
                  measure(label, f"{label}_flip - {SWITCH_AT_S + EDGE_S / 2:.4g}", "_s")]
        if index == 0:
            # the output where the detector flips is the detector's threshold
            lines.append(f"meas tran {name}_level find v(xdut.xcore.xreg.cmp) at=0\n"
                         f'echo "{name}_level_v = $&{name}_level"\n'
                         f"meas tran {name}_threshold find v(xdut.xcore.xreg.cmp) at=$&{label}_flip\n"
                         f'echo "{name}_threshold_v = $&{name}_threshold"\n')
    return "".join(lines), (far, first, second)


def channel_deck(header, netlist, folder, title, control, saves):
    """The whole channel with sources in the sequencer's place and a probe at the amplifier's joint
    to the sink gate, and a control block."""
    top = (ROOT / "spice/warlume.spice").read_text()
    joined = "xcore vdd vss pgnd cath vref vrefn pwm atest tst gate gate\n"
    if top.count(joined) != 1 or top.count(".ends warlume\n") != 1:
        raise BenchError("spice/warlume.spice no longer joins the amplifier's output to the sink gate in one line")
    # a source adds no mismatch draw, so the split netlist keeps the channel's part
    top = top.replace(joined, "xcore vdd vss pgnd cath vref vrefn pwm atest tst out gate\n")
    top = top.replace(".ends warlume\n", "vjoint gate out dc 0 ac 0\n.ends warlume\n")
    (folder / "warlume_joint.spice").write_text(top)
    body = (ROOT / "benches/model_channel.inc").read_text().replace("$ROOT", str(ROOT))
    plain = f".include {ROOT}/spice/warlume.spice\n"
    if body.count(plain) != 1:
        raise BenchError("benches/model_channel.inc no longer includes spice/warlume.spice in one line")
    body = body.replace(plain, f".include {folder / 'warlume_joint.spice'}\n")
    return f"""* {title}
.include {header}
.include {netlist}
.include {CELLS}
{body}
.control
set num_threads=1
save {' '.join(saves)}
{control}.endc
.end
"""


CAL_TRAN = "tran 50n 68u 0 100n\n"


def replace_once(text, old, new, count=1):
    if text.count(old) != count:
        raise BenchError(f"benches/cal.sp no longer holds {old.strip()!r} {count} times")
    return text.replace(old, new)


def cal_deck(header, netlist, forced=FULL_CODE, offset_text=""):
    """benches/cal.sp on the netlists of this corner and seed, with its forced code set and the bench
    offset's lines before its transient."""
    text = (ROOT / "benches/cal.sp").read_text().replace("$ROOT", str(ROOT))
    plain = ".param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0"
    bits = [int(forced < 0)] + [abs(forced) >> bit & 1 for bit in range(4, -1, -1)]
    text = replace_once(text, plain,
                        ".param " + " ".join(f"code_force{5 - index} = {bit}" for index, bit in enumerate(bits)))
    text = replace_once(text, CAL_TRAN, offset_text + CAL_TRAN)
    # the wave file is the cal bench's, not needed here
    text, removed = re.subn(r"\.control\n\* data file for the documents.*?\.endc\n", "", text, flags=re.S)
    if removed != 1:
        raise BenchError("benches/cal.sp no longer writes its wave file in one control block")
    body = text.splitlines()
    return "\n".join([body[0], f".include {header}", f".include {netlist}", f".include {CELLS}", *body[1:]]) + "\n"


def check_reach(low_mv, high_mv):
    """The sweep must span the trim range's least reach on both sides."""
    if min(-low_mv, high_mv) < SWEEP_REACH_MV:
        raise BenchError(f"sweep: the trim range reaches only {low_mv:.3g} to {high_mv:.3g} mV")


def worst(agreements):
    """The largest figure and the offset it belongs to."""
    if not agreements:
        raise BenchError("no agreement to judge")
    name = max(agreements, key=lambda key: agreements[key])
    return name, agreements[name]


def run_model(folder, parameter_file, mode, *arguments, log_name=None):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing (make model)")
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={parameter_file}", f"+mode={mode}", *arguments],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_name = log_name or f"model_{mode}"
    (folder / f"{log_name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(error|fatal)|FATAL", log, re.I | re.M):
        raise BenchError(f"the model failed, see {log_name}.log")
    return log


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))


def raw_slope(values):
    """The raw offset's change per volt of bench offset, between the two injected offsets."""
    slope = ((values["raw_offset_plus13_v"] - values["raw_offset_minus13_v"])
             / (injected(values, "plus13") - injected(values, "minus13")))
    if slope <= 0:
        raise BenchError("the bench offset does not move the raw offset")
    return slope


def inner_offset(values, side):
    """The bench offset that moves the raw offset to INNER_STEPS steps on the far side of a search on
    that side."""
    step = values["step_up0_v"] if side == "up" else -values["step_down0_v"]
    return (-SIDES[side] * INNER_STEPS * step - values["raw_offset_v"]) / raw_slope(values)


def pair_fingers(netlist):
    """The input pair's inp-side fingers, which take the bench offset."""
    text = pathlib.Path(netlist).read_text()
    fingers = input_fingers(text, "inp")
    if not fingers or len(fingers) != len(input_fingers(text, "ing")):
        raise BenchError("warlume_ea: the input pair's fingers are not found on both sides")
    return fingers


def decision_offsets(values):
    """Each decision's side, the name of its raw offset and its bench offset: the inner ones at a
    small bench offset, whose raw offset is estimated here and measured in the run, the outer ones at
    the injected offset."""
    decisions = {}
    for side, outer in (("up", "minus13"), ("down", "plus13")):
        vos = inner_offset(values, side)
        values[f"raw_offset_{side}_inner_v"] = values["raw_offset_v"] + vos * raw_slope(values)
        decisions[f"{side}_inner"] = (side, f"raw_offset_{side}_inner_v", vos)
        decisions[f"{side}_outer"] = (side, f"raw_offset_{outer}_v", injected(values, outer))
    return decisions


def model_parameters(folder, header, netlist, vdd, fingers):
    """Every parameter of the model, from the two channel runs."""
    steps = figures(simulate(folder, "model_steps", channel_deck(header, netlist, folder, "channel model: trim steps",
                                                                step_control(vdd, fingers), STEP_SAVES)),
                    STEP_FIGURES)
    values = filter_parameters(steps)
    values.update(step_parameters(steps))
    for name in ("gate_v", "loop_bandwidth_hz", *(f"raw_offset_{name}_v" for name in INJECTED),
                 *(f"injected_{name}_v" for name in INJECTED)):
        values[name] = steps[name]

    decisions = decision_offsets(values)
    applied = -values["raw_offset_v"] / raw_slope(values)
    control, codes = [entry_control(vdd, fingers, applied, raw_slope(values))], {}
    for name, (side, raw, vos) in decisions.items():
        lines, codes[name] = decision_control(name, side, values, raw, vos - applied, fingers, vdd)
        control.append(lines)
        applied = vos
    names = [*ENTRY_FIGURES, *(figure for name in decisions for figure in decision_names(name))]
    entry = figures(simulate(folder, "model_entry", channel_deck(header, netlist, folder, "channel model: calibration",
                                                                "".join(control), ENTRY_SAVES)), names)

    # the inner decisions cross the threshold both ways, so the detector's own delay cancels
    values["detector_threshold_v"] = (entry["up_inner_threshold_v"] + entry["down_inner_threshold_v"]) / 2
    values["hold_discharge_s"] = entry["hold_discharge_s"]
    values["entry_level_v"] = entry["entry_level_v"]

    # the model's offset at each first near code is made the one measured there: the outer decisions
    # give each side's bow, and the inner ones their raw offsets
    for side in SIDES:
        name = f"{side}_outer"
        first = codes[name][1]
        bowless = trim_offset({**values, f"{side}_bow_v": 0.0}, first, 0, decisions[name][1])
        values[f"{side}_bow_v"] = (entry[f"{name}_check_offset_v"] - bowless) / (abs(first) / FULL_CODE) ** 3

    for side in SIDES:
        name = f"{side}_inner"
        raw = decisions[name][1]
        values[raw] += entry[f"{name}_check_offset_v"] - trim_offset(values, codes[name][1], 0, raw)

    # the output's own level is the static one at zero offset on the tangent at code 0, and each
    # setting's gain is its slope there; the entry at code 0, which decides upwards as the up side's
    # inner decision does, takes that decision's rate and dead time
    threshold = values["detector_threshold_v"]
    values["ea_gain"], crossing = cal_gain(entry, "entry", threshold)
    own = threshold - values["ea_gain"] * crossing
    for side in SIDES:
        values[f"{side}_outer_gain"] = cal_gain(entry, f"{side}_outer", threshold)[0]
    fits = decision_fits(entry, values, decisions, codes, own)
    values["integration_rate"], values["entry_delay_s"] = fits["up_inner"]
    recovered = recovery(entry, values["integration_rate"], values["entry_delay_s"], values["ea_gain"],
                         entry["up_inner_level_v"], entry["down_inner_level_v"])
    # the entry's last sample comes 2 us after it, before the output has quite settled
    recovered = [level + own - recovered[-1] for level in recovered]
    for index, level in enumerate(recovered):
        values[f"recovery{index}_v"] = level
        values[f"recovery{index}_s"] = RECOVERY_S[index]
    for name, (rate, delay) in decision_fits(entry, values, decisions, codes, own).items():
        values[f"{name}_code"] = abs(codes[name][1])
        values[f"{name}_level_v"] = entry[f"{name}_level_v"]
        values[f"{name}_rate"] = rate
        values[f"{name}_delay_s"] = delay
    return values


def decision_fits(entry, values, decisions, codes, own):
    """Each decision's rate and dead time, with the gain taken along the code to the side's outer one."""
    fits = {}
    for name, (side, raw, _) in decisions.items():
        _, first, second = codes[name]
        gain = values["ea_gain"] + (values[f"{side}_outer_gain"] - values["ea_gain"]) * abs(first) / abs(
            codes[f"{side}_outer"][1])
        offsets = (trim_offset(values, first, 0, raw), trim_offset(values, second, 0, raw))
        fits[name] = decision_fit(entry[f"{name}_level_v"], values["detector_threshold_v"], own, gain, offsets,
                                  (entry[f"{name}_first_s"], entry[f"{name}_second_s"]))
    return fits


def calibrations(folder, header, netlist, parameter_file, fingers, values):
    """The model's and the transistors' calibrations at the seed's own offset and at each injected
    one, each with its forced code."""
    results = {}
    for name, forced in FORCED_CODES.items():
        raw = "raw_offset_v" if name == "own" else f"raw_offset_{name}_v"
        offset_text = "" if name == "own" else offset_lines(fingers, injected(values, name))
        model = figures(run_model(folder, parameter_file, "cal", f"+forced={forced}", f"+raw={raw}",
                                  log_name=f"model_cal_{name}"),
                        ("residual_mv", "code", "forced_offset_mv"))
        transistor = figures(simulate(folder, f"cal_{name}", cal_deck(header, netlist, forced, offset_text)),
                             ("residual_signed_mv", "code", "raw_offset_mv"))
        results[name] = (model, transistor)
    return results


def main(mode):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    fingers = pair_fingers(netlist)
    values = model_parameters(folder, header, netlist, vdd, fingers)
    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameter_file, values)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if mode == "block":
        return 0

    residuals, codes, forced = {}, {}, {}
    for name, (model, transistor) in calibrations(folder, header, netlist, parameter_file, fingers, values).items():
        suffix = "" if name == "own" else f"_{name}"
        print(f"model_residual_mv{suffix} = {model['residual_mv']:.6g}")
        print(f"transistor_residual_mv{suffix} = {transistor['residual_signed_mv']:.6g}")
        print(f"model_code{suffix} = {model['code']:.0f}")
        print(f"transistor_code{suffix} = {transistor['code']:.0f}")
        # the cal bench reads its forced code's offset under the name raw_offset_mv
        print(f"model_forced_offset_mv{suffix} = {model['forced_offset_mv']:.6g}")
        print(f"transistor_forced_offset_mv{suffix} = {transistor['raw_offset_mv']:.6g}")
        residuals[name] = abs(model["residual_mv"] - transistor["residual_signed_mv"])
        codes[name] = abs(model["code"] - transistor["code"])
        forced[name] = abs(model["forced_offset_mv"] - transistor["raw_offset_mv"])
        print(f"offset_agreement_{name}_mv = {residuals[name]:.6g}")
        print(f"forced_agreement_{name}_mv = {forced[name]:.6g}")
    print(f"code_difference = {worst(codes)[1]:.0f}")
    print(f"offset_agreement_mv = {worst(residuals)[1]:.6g}")
    print(f"forced_agreement_mv = {worst(forced)[1]:.6g}")

    sweep = figures(run_model(folder, parameter_file, "sweep", f"+points={SWEEP_POINTS}"),
                    ("residual_mv", "worst_raw_offset_mv", "sweep_low_mv", "sweep_high_mv"))
    check_reach(sweep["sweep_low_mv"], sweep["sweep_high_mv"])
    print(f"sweep_residual_mv = {sweep['residual_mv']:.6g}")
    print(f"sweep_worst_raw_offset_mv = {sweep['worst_raw_offset_mv']:.6g}")
    print(f"sweep_low_mv = {sweep['sweep_low_mv']:.6g}")
    print(f"sweep_high_mv = {sweep['sweep_high_mv']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "agreement"))
    except (BenchError, KeyError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
