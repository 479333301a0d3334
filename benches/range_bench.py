#!/usr/bin/env python3
"""Command bench of the calibration across the trim range, at one corner, seed and bench offset.

The bench offset vos (SIGNOFF_VOS_MV) is added to the threshold of every finger of the input pair
on the inp side, on top of the finger's own mismatch draw, so it acts in calibration and in
regulation as the amplifier's own offset does. The fingers are found in the netlist that is
simulated. The run is benches/cal.sp, with a full-scale code forced after the raw offset is read,
which gives the mean step and so the code that the raw offset calls for.
"""
import math
import os
import pathlib
import re
import sys

from inner_loops import BenchError, logical_lines, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
AMPLIFIER = "xdut.xcore.xreg.xea"
FULL_CODE = 31

# the full-scale code is forced once the raw offset has been read, and read over the last 5 us
RAW_END_S = 68e-6
FULL_END_S = 78e-6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
DEVICE = re.compile(r"^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__pfet_\S+)", re.I)


def input_fingers(netlist, gate="inp"):
    """Instance and model of every pfet in warlume_ea whose gate is the given net."""
    inside, fingers = False, []
    for line in logical_lines(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "warlume_ea"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            match = DEVICE.match(line)
            if match and match.group(3) == gate:
                fingers.append(("x" + match.group(1).lower(), match.group(6)))
    return fingers


def offset_lines(fingers, vos_v):
    """Control lines that move each finger's own threshold shift so that kh settles vos above vdim:
    a more negative delvto makes the inp-side pfets weaker. vos is a number in volts, or the name of
    a control variable that holds one."""
    amount = f"{vos_v:.6g}" if isinstance(vos_v, (int, float)) else f"${vos_v}"
    lines = []
    for instance, model in fingers:
        device = f"@m.{AMPLIFIER}.{instance}.m{model}[delvto]".lower()
        lines += [f"let delvto_new = {device} - {amount}\n", f"alter {device} = $&delvto_new\n"]
    return "".join(lines)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"the cal bench or its rig no longer holds {old!r} exactly once")
    return text.replace(old, new)


def code_bits(code):
    return [int(code < 0)] + [abs(code) >> bit & 1 for bit in range(4, -1, -1)]


def range_deck(header, netlist, cal_text, fingers, vos_v, full_code):
    """benches/cal.sp with the bench offset, then the full-scale code forced after the raw offset."""
    text = cal_text.replace("$ROOT", str(ROOT))
    forced = " ".join(f"code_force{5 - index} = 0" for index in range(6))
    bits = " ".join(f"code_full{5 - index} = {bit}" for index, bit in enumerate(code_bits(full_code)))
    text = replace_once(text, f".param {forced}\n", f".param {forced}\n.param {bits}\n")
    text = replace_once(text, "tran 50n 68u 0 100n\n",
                        offset_lines(fingers, vos_v) + f"tran 50n {FULL_END_S * 1e6:.6g}u 0 100n\n")
    text = replace_once(text, "let t_read = 57u\n",
                        "let t_read = 57u\n"
                        f"meas tran full_avg avg v(xdut.xcore.kh) from={(FULL_END_S - 5e-6) * 1e6:.6g}u"
                        f" to={FULL_END_S * 1e6:.6g}u\n"
                        f"meas tran vdim_full_avg avg v(xdut.xcore.vdim) from={(FULL_END_S - 5e-6) * 1e6:.6g}u"
                        f" to={FULL_END_S * 1e6:.6g}u\n"
                        "let full_offset_mv = (full_avg - vdim_full_avg) * 1000\n"
                        'echo "full_offset_mv = $&full_offset_mv"\n'
                        "meas tran half_level find v(xdut.l_half) at=57u\n"
                        "meas tran hpol_level find v(xdut.l_hpol) at=57u\n"
                        "meas tran pol_level find v(xdut.l_pol) at=57u\n"
                        "let half_on = half_level gt logic_half\n"
                        "let half_with_code = (hpol_level gt logic_half) eq (pol_level gt logic_half)\n"
                        'echo "half_on = $&half_on"\n'
                        'echo "half_with_code = $&half_with_code"\n')
    # the forced code steps to full scale through the pins' own 50 ohm drivers, with 5 ns edges
    rig = (ROOT / "benches/channel_rig.inc").read_text()
    rig = replace_once(rig, ".include settled_start.inc\n", f".include {ROOT}/benches/settled_start.inc\n")
    for bit in range(6):
        rig = replace_once(rig, f"btc{bit} tc{bit}_d 0 v = {{code_force{bit}}} * v(vdd_s)\n",
                           f"btc{bit} tc{bit}_d 0 v = ({{code_force{bit}}} + ({{code_full{bit}}} - {{code_force{bit}}})"
                           f" * min(max((time - {RAW_END_S:.6g}) / 5n, 0), 1)) * v(vdd_s)\n")
    text = replace_once(text, f".include {ROOT}/benches/channel_rig.inc\n", rig)
    # the wave file is the cal bench's, not needed here
    text = re.sub(r"\.control\n\* data file for the documents.*?\.endc\n", "", text, flags=re.S)
    text = replace_once(text, " v(code1) v(code0)\n", " v(code1) v(code0) v(xdut.l_half) v(xdut.l_hpol) v(xdut.l_pol)\n")
    lines = text.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {CELLS}", *lines[1:]]) + "\n"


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


def expected_code(raw_mv, full_mv, full_code):
    """The first code whose step cancels the raw offset, at the mean step of the full-scale code.
    The sign of a code is against the offset that it cancels."""
    step = (raw_mv - full_mv) / -full_code
    if step <= 0:
        raise BenchError(f"the full-scale code moves the offset the wrong way ({raw_mv:.4g} to {full_mv:.4g} mV)")
    magnitude = min(FULL_CODE, math.ceil(abs(raw_mv) / step))
    return (-magnitude if raw_mv > 0 else magnitude), step


def check_fingers(fingers, other):
    """The pair's two sides must both be found, finger for finger."""
    if not fingers or len(fingers) != len(other):
        raise BenchError(f"warlume_ea: {len(fingers)} pfets on inp against {len(other)} on ing")


def judge(found, full_code):
    """The code that the raw offset calls for, the held code's distance from it, and whether the
    half cell went the wrong way: against the held direction after a flip, with it when code 31
    never flipped."""
    expected, step = expected_code(found["raw_offset_mv"], found["full_offset_mv"], full_code)
    saturated = abs(found["raw_offset_mv"]) > FULL_CODE * step
    half_wrong = found["half_on"] < 0.5 or (found["half_with_code"] > 0.5) != saturated
    return expected, step, abs(found["code"] - expected), int(half_wrong)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vos_mv = float(os.environ["SIGNOFF_VOS_MV"])

    netlist = netlist_path.read_text()
    fingers = input_fingers(netlist, "inp")
    other = input_fingers(netlist, "ing")
    check_fingers(fingers, other)

    # the full-scale code is taken against the bench offset's sign, the side the search will count
    full_code = -FULL_CODE if vos_mv > 0 else FULL_CODE
    log = simulate(folder, "range", range_deck(header, netlist_path, (ROOT / "benches/cal.sp").read_text(),
                                               fingers, vos_mv * 1e-3, full_code))

    found = figures(log, ("residual_offset_mv", "residual_signed_mv", "raw_offset_mv", "full_offset_mv",
                          "code", "cal_time_us", "overshoot_pct", "half_on", "half_with_code"))
    expected, step, code_error, half_wrong = judge(found, full_code)

    print(f"fingers = {len(fingers)}")
    for name in ("residual_offset_mv", "residual_signed_mv", "raw_offset_mv", "full_offset_mv", "cal_time_us",
                 "overshoot_pct"):
        print(f"{name} = {found[name]:.6g}")
    print(f"step_mv = {step:.6g}")
    print(f"code = {found['code']:.0f}")
    print(f"expected_code = {expected}")
    print(f"code_error = {code_error:.0f}")
    print(f"half_error = {half_wrong}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as error:
        print(f"range_bench: {error}", file=sys.stderr)
        sys.exit(1)
