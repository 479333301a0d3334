import pathlib
import re
import sys
import textwrap

VERSION = "v {xschem version=3.4.5 file_version=1.2}"
NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
CAP_VALUE = re.compile(r"^[0-9]+(\.[0-9]+)?[afpnu]$")

NFET_MODELS = {"nfet_01v8", "nfet_01v8_lvt", "nfet_03v3_nvt", "nfet_g5v0d10v5"}
PFET_MODELS = {"pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt", "pfet_g5v0d10v5"}
BODY_RESISTORS = {"res_high_po", "res_xhigh_po"}
PLAIN_RESISTORS = {"res_generic_po", "res_generic_m1", "res_generic_m2", "res_generic_m3",
                   "res_generic_m4", "res_generic_m5"}
MIM_MODELS = {"cap_mim_m3_1", "cap_mim_m3_2"}
DIODE_MODELS = {"diode_pw2nd_05v5", "diode_pw2nd_11v0", "diode_pd2nw_05v5", "diode_pd2nw_11v0",
                "model__parasitic__diode_ps2dn", "model__parasitic__diode_ps2nw",
                "model__parasitic__diode_pw2dn"}

# junction areas from the finger count, as in the kit's own templates
FET_AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" as="\'int((nf+2)/2) * W/nf * 0.29\'" '
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"')

# pin position on the symbol and the direction of its wire stub
NFET_PINS = {"D": (20, -30, 0, -1), "G": (-20, 0, -1, 0), "S": (20, 30, 0, 1), "B": (20, 0, 1, 0)}
PFET_PINS = {"D": (20, 30, 0, 1), "G": (-20, 0, -1, 0), "S": (20, -30, 0, -1), "B": (20, 0, 1, 0)}
RESISTOR_PINS = {"P": (0, -30, 0, -1), "M": (0, 30, 0, 1), "B": (-20, 0, -1, 0)}
CAP_PINS = {"c0": (0, -30, 0, -1), "c1": (0, 30, 0, 1)}
DIODE_PINS = {"d1": (0, -30, 0, -1), "d0": (0, 30, 0, 1)}
LOAD_PINS = {"p": (0, -10, 0, -1)}

STUB = 20
PIN_X = -400
FIRST_X = 40
PITCH = 280
ROW = 190
NOTE_LINE = 16
NOTE_Y = 75
GROUP_GAP = 60
DEVICE_NOTE_WIDTH = 44
GROUP_NOTE_WIDTH = 100


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{what} must be a positive number, not {value!r}")
    return str(value)


def clean_text(text):
    if not isinstance(text, str) or not text.strip() or "{" in text or "}" in text:
        raise ValueError(f"text must be plain and not empty: {text!r}")
    return text


def text_line(text, x, y, size):
    return f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}"


class Device:
    def __init__(self, symbol, properties, geometry, nets, note, ground=None):
        self.symbol = symbol
        self.ground = ground
        self.properties = properties
        self.geometry = geometry
        self.nets = nets
        self.note = textwrap.wrap(clean_text(note), DEVICE_NOTE_WIDTH) if note is not None else []


class Group:
    def __init__(self, title, columns):
        self.title = clean_text(title)
        self.columns = columns
        self.notes = []
        self.devices = []


class Sheet:
    def __init__(self, cell, columns=8):
        if not NET.match(cell):
            raise ValueError(f"bad cell name {cell!r}")
        self.cell = cell
        self.columns = columns
        self.pins = []
        self.groups = []
        self.names = set()
        self.counts = {}

    def pin(self, net, direction, side=None):
        self.check_net(net, "pin")
        if direction not in ("in", "out", "inout"):
            raise ValueError(f"pin {net}: direction must be in, out or inout, not {direction!r}")
        if side is None:
            side = "left" if direction == "in" else "right"
        if side not in ("left", "right"):
            raise ValueError(f"pin {net}: side must be left or right, not {side!r}")
        if any(net == pin[0] for pin in self.pins):
            raise ValueError(f"pin {net} given twice")
        self.pins.append((net, direction, side))

    def group(self, title, columns=None):
        self.groups.append(Group(title, columns or self.columns))

    def text(self, paragraph):
        self.current_group().notes.append(clean_text(paragraph))

    # devices

    def nfet(self, drain, gate, source, body, w, l, nf=1, model="nfet_01v8", name=None, note=None):
        if model not in NFET_MODELS:
            raise ValueError(f"unknown nfet model {model!r}")
        self.fet(model, NFET_PINS, drain, gate, source, body, w, l, nf, name, note)

    def pfet(self, drain, gate, source, body, w, l, nf=1, model="pfet_01v8", name=None, note=None):
        if model not in PFET_MODELS:
            raise ValueError(f"unknown pfet model {model!r}")
        self.fet(model, PFET_PINS, drain, gate, source, body, w, l, nf, name, note)

    def fet(self, model, geometry, drain, gate, source, body, w, l, nf, name, note):
        nets = self.nets(D=drain, G=gate, S=source, B=body)
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise ValueError(f"finger count must be a whole number, not {nf!r}")
        name = self.device_name("M", name)
        properties = (f"name={name} L={number(l, 'L')} W={number(w, 'W')} nf={nf} mult=1 model={model} "
                      f"spiceprefix=X {FET_AREAS} sa=0 sb=0 sd=0")
        self.add(Device(f"sky130_fd_pr/{model}.sym", properties, geometry, nets, note))

    def resistor(self, model, plus, minus, w, l, body=None, name=None, note=None):
        if model in BODY_RESISTORS:
            nets = self.nets(P=plus, M=minus, B=body)
        elif model in PLAIN_RESISTORS:
            if body is not None:
                raise ValueError(f"{model} has no body terminal")
            nets = self.nets(P=plus, M=minus)
        else:
            raise ValueError(f"unknown resistor model {model!r}")
        name = self.device_name("R", name)
        properties = f"name={name} W={number(w, 'W')} L={number(l, 'L')} model={model} spiceprefix=X mult=1"
        self.add(Device(f"sky130_fd_pr/{model}.sym", properties, RESISTOR_PINS, nets, note))

    def mim_cap(self, model, top, bottom, w, l, name=None, note=None):
        if model not in MIM_MODELS:
            raise ValueError(f"unknown capacitor model {model!r}")
        nets = self.nets(c0=top, c1=bottom)
        name = self.device_name("C", name)
        properties = f"name={name} model={model} W={number(w, 'W')} L={number(l, 'L')} MF=1 spiceprefix=X"
        self.add(Device(f"sky130_fd_pr/{model}.sym", properties, CAP_PINS, nets, note))

    def diode(self, model, anode, cathode, area, perim, name=None, note=None):
        if model not in DIODE_MODELS:
            raise ValueError(f"unknown diode model {model!r}")
        nets = self.nets(d0=anode, d1=cathode)
        name = self.device_name("D", name)
        properties = (f"name={name} model={model} area={number(area, 'area')} "
                      f"perim={number(perim, 'perim')} spiceprefix=X")
        self.add(Device("sky130_fd_pr/diode.sym", properties, DIODE_PINS, nets, note))

    def wire_load(self, net, value, ground="vss", name=None, note=None):
        nets = self.nets(p=net)
        self.check_net(ground, "ground")
        if not isinstance(value, str) or not CAP_VALUE.match(value):
            raise ValueError(f"wire load value must read like 20f, not {value!r}")
        name = self.device_name("C", name)
        properties = f"name={name} gnd={ground} value={value} m=1"
        self.add(Device("devices/parax_cap.sym", properties, LOAD_PINS, nets, note, ground))

    # bookkeeping

    def current_group(self):
        if not self.groups:
            raise ValueError("a group must be opened before text or devices")
        return self.groups[-1]

    def add(self, device):
        self.current_group().devices.append(device)

    def check_net(self, net, role):
        if net is None or net == "":
            raise ValueError(f"net missing on {role}")
        if not isinstance(net, str) or not NET.match(net):
            raise ValueError(f"bad net name {net!r} on {role}")

    def nets(self, **pins):
        for pin, net in pins.items():
            self.check_net(net, f"pin {pin}")
        return pins

    def device_name(self, prefix, name):
        if name is None:
            count = self.counts.get(prefix, 0)
            while True:
                count += 1
                name = f"{prefix}{count}"
                if name not in self.names:
                    break
            self.counts[prefix] = count
        elif not isinstance(name, str) or not re.match(rf"^{prefix}[A-Za-z0-9_]*$", name):
            raise ValueError(f"device name {name!r} must start with {prefix}")
        if name in self.names:
            raise ValueError(f"device name {name} used twice")
        self.names.add(name)
        return name

    def used_nets(self):
        used = set()
        for group in self.groups:
            for device in group.devices:
                used.update(device.nets.values())
                used.add(device.ground)
        return used

    # output

    def schematic(self):
        used = self.used_nets()
        for net, _, _ in self.pins:
            if net not in used:
                raise ValueError(f"pin {net} connects to no device")
        lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
                 text_line(f"Generated by xschem/gen/{self.cell}.py. Change the script, not this file.",
                           PIN_X, -120, 0.4)]
        kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
        for index, (net, direction, _) in enumerate(self.pins):
            lines.append(f"C {{{kinds[direction]}.sym}} {PIN_X} {40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

        labels = 0
        y = 0
        for group in self.groups:
            lines.append(text_line(group.title, 0, y, 0.3))
            y += 40
            for paragraph in group.notes:
                wrapped = textwrap.wrap(paragraph, GROUP_NOTE_WIDTH)
                lines.append(text_line("\n".join(wrapped), 0, y, 0.2))
                y += 20 * len(wrapped)
            y += 80
            for start in range(0, len(group.devices), group.columns):
                row = group.devices[start:start + group.columns]
                for column, device in enumerate(row):
                    x = FIRST_X + PITCH * column
                    lines.append(f"C {{{device.symbol}}} {x} {y} 0 0 {{{device.properties}}}")
                    for pin, net in device.nets.items():
                        px, py, dx, dy = device.geometry[pin]
                        ax, ay = x + px, y + py
                        bx, by = ax + STUB * dx, ay + STUB * dy
                        labels += 1
                        flip = 0 if dx < 0 else 1
                        lines.append(f"N {ax} {ay} {bx} {by} {{lab={net}}}")
                        lines.append(f"C {{lab_pin.sym}} {bx} {by} 0 {flip} {{name=l{labels} lab={net}}}")
                    if device.note:
                        lines.append(text_line("\n".join(device.note), x - 40, y + NOTE_Y, 0.2))
                y += ROW + NOTE_LINE * max(len(device.note) for device in row)
            y += GROUP_GAP
        return "\n".join(lines) + "\n"

    def symbol(self):
        if not self.pins:
            raise ValueError(f"{self.cell} has no pins")
        left = [pin for pin in self.pins if pin[2] == "left"]
        right = [pin for pin in self.pins if pin[2] == "right"]
        rows = max(len(left), len(right))
        top, bottom = -20 * rows, 20 * rows
        lines = [VERSION, "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}",
                 f"L 4 -80 {top} 80 {top} {{}}", f"L 4 -80 {bottom} 80 {bottom} {{}}",
                 f"L 4 -80 {top} -80 {bottom} {{}}", f"L 4 80 {top} 80 {bottom} {{}}",
                 f"T {{@symname}} 0 {bottom + 5} 0 0 0.3 0.3 {{hcenter=true}}",
                 f"T {{@name}} -80 {top - 25} 0 0 0.2 0.2 {{}}"]
        # the box order is the subcircuit pin order
        for net, direction, side in self.pins:
            column = left if side == "left" else right
            y = top + 20 + 40 * column.index((net, direction, side))
            if side == "left":
                lines += [f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={net} dir={direction}}}",
                          f"L 4 -100 {y} -80 {y} {{}}",
                          f"T {{{net}}} -75 {y - 6} 0 0 0.2 0.2 {{}}"]
            else:
                lines += [f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={net} dir={direction}}}",
                          f"L 4 80 {y} 100 {y} {{}}",
                          f"T {{{net}}} 75 {y - 6} 0 1 0.2 0.2 {{}}"]
        return "\n".join(lines) + "\n"

    def write(self, folder):
        folder = pathlib.Path(folder)
        schematic, symbol = self.schematic(), self.symbol()
        (folder / f"{self.cell}.sch").write_text(schematic)
        (folder / f"{self.cell}.sym").write_text(symbol)


def run(build, argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUTPUT_FOLDER")
    folder = pathlib.Path(argv[1])
    if not folder.is_dir():
        sys.exit(f"{argv[0]}: {folder} is not a folder")
    build().write(folder)
