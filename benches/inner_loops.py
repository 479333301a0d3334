#!/usr/bin/env python3
"""Phase margin of each local loop of warlume_ea, with the regulation loop closed.

Each loop is broken at the gate of the device it regulates, found by its drain and source nets,
so that the same cut lands in the schematic and in the extracted netlist.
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

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class NetlistError(Exception):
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


def cut(netlist, cell, loops=LOOPS):
    """The cell's netlist with each loop opened at its gate and a probe pair in each cut, and the opened nets."""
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
        opened_nets[name] = opened
        probes += [f"vloop_{name} {opened} {gate} dc 0 ac 0", f"iloop_{name} 0 {opened} dc 0 ac 0"]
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


def deck(header, netlist_path, vdim_ma, loops=LOOPS):
    return f"""* warlume_ea local loops at {vdim_ma} mA
.include {header}
.param iled_ma = {vdim_ma}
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


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    current = os.environ.get("SIGNOFF_ILED_MA", "20")

    opened_text, opened_nets = cut(netlist, "warlume_ea")
    opened = folder / "warlume_ea_opened.spice"
    opened.write_text(opened_text)
    text = deck(header, opened, current) + control("xreg.xea", opened_nets)
    run = folder / "inner_loops.sp"
    run.write_text(text + ".end\n")
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "inner_loops.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        print("inner_loops: ngspice failed, see inner_loops.log", file=sys.stderr)
        return 1
    led = [float(match.group(2)) for match in map(FIGURE.match, log.splitlines())
           if match and match.group(1) == "led_ma"]
    print(f"led_ma = {led[-1]:.6g}" if led else "led_ma = nan")
    for key, value in margins(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
