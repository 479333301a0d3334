#!/usr/bin/env python3
"""Command bench of the channel model at one corner and seed.

block: the block runs alone, printing the model's parameters
agreement: block runs, the model's calibration and the transistor calibration (benches/cal.sp),
then the model's calibration over raw offsets across the whole trim range

The trim steps, the loop's bandwidth and the calibration entry are run on the whole channel's
netlist with sources in the sequencer's place (benches/model_sequencer.spice), because mismatch is
drawn in the order of the instances, so only the same netlist gives the amplifier the mismatch that
it has in the transistor calibration. The loaded gain and the filter come from the parts alone.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
MODEL = ROOT / "build/model/warlume_model_cal_tb.vvp"
SWEEP_POINTS = 401

# the least reach of the trim range on either side (the plan's, row trim_range), below which a sweep
# would judge a dead or shrunken dac over a range too small to fail
SWEEP_REACH_MV = 14.0

# the cal bench's forced code in the model bench: full scale, where every bit's measured step counts
FORCED_CODE = 31

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

PART_FIGURES = (
    "filter_ref_v", "filter_mid_offset_v", "filter_vdim_offset_v", "ea_gain",
    "filter_hm_re", "filter_hm_im", "filter_hv_re", "filter_hv_im",
    "filter_current_re", "filter_current_im", "filter_frequency_hz",
)

# trim settings of the step run, each a signed code and a half cell up (+1), down (-1) or off (0)
STEP_SETTINGS = {
    "code0": (0, 0),
    **{f"up{bit}": (1 << bit, 0) for bit in range(5)},
    **{f"down{bit}": (-(1 << bit), 0) for bit in range(5)},
    "half_up": (0, 1),
    "half_down": (0, -1),
}
STEP_FIGURES = (*(f"offset_{label}_v" for label in STEP_SETTINGS), "gate_v", "loop_bandwidth_hz")
# the output after an entry at code 0 (the raw offset), at these times after the entry; the
# sign decision and the first judged sample fall 1 and 2 us after it
RECOVERY_S = (0.3e-6, 0.6e-6, 1.0e-6, 2.0e-6)
RECOVERY_DRIVEN_V = 0.3
ENTRY_FIGURES = ("cmp_high_v", "cmp_low_v", "first_offset_v", "first_early_v", "first_late_v", "second_offset_v",
                 "second_early_v", "second_late_v", "detector_threshold_v", "zero_offset_v", "fall_time_s",
                 *(f"zero_{index}_v" for index in range(len(RECOVERY_S))))
SEQUENCER = "v.xdut.xseq"

# the entry is timed at two small positive offsets, which ramp the output up from where the
# entry left it; the entry's own recovery is over within about half a microsecond
DECISION_STEP_V = 0.5e-3

# the fall from the high level is timed after a step to about -0.3 mV, between these drops
FALL_TARGET_V = 0.3e-3
FALL_AT_S = 200e-9
FALL_UPPER_V = 0.05
FALL_LOWER_V = 0.45
RAMP_EARLY_S = 0.3e-6
RAMP_LATE_S = 0.6e-6

# the gate falls within a few hundred ns of hold (sink gate, 8 pF, pulled down by the hold device)
HOLD_DISCHARGE_S = 100e-9


class BenchError(Exception):
    pass


def figures(log, names):
    """The last value printed under each name; every name must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} reads {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"not finite: {', '.join(bad)}")
    return found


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


def part_parameters(block):
    """Filter sections and leakage, and the loaded gain, from the part runs."""
    frequency = block["filter_frequency_hz"]
    hm = complex(block["filter_hm_re"], block["filter_hm_im"])
    hv = complex(block["filter_hv_re"], block["filter_hv_im"])
    admittance = complex(block["filter_current_re"], block["filter_current_im"])
    r1, c1, r2, c2 = filter_sections(frequency, hm, hv, admittance)

    # leakage into each node from the offsets it leaves with pwm high
    leak_vdim = block["filter_vdim_offset_v"] / r2
    leak_mid = block["filter_mid_offset_v"] / r1 - leak_vdim
    return {
        "vref_v": block["filter_ref_v"],
        "filter_r1_ohm": r1, "filter_c1_f": c1, "filter_r2_ohm": r2, "filter_c2_f": c2,
        "filter_leak_mid_a": leak_mid, "filter_leak_vdim_a": leak_vdim,
        "ea_gain": block["ea_gain"], "hold_discharge_s": HOLD_DISCHARGE_S,
    }


def trim_offset(values, code, half):
    """The model's offset at a signed code, with the half cell up (+1), down (-1) or off (0)."""
    side = "down" if code < 0 else "up"
    offset = values["raw_offset_v"]
    offset += sum(values[f"step_{side}{bit}_v"] for bit in range(5) if abs(code) >> bit & 1)
    if half:
        offset += values["half_up_v" if half > 0 else "half_down_v"]
    return offset


def settings_near(values, target):
    """Every code and half-cell setting, by its model offset's distance from the target."""
    settings = [(code, half) for code in range(-31, 32) for half in (-1, 0, 1)]
    return sorted(settings, key=lambda setting: abs(trim_offset(values, *setting) - target))


def entry_settings(values):
    """The least offset at or above zero, and the next one up by more than 0.6 of a half step."""
    above = sorted((trim_offset(values, *setting), setting) for setting in settings_near(values, 0)
                   if trim_offset(values, *setting) >= 0)
    if not above:
        raise BenchError("entry: no setting reaches a positive offset")
    first = above[0]
    second = next((item for item in above if item[0] > first[0] + 0.6 * values["half_up_v"]), None)
    if second is None:
        raise BenchError("entry: no second setting above the first")
    return first[1], second[1]


def ramp(entry):
    """Output slew per volt of input and the dead time after the entry, from the difference of
    the two entries at two times, and the level that the entry leaves, from the slower entry."""
    first, second = entry["first_offset_v"], entry["second_offset_v"]
    if not 0 <= first < second:
        raise BenchError("entry: the two entries are not at rising offsets")
    for name in ("first_early_v", "second_early_v", "first_late_v", "second_late_v"):
        if entry[name] > entry["cmp_high_v"] - 0.05:
            raise BenchError(f"entry: {name} reached the output's high level")
    early = entry["second_early_v"] - entry["first_early_v"]
    late = entry["second_late_v"] - entry["first_late_v"]
    rate = (late - early) / ((second - first) * (RAMP_LATE_S - RAMP_EARLY_S))
    if rate <= 0 or early < 0:
        raise BenchError("entry: the output does not ramp with the offset")
    delay = RAMP_EARLY_S - early / (rate * (second - first))
    level = entry["first_late_v"] - rate * first * (RAMP_LATE_S - delay)
    return rate, delay, level


def fall_rate(fall_time, offset):
    """Output slew per volt of input on the way down, from the timed fall at a negative offset."""
    if offset >= 0 or fall_time <= 0:
        raise BenchError("fall: no fall at a negative offset")
    return (FALL_LOWER_V - FALL_UPPER_V) / (fall_time * -offset)


def recovery(entry, rate, delay, level):
    """The output's own recovery after the entry, apart from the part that the offset drives: the
    entry at code 0 less rate x offset x time. It is taken where that entry stays clear of the
    high level and, at a negative offset, where the offset moves it by less than
    RECOVERY_DRIVEN_V, because the low level then cuts it off. Elsewhere the level that the
    ramp leaves is held."""
    offset = entry["zero_offset_v"]
    samples = [entry[f"zero_{index}_v"] for index in range(len(RECOVERY_S))]
    driven = abs(rate * offset * (RECOVERY_S[-1] - delay))
    clear = max(samples) < entry["cmp_high_v"] - 0.05 and (offset >= 0 or driven < RECOVERY_DRIVEN_V)
    if not clear:
        return [level] * len(RECOVERY_S)
    return [sample - rate * offset * max(0.0, time - delay) for sample, time in zip(samples, RECOVERY_S)]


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


def switch_lines(old, new, vdd, at_s):
    """alter lines that move the code sources from one setting to another during a transient."""
    before, after = setting_levels(old, cal=True), setting_levels(new, cal=True)
    return "".join(f"alter @{SEQUENCER}.{source}[pulse] = [ {vdd if before[source] else 0} {vdd if after[source] else 0}"
                   f" {at_s:.3g} 5n 5n 20u 40u ]\n" for source in before if before[source] != after[source])


def step_control(vdd):
    """Each trim setting by operating points, then the closed-loop bandwidth at code 0."""
    lines = []
    for label, setting in STEP_SETTINGS.items():
        lines += [setting_lines(setting, vdd), "op\n",
                  "let offset = v(xdut.xcore.kh) - v(xdut.xcore.vdim)\n",
                  f'echo "offset_{label}_v = $&offset"\n']
    lines += [setting_lines((0, 0), vdd), "op\n",
              "let gate_v = v(xdut.gate)\n",
              'echo "gate_v = $&gate_v"\n',
              # closed-loop bandwidth from the rise time of kh after one trim step
              f"alter @{SEQUENCER}.vmag0[pulse] = [ 0 {vdd} 100n 5n 5n 10u 20u ]\n",
              "tran 2n 1.6u 0 2n\n",
              "meas tran kh_start find v(xdut.xcore.kh) at=90n\n",
              "meas tran kh_end avg v(xdut.xcore.kh) from=1.4u to=1.6u\n",
              "let kh_low = kh_start + 0.1 * (kh_end - kh_start)\n",
              "let kh_high = kh_start + 0.9 * (kh_end - kh_start)\n",
              "meas tran rise_low when v(xdut.xcore.kh)=$&kh_low rise=1\n",
              "meas tran rise_high when v(xdut.xcore.kh)=$&kh_high rise=1\n",
              "let loop_bandwidth_hz = 0.35 / (rise_high - rise_low)\n",
              'echo "loop_bandwidth_hz = $&loop_bandwidth_hz"\n',
              f"alter @{SEQUENCER}.vmag0[pulse] = [ 0 0 100n 5n 5n 10u 20u ]\n"]
    return "".join(lines)


def entry_control(values, vdd):
    """The output's levels in calibration at a step either way, then two timed entries from
    regulation, the second long enough for the detector to flip."""
    first, second = entry_settings(values)
    lines = []
    for name, target in (("cmp_high_v", DECISION_STEP_V), ("cmp_low_v", -DECISION_STEP_V)):
        lines += [setting_lines(settings_near(values, target)[0], vdd, cal=True), "op\n",
                  f"let level = v(xdut.xcore.xreg.cmp)\n", f'echo "{name} = $&level"\n']
    lines += [setting_lines((0, 0), vdd), "op\n",
              "let offset = v(xdut.xcore.kh) - v(xdut.xcore.vdim)\n",
              'echo "zero_offset_v = $&offset"\n',
              f"alter @{SEQUENCER}.vcal[pulse] = [ 0 {vdd} 100n 5n 5n 10u 20u ]\n",
              f"alter @{SEQUENCER}.vhold[pulse] = [ 0 {vdd} 100n 5n 5n 10u 20u ]\n",
              f"tran 2n {RECOVERY_S[-1] + 0.2e-6:.3g} 0 2n\n",
              f"meas tran entry_at when v(xdut.xcore.xreg.cal)={vdd / 2} rise=1\n"]
    for index, time in enumerate(RECOVERY_S):
        lines += [f"let sample_at = entry_at + {time}\n",
                  "meas tran sample find v(xdut.xcore.xreg.cmp) at=$&sample_at\n",
                  f'echo "zero_{index}_v = $&sample"\n']
    for name, setting, stop in (("first", first, 0.8e-6), ("second", second, 1.6e-6)):
        lines += [setting_lines(setting, vdd), "op\n",
                  "let offset = v(xdut.xcore.kh) - v(xdut.xcore.vdim)\n",
                  f'echo "{name}_offset_v = $&offset"\n',
                  f"alter @{SEQUENCER}.vcal[pulse] = [ 0 {vdd} 100n 5n 5n 10u 20u ]\n",
                  f"alter @{SEQUENCER}.vhold[pulse] = [ 0 {vdd} 100n 5n 5n 10u 20u ]\n",
                  f"tran 2n {stop:.3g} 0 2n\n",
                  f"meas tran entry_at when v(xdut.xcore.xreg.cal)={vdd / 2} rise=1\n",
                  f"let early_at = entry_at + {RAMP_EARLY_S}\n",
                  f"let late_at = entry_at + {RAMP_LATE_S}\n",
                  "meas tran early find v(xdut.xcore.xreg.cmp) at=$&early_at\n",
                  "meas tran late find v(xdut.xcore.xreg.cmp) at=$&late_at\n",
                  f'echo "{name}_early_v = $&early"\n',
                  f'echo "{name}_late_v = $&late"\n']
    # the entry kicks the output below the threshold, so the detector's fall after the kick
    # marks the output crossing it on its way up
    lines += ["let kick_over = entry_at + 200n\n",
              f"meas tran flip_at when v(xdut.det)={vdd / 2} fall=1 td=$&kick_over\n",
              "meas tran threshold find v(xdut.xcore.xreg.cmp) at=$&flip_at\n",
              'echo "detector_threshold_v = $&threshold"\n']

    # the output's fall from its high level after a step to a small negative offset, last,
    # because the code sources keep their pulses
    high, fall = settings_near(values, DECISION_STEP_V)[0], settings_near(values, -FALL_TARGET_V)[0]
    lines += [setting_lines(high, vdd, cal=True),
              f"alter @{SEQUENCER}.vcal[pulse] = [ {vdd} {vdd} 0 5n 5n 10u 20u ]\n",
              f"alter @{SEQUENCER}.vhold[pulse] = [ {vdd} {vdd} 0 5n 5n 10u 20u ]\n",
              switch_lines(high, fall, vdd, FALL_AT_S),
              "tran 2n 3u 0 2n\n",
              "meas tran fall_start find v(xdut.xcore.xreg.cmp) at=150n\n",
              f"let fall_upper = fall_start - {FALL_UPPER_V}\n",
              f"let fall_lower = fall_start - {FALL_LOWER_V}\n",
              "meas tran fall_upper_at when v(xdut.xcore.xreg.cmp)=$&fall_upper fall=1\n",
              "meas tran fall_lower_at when v(xdut.xcore.xreg.cmp)=$&fall_lower fall=1\n",
              "let fall_time = fall_lower_at - fall_upper_at\n",
              'echo "fall_time_s = $&fall_time"\n']
    return "".join(lines)


def channel_deck(header, netlist, title, control):
    """The whole channel with sources in the sequencer's place, and a control block."""
    body = (ROOT / "benches/model_channel.inc").read_text().replace("$ROOT", str(ROOT))
    return f"""* {title}
.include {header}
.include {netlist}
.include {CELLS}
{body}
.control
set num_threads=1
save all
{control}.endc
.end
"""


def part_deck(header, netlist):
    return f"""* channel model: part runs
.include {header}
.include {netlist}
.include {CELLS}
.include {ROOT}/spice/warlume.spice
.param code = 0
.param vdim_volts = 0.2
.param r_led = 5
.include {ROOT}/benches/regulator_rig.inc
.include {ROOT}/benches/model_parts.inc
{(ROOT / "benches/model_parts.ctl").read_text()}.end
"""


def cal_deck(header, netlist, forced=FORCED_CODE):
    """benches/cal.sp on the netlists of this corner and seed, with its forced code set to a full-scale one."""
    text = (ROOT / "benches/cal.sp").read_text().replace("$ROOT", str(ROOT))
    plain = ".param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0"
    if text.count(plain) != 1:
        raise BenchError("benches/cal.sp no longer sets its forced code in one line")
    bits = [int(forced < 0)] + [abs(forced) >> bit & 1 for bit in range(4, -1, -1)]
    text = text.replace(plain, ".param " + " ".join(f"code_force{5 - index} = {bit}" for index, bit in enumerate(bits)))
    body = text.splitlines()
    return "\n".join([body[0], f".include {header}", f".include {netlist}", f".include {CELLS}", *body[1:]]) + "\n"


def spice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def check_reach(low_mv, high_mv):
    """The sweep must span the trim range's least reach on both sides."""
    if min(-low_mv, high_mv) < SWEEP_REACH_MV:
        raise BenchError(f"sweep: the trim range reaches only {low_mv:.3g} to {high_mv:.3g} mV")


def run_model(folder, parameter_file, mode, *arguments):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing (make model)")
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={parameter_file}", f"+mode={mode}", *arguments],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"model_{mode}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(error|fatal)|FATAL", log, re.I | re.M):
        raise BenchError(f"the model failed, see model_{mode}.log")
    return log


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))


def model_parameters(folder, header, netlist, vdd):
    """Every parameter of the model, from the part runs and the two channel runs."""
    values = part_parameters(figures(spice(folder, "model_parts", part_deck(header, netlist)), PART_FIGURES))

    steps = figures(spice(folder, "model_steps", channel_deck(header, netlist, "channel model: trim steps",
                                                             step_control(vdd))), STEP_FIGURES)
    values.update(step_parameters(steps))
    values["gate_v"] = steps["gate_v"]
    values["loop_bandwidth_hz"] = steps["loop_bandwidth_hz"]

    entry = figures(spice(folder, "model_entry", channel_deck(header, netlist, "channel model: calibration entry",
                                                             entry_control(values, vdd))), ENTRY_FIGURES)
    values["integration_rate"], values["entry_delay_s"], values["entry_level_v"] = ramp(entry)
    for index, level in enumerate(recovery(entry, values["integration_rate"], values["entry_delay_s"],
                                           values["entry_level_v"])):
        values[f"recovery{index}_v"] = level
        values[f"recovery{index}_s"] = RECOVERY_S[index]
    for name in ("cmp_high_v", "cmp_low_v", "detector_threshold_v"):
        values[name] = entry[name]
    values["fall_rate"] = fall_rate(entry["fall_time_s"], trim_offset(values, *settings_near(values, -FALL_TARGET_V)[0]))
    return values


def main(mode):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    values = model_parameters(folder, header, netlist, vdd)
    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameter_file, values)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if mode == "block":
        return 0

    model = figures(run_model(folder, parameter_file, "cal", f"+forced={FORCED_CODE}"),
                    ("residual_mv", "code", "cal_time_us", "forced_offset_mv"))
    transistor = figures(spice(folder, "cal", cal_deck(header, netlist)),
                         ("residual_signed_mv", "code", "raw_offset_mv"))
    print(f"model_residual_mv = {model['residual_mv']:.6g}")
    print(f"transistor_residual_mv = {transistor['residual_signed_mv']:.6g}")
    # the cal bench reads its forced code's offset under the name raw_offset_mv
    print(f"model_forced_offset_mv = {model['forced_offset_mv']:.6g}")
    print(f"transistor_forced_offset_mv = {transistor['raw_offset_mv']:.6g}")
    print(f"forced_agreement_mv = {abs(model['forced_offset_mv'] - transistor['raw_offset_mv']):.6g}")
    print(f"model_code = {model['code']:.0f}")
    print(f"transistor_code = {transistor['code']:.0f}")
    print(f"code_difference = {abs(model['code'] - transistor['code']):.0f}")
    print(f"offset_agreement_mv = {abs(model['residual_mv'] - transistor['residual_signed_mv']):.6g}")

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
