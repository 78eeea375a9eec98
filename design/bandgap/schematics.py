"""Writes the xschem schematics and symbols of the bandgap's cells.

Each cell is a list of kit devices with the net on every pin, taken from the
sizes in sizes.py. The devices are placed in rows and wired by net labels on
their pins, which xschem joins by name. Run it to rewrite the .sch and .sym
files beside it; a test holds the committed files equal to what it writes.
pnp_core.sch is drawn by hand and is not written here.
"""

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import sizes  # noqa: E402

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
STAMP = "written by design/bandgap/schematics.py from sizes.py; edit those, not this file"

# pin offsets of the kit symbols at rotation 0
MOS_PINS = {
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
}
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}

COLUMN = 160
ROW = 200
PER_ROW = 12


def number(value):
    return f"{value:g}"


class Sheet:
    """Components of one schematic, placed left to right in rows."""

    def __init__(self, title, column=COLUMN):
        self.title = title
        self.column = column
        self.lines = []
        self.count = 0
        self.names = set()

    def _place(self):
        x = (self.count % PER_ROW) * self.column
        y = (self.count // PER_ROW) * ROW
        self.count += 1
        return x, y

    def _component(self, symbol, x, y, attributes, pins, offsets):
        name = attributes.split()[0].split("=", 1)[1]
        if name in self.names:
            raise ValueError(f"{self.title}: instance {name} appears twice")
        self.names.add(name)
        if set(pins) != set(offsets):
            raise ValueError(f"{self.title}: {name} needs nets on {sorted(offsets)}, got {sorted(pins)}")
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in pins.items():
            dx, dy = offsets[pin]
            flip = 0 if dx <= 0 else 1
            self.lines.append(f"C {{lab_pin.sym}} {number(x + dx)} {number(y + dy)} 0 {flip} "
                              f"{{name=l_{name}_{pin} sig_type=std_logic lab={net}}}")

    def mos(self, name, kind, model, size, d, g, s, b):
        x, y = self._place()
        attributes = (f"name={name} L={number(size['l'])} W={number(size['w'])} nf=1 mult=1 "
                      f"model={model} spiceprefix=X")
        self._component(f"sky130_fd_pr/{model}.sym", x, y, attributes,
                        {"D": d, "G": g, "S": s, "B": b}, MOS_PINS[kind])

    def resistor(self, name, unit, p, m, body):
        x, y = self._place()
        attributes = f"name={name} L={number(unit['l'])} model={unit['model']} spiceprefix=X mult=1"
        self._component(f"sky130_fd_pr/{unit['model']}.sym", x, y, attributes,
                        {"P": p, "M": m, "B": body}, RES_PINS)

    def capacitor(self, name, unit, top, bottom):
        x, y = self._place()
        attributes = (f"name={name} model={unit['model']} W={number(unit['w'])} "
                      f"L={number(unit['l'])} MF=1 spiceprefix=X")
        self._component(f"sky130_fd_pr/{unit['model']}.sym", x, y, attributes,
                        {"c0": top, "c1": bottom}, CAP_PINS)

    def instance(self, name, cell, nets, symbol_text):
        x, y = self._place()
        offsets = symbol_pins(symbol_text)
        if len(offsets) != len(nets):
            raise ValueError(f"{self.title}: {cell} has {len(offsets)} pins, got {len(nets)} nets")
        self._component(f"{cell}.sym", x, y, f"name={name}", dict(zip(offsets, nets)), offsets)

    def text(self, ports):
        lines = [HEADER.rstrip(), "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{self.title}}} 0 -160 0 0 0.5 0.5 {{}}",
                 f"T {{{STAMP}}} 0 -110 0 0 0.25 0.25 {{}}"]
        lines += self.lines
        for i, port in enumerate(ports):
            lines.append(f"C {{iopin.sym}} -300 {40 * i} 0 1 {{name=p{i + 1} lab={port}}}")
        return "\n".join(lines) + "\n"


def symbol_pins(text):
    """Pin names of a symbol in their netlist order, with the centre of each pin box."""
    pins = {}
    for line in text.splitlines():
        match = PIN.match(line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.group(1, 2, 3, 4))
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


PIN = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")


def pin_offset(ports, port):
    return (-80, 20 * ports.index(port) - 10 * (len(ports) - 1))


def symbol(cell, ports):
    height = 20 * len(ports) + 20
    top = -height // 2
    lines = [HEADER.rstrip(), "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {top} 60 {top} {{}}", f"L 4 60 {top} 60 {-top} {{}}",
             f"L 4 60 {-top} -60 {-top} {{}}", f"L 4 -60 {-top} -60 {top} {{}}"]
    for port in ports:
        x, y = pin_offset(ports, port)
        lines.append(f"L 4 {x} {y} -60 {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -60 {top - 20} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} 62 {top - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def chain(prefix, start, end, count):
    nodes = [start] + [f"{prefix}_{i}" for i in range(1, count)] + [end]
    return list(zip(nodes, nodes[1:]))


PFET = ("pfet", "pfet_01v8")
PFET_LVT = ("pfet", "pfet_01v8_lvt")
NFET = ("nfet", "nfet_01v8")
NFET_LVT = ("nfet", "nfet_01v8_lvt")


def core_string(title, unit):
    ports = ["VBG", "VA", "X", "Y", "E2", "VSS"]
    sheet = Sheet(title)
    for resistor, start, end in (("R4", "VBG", "VA"), ("R1", "VA", "X"),
                                 ("R2", "VA", "Y"), ("R3", "Y", "E2")):
        for i, (p, m) in enumerate(chain(f"N{resistor}", start, end, sizes.R_UNITS[resistor]), 1):
            sheet.resistor(f"{resistor}_{i}", unit, p, m, "VSS")
    return ports, sheet


def rstring():
    return core_string("rstring: R1 to R4 of the core, res_high_po units", sizes.RES_UNIT)


def rstring_xhigh():
    return core_string("rstring_xhigh: R1 to R4 again in res_xhigh_po units, a layout proof "
                       "that no bench simulates", sizes.XHIGH_UNIT)


def rc_filter():
    ports = ["VBG", "VREF", "VSS"]
    sheet = Sheet("rc_filter: Rc in res_high_po units and C0 in cap_mim_m3_1 units")
    for i, (p, m) in enumerate(chain("NRC", "VBG", "VREF", sizes.RC_UNITS), 1):
        sheet.resistor(f"RC_{i}", sizes.RC_UNIT, p, m, "VSS")
    for i in range(1, sizes.C0_UNITS + 1):
        sheet.capacitor(f"C0_{i}", sizes.C0_UNIT, "VREF", "VSS")
    return ports, sheet


def pmos_mirror():
    ports = ["VDD", "GATE", "VBG", "TREF", "A2REF", "SENSE", "LD", "A2D", "A2S", "A2OUT"]
    sheet = Sheet("pmos_mirror: M1 to M4, the loads of A1 and A2, A2's driver and the dominant-pole capacitor")
    for i in range(1, sizes.M1_UNITS + 1):
        sheet.mos(f"M1_{i}", *PFET_LVT, sizes.MIRROR_UNIT, "VBG", "GATE", "VDD", "VDD")
    sheet.mos("M2", *PFET_LVT, sizes.TAIL_REFERENCE, "TREF", "GATE", "VDD", "VDD")
    sheet.mos("M3", *PFET_LVT, sizes.QUARTER_UNIT, "A2REF", "GATE", "VDD", "VDD")
    sheet.mos("M4", *PFET_LVT, sizes.QUARTER_UNIT, "SENSE", "GATE", "VDD", "VDD")
    sheet.mos("ML1", *PFET_LVT, sizes.A1_LOAD, "LD", "LD", "VDD", "VDD")
    sheet.mos("ML2", *PFET_LVT, sizes.A1_LOAD, "GATE", "LD", "VDD", "VDD")
    sheet.mos("ML3", *PFET_LVT, sizes.A2_LOAD, "A2D", "A2D", "VDD", "VDD")
    sheet.mos("ML4", *PFET_LVT, sizes.A2_LOAD, "A2S", "A2D", "VDD", "VDD")
    # A2's second stage swings M11's gate from rail to rail
    sheet.mos("MD", *PFET_LVT, sizes.A2_DRIVER, "A2OUT", "A2S", "VDD", "VDD")
    for i in range(1, sizes.CDOM_UNITS + 1):
        sheet.mos(f"MC_{i}", *PFET_LVT, sizes.CDOM_UNIT, "VDD", "GATE", "VDD", "VDD")
    return ports, sheet


def input_quad():
    ports = ["X", "Y", "LD", "GATE", "TREF", "TAIL", "VDD", "VSS"]
    sheet = Sheet("input_quad: A1's nfet_01v8_lvt quad and its 1 : 14 tail mirror")
    # ABBA: the Y side drains into the load's diode, the X side into the gate bus
    sheet.mos("MA1", *NFET_LVT, sizes.A1_INPUT, "LD", "Y", "TAIL", "VSS")
    sheet.mos("MB1", *NFET_LVT, sizes.A1_INPUT, "GATE", "X", "TAIL", "VSS")
    sheet.mos("MB2", *NFET_LVT, sizes.A1_INPUT, "GATE", "X", "TAIL", "VSS")
    sheet.mos("MA2", *NFET_LVT, sizes.A1_INPUT, "LD", "Y", "TAIL", "VSS")
    # The limiter caps M2's current when the gate bus is pulled low, which keeps
    # A1's tail below what its load can carry and removes a latched state.
    sheet.mos("MLIM", *NFET, sizes.A1_LIMIT, "TREF", "VDD", "TB", "VSS")
    sheet.mos("MT0", *NFET, sizes.A1_TAIL_UNIT, "TB", "TB", "VSS", "VSS")
    for i in range(1, sizes.A1_TAIL_UNITS + 1):
        sheet.mos(f"MT{i}", *NFET, sizes.A1_TAIL_UNIT, "TAIL", "TB", "VSS", "VSS")
    return ports, sheet


def turnon():
    ports = ["VDD", "VSS", "GATE", "VREF", "VA", "A2REF", "SENSE", "A2D", "A2S", "A2OUT"]
    sheet = Sheet("turnon: A2, M10, M11 and the current-sensing start-up")
    # A2: - on VA at the load's diode, + on VREF at the first stage's output, which
    # rises while VREF is below VA, so the second stage pulls M11's gate low
    sheet.mos("MP1", *NFET, sizes.A2_INPUT, "A2S", "VREF", "A2T", "VSS")
    sheet.mos("MN1", *NFET, sizes.A2_INPUT, "A2D", "VA", "A2T", "VSS")
    sheet.mos("MN2", *NFET, sizes.A2_INPUT, "A2D", "VA", "A2T", "VSS")
    sheet.mos("MP2", *NFET, sizes.A2_INPUT, "A2S", "VREF", "A2T", "VSS")
    sheet.mos("MB0", *NFET, sizes.A2_TAIL_UNIT, "A2REF", "A2REF", "VSS", "VSS")
    for i in range(1, sizes.A2_TAIL_UNITS + 1):
        sheet.mos(f"MB{i}", *NFET, sizes.A2_TAIL_UNIT, "A2T", "A2REF", "VSS", "VSS")
    for i in range(1, sizes.A2_SINK_UNITS + 1):
        sheet.mos(f"MK{i}", *NFET, sizes.A2_TAIL_UNIT, "A2OUT", "A2REF", "VSS", "VSS")
    for i in range(1, sizes.M10_UNITS + 1):
        sheet.mos(f"M10_{i}", *PFET_LVT, sizes.MIRROR_UNIT, "ON", "GATE", "VDD", "VDD")
    sheet.mos("M11", *PFET, sizes.M11, "VREF", "A2OUT", "ON", "VDD")
    sheet.mos("MS0", *NFET, sizes.SENSE_UNIT, "SENSE", "SENSE", "VSS", "VSS")
    for i in range(1, sizes.SENSE_COPIES + 1):
        sheet.mos(f"MS{i}", *NFET, sizes.SENSE_UNIT, "ST", "SENSE", "VSS", "VSS")
    for i, (source, drain) in enumerate(chain("SR", "VDD", "ST", sizes.STARTUP_REFERENCE_UNITS), 1):
        sheet.mos(f"MR{i}", *PFET, sizes.STARTUP_REFERENCE, drain, "VSS", source, "VDD")
    sheet.mos("MPD", *NFET, sizes.PULL_DOWN, "GATE", "ST", "VSS", "VSS")
    return ports, sheet


def bandgap(symbols):
    ports = ["VDD", "VSS", "VREF"]
    sheet = Sheet("bandgap: top cell of the reference", column=400)
    placed = (
        ("xcore", "pnp_core", ["X", "E2", "VSS"]),
        ("xres", "rstring", ["VBG", "VA", "X", "Y", "E2", "VSS"]),
        ("xfilt", "rc_filter", ["VBG", "VREF", "VSS"]),
        ("xmir", "pmos_mirror", ["VDD", "GATE", "VBG", "TREF", "A2REF", "SENSE", "LD", "A2D", "A2S",
                                 "A2OUT"]),
        ("xquad", "input_quad", ["X", "Y", "LD", "GATE", "TREF", "TAIL", "VDD", "VSS"]),
        ("xton", "turnon", ["VDD", "VSS", "GATE", "VREF", "VA", "A2REF", "SENSE", "A2D", "A2S", "A2OUT"]),
    )
    for name, cell, nets in placed:
        sheet.instance(name, cell, nets, symbols[cell])
    return ports, sheet


CELLS = {"rstring": rstring, "rstring_xhigh": rstring_xhigh, "rc_filter": rc_filter, "pmos_mirror": pmos_mirror,
         "input_quad": input_quad, "turnon": turnon}


def views():
    """The .sch and .sym text of every written cell, by file name."""
    texts = {}
    symbols = {"pnp_core": (HERE / "pnp_core.sym").read_text()}
    for cell, make in CELLS.items():
        ports, sheet = make()
        symbols[cell] = symbol(cell, ports)
        texts[f"{cell}.sch"] = sheet.text(ports)
        texts[f"{cell}.sym"] = symbols[cell]
    ports, sheet = bandgap(symbols)
    texts["bandgap.sch"] = sheet.text(ports)
    texts["bandgap.sym"] = symbol("bandgap", ports)
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bandgap's cell schematics and symbols.")
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)
    out = Path(args.out)
    for name, text in views().items():
        (out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
