#!/usr/bin/env python3
"""Phase margin of each local loop of warlume_ea, in regulation or in calibration.

Each loop is broken at the gate of the device it regulates, found by its drain and source nets,
so that the same cut lands in the schematic and in the extracted netlist.

In calibration (SIGNOFF_CAL=1) the pass switch is open and the inputs are joined, so the
amplifier's own offset would drive cmp to a clamp. A bench offset, a dc source in series with the
gates of the input device on ing, holds cmp at the detector's threshold instead, where the
calibration's flip happens. It stands for the offset that the trim code leaves. No loop runs
through that gate, and the source has no ac value and no impedance, so every ac run sees the drawn
loops at that operating point and nothing else. The threshold comes from the same circuit with cmp
forced, searched until det sits at the sequencer's input threshold (half the supply), so under
mismatch it is the detector's own draw.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# loop name, and the drain and source nets of the device whose gate closes it
LOOPS = (
    ("booster_left", ("pm", "fl")),
    ("booster_right", ("cmp", "fr")),
    ("booster_output", ("cmp", "tr")),
    ("dac_reference", ("dg", "vr")),
)

# drain and source nets of the input device on ing, where the calibration's bench offset goes
OFFSET_DEVICE = ("cs", "fr")
OFFSET_SPAN_V = 0.04
HOLD_LIMIT_MV = 2.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


class NetlistError(BenchError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mos(words):
    return len(words) >= 6 and words[0][0] in "XxMm" and re.search(r"[np]fet", words[5], re.I)


def open_gate(lines, start, end, name, drain, source):
    """Moves the gate of every device between drain and source to a new net; returns (gate, new net)."""
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if is_mos(words) and {words[1].lower(), words[3].lower()} == {drain, source}:
            found.append(index)
    if not found:
        raise NetlistError(f"{name}: no device between {drain} and {source}")
    gates = {lines[index].split()[2] for index in found}
    if len(gates) != 1:
        raise NetlistError(f"{name}: the devices between {drain} and {source} have gates {sorted(gates)}")
    gate = gates.pop()
    opened = f"{gate}_{name}"
    for index in found:
        words = lines[index].split()
        words[2] = opened
        lines[index] = " ".join(words)
    return gate, opened


def cut(netlist, cell, loops=LOOPS, offset=None):
    """The cell's netlist with each loop opened at its gate and a probe pair in each cut, and the opened nets.

    With offset (drain and source nets), that device's gate is fed through the dc source voffset.
    """
    lines = logical_lines(netlist)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise NetlistError(f"no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} has no .ends")

    probes, opened_nets = [], {}
    for name, (drain, source) in loops:
        gate, opened = open_gate(lines, start, end, name, drain, source)
        opened_nets[name] = opened
        probes += [f"vloop_{name} {opened} {gate} dc 0 ac 0", f"iloop_{name} 0 {opened} dc 0 ac 0"]
    if offset:
        gate, opened = open_gate(lines, start, end, "offset", *offset)
        probes.append(f"voffset {opened} {gate} dc 0")
    lines[end:end] = probes
    return "\n".join(lines) + "\n", opened_nets


def control(instance, opened_nets):
    """The ac runs, two injections a loop, each followed by the shared Tian fragment."""
    blocks = []
    for name, net in opened_nets.items():
        source = f"v.{instance}.vloop_{name}"
        current = f"i.{instance}.iloop_{name}"
        node = f"{instance}.{net}"
        blocks.append(f""".control
alter @{source}[acmag] = 1
alter @{current}[acmag] = 0
ac dec 20 10 10g
set first_plot = $curplot
alter @{source}[acmag] = 0
alter @{current}[acmag] = 1
ac dec 20 10 10g
alter @{current}[acmag] = 0
let v_first = {{$first_plot}}.v({node})
let i_first = {{$first_plot}}.i({source})
let v_second = v({node})
let i_second = i({source})
echo "loop = {name}"
.endc
.include {ROOT}/benches/tian.ctl
""")
    return "".join(blocks)


def circuit(header, netlist_path, iled_ma):
    """Regulator on the rig at trim code 0, the dimming level at the named current times 10 ohm."""
    return f""".include {header}
.param iled_ma = {iled_ma}
.param code = 0
.param vdim_volts = {{iled_ma * 0.01}}
.param r_led = 5
.csparam iled_ma = {{iled_ma}}
.csparam vdim_volts = {{vdim_volts}}
.include {netlist_path}
.include {ROOT}/build/xschem/warlume_bias.spice
.include {ROOT}/build/xschem/warlume_sink.spice
.include {ROOT}/build/xschem/warlume_rsense.spice
.include {CELLS}
.include {ROOT}/spice/warlume.spice
.include {ROOT}/benches/regulator_rig.inc
vjoin out gate 0
"""


def deck(header, netlist_path, vdim_ma, loops=LOOPS):
    return f"""* warlume_ea local loops at {vdim_ma} mA
{circuit(header, netlist_path, vdim_ma)}
.control
set num_threads=1
* sense resistance from a first point at full scale, where the loop regulates at any trim code
alter vdimsrc dc = 0.2
op
let sense_ohms = (v(kh) - v(vrefn)) / (-i(vled))
set sense_value = "$&sense_ohms"

* dimming level then corrected three times by the current error times that resistance, so that the
* sink carries the named current whatever offset the trim code adds
let vdim_next = vdim_volts
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let vdim_next = $vdim_value + (iled_ma / 1000 + i(vled)) * $sense_value
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let vdim_next = $vdim_value + (iled_ma / 1000 + i(vled)) * $sense_value
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let vdim_next = $vdim_value + (iled_ma / 1000 + i(vled)) * $sense_value
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let led_ma = -i(vled) * 1000
echo "led_ma = $&led_ma"
if abs(led_ma - iled_ma) gt 0.05 * iled_ma
  echo "Error: led current off its named value"
end
.endc
"""


CALIBRATION_STATE = """* calibration state: pass switch open, inputs joined, detector on, sink gate held off
alter vcal dc = supply
alter vhold dc = supply
"""


def hold_control(source, node, level, low, high):
    """The search for the value of source, between low and high, that holds node at level."""
    return f""".control
set num_threads=1
{CALIBRATION_STATE}setplot const
set hold_source = {source}
set hold_node = {node}
let hold_level = {level}
let source_low = {low}
let source_high = {high}
.endc
.include {ROOT}/benches/hold_search.ctl
"""


def threshold_deck(header, netlist_path, iled_ma):
    """cmp forced by vforce until det sits at the sequencer's input threshold, half the supply."""
    return f"""* warlume detector threshold in calibration at {iled_ma} mA dimming level
{circuit(header, netlist_path, iled_ma)}.csparam supply = {{vdd}}
vforce xreg.cmp 0 dc 0

{hold_control("vforce", "det", "supply / 2", "0", "supply")}"""


def calibration_deck(header, netlist_path, iled_ma, threshold):
    """cmp held at the detector's threshold by the bench offset voffset."""
    return f"""* warlume_ea local loops in calibration at {iled_ma} mA dimming level
{circuit(header, netlist_path, iled_ma)}.csparam supply = {{vdd}}

{hold_control("v.xreg.xea.voffset", "xreg.cmp", f"{threshold:.9g}", -OFFSET_SPAN_V, OFFSET_SPAN_V)}"""


def figure(log, name):
    """The last value printed under name; missing or unreadable fails."""
    found = [match.group(2) for match in map(FIGURE.match, log.splitlines()) if match and match.group(1) == name]
    if not found:
        raise BenchError(f"{name} not printed")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} reads {found[-1]!r}") from None


def held(log, limit_mv=HOLD_LIMIT_MV):
    """The source value that the search found, once its node is within limit_mv of the level."""
    error_mv = figure(log, "hold_error_mv")
    if not abs(error_mv) <= limit_mv:
        raise BenchError(f"the held node sits {error_mv} mV from its level, more than {limit_mv} mV")
    return figure(log, "hold_source_v"), error_mv


def calibration(value):
    """SIGNOFF_CAL: 0 for regulation, 1 for calibration."""
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"cal reads {value!r}") from None
    if number not in (0, 1):
        raise BenchError(f"cal is {value}, neither 0 nor 1")
    return number == 1


def margins(log, loops=LOOPS):
    """Each loop's phase margin and crossover, in the order the runs printed them."""
    figures, current = {}, None
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.groups()
        if key == "loop":
            current = value
            continue
        if current is None or key not in ("phase_margin_deg", "crossover_hz"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise NetlistError(f"{current}: {key} reads {value!r}") from None
        figures[f"{current}_{'pm_deg' if key == 'phase_margin_deg' else 'crossover_hz'}"] = number
    missing = [f"{name}_pm_deg" for name, _ in loops if f"{name}_pm_deg" not in figures]
    if missing:
        raise NetlistError(f"not measured: {', '.join(missing)}")
    return figures


def simulate(folder, name, text):
    """Runs one deck in folder; ngspice's exit code or an error line fails."""
    run = folder / f"{name}.sp"
    run.write_text(text)
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    current = os.environ.get("SIGNOFF_ILED_MA", "20")
    in_calibration = calibration(os.environ.get("SIGNOFF_CAL", "0"))

    opened_text, opened_nets = cut(netlist, "warlume_ea", offset=OFFSET_DEVICE if in_calibration else None)
    opened = folder / "warlume_ea_opened.spice"
    opened.write_text(opened_text)
    loops = control("xreg.xea", opened_nets)

    if not in_calibration:
        log = simulate(folder, "inner_loops", deck(header, opened, current) + loops + ".end\n")
        led = [float(match.group(2)) for match in map(FIGURE.match, log.splitlines())
               if match and match.group(1) == "led_ma"]
        print(f"led_ma = {led[-1]:.6g}" if led else "led_ma = nan")
    else:
        threshold, _ = held(simulate(folder, "detector_threshold", threshold_deck(header, opened, current) + ".end\n"))
        log = simulate(folder, "inner_loops", calibration_deck(header, opened, current, threshold) + loops + ".end\n")
        offset, error_mv = held(log)
        print(f"detector_threshold_v = {threshold:.6g}")
        print(f"bench_offset_mv = {offset * 1000:.6g}")
        print(f"hold_error_mv = {error_mv:.6g}")
    for key, value in margins(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"inner_loops: {error}", file=sys.stderr)
        sys.exit(1)
