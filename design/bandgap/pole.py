"""The pole of the output filter, Rc from VBG to VREF and C0 from VREF to VSS, at each corner.

Rc and C0 are evaluated from the unit counts and sizes in sizes.py and from the model files
that a run at the corner reads, in the order that zebkit.linear_sim.header() gives them, so
the sheet resistance, heads, coefficients and MiM capacitance carry their corner spreads.
The corners are those of signoff/bandgap.toml and the files it includes, and each element is
applied as ngspice 45 applies it.
"""

import argparse
import ast
import math
import os
import re
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import sizes  # noqa: E402
from zebkit.linear_sim import (KITS, Arithmetic, SimError, assignments, cards, header,  # noqa: E402
                               markdown, parse_figures, read_corners, run_ngspice, subcircuit)

CONFIG = ROOT / "signoff" / "bandgap.toml"
CELL = ROOT / "build" / "schematic" / "rc_filter.spice"
EXTRACTED = ROOT / "build" / "extracted" / "rc_filter.spice"
STEPS = {CELL: "make schematics", EXTRACTED: "signoff extract signoff/bandgap.toml rc_filter"}
HALF_POWER_DB = 20 * math.log10(math.sqrt(0.5))
PREFIX = "sky130_fd_pr__"
# ngspice's default nominal temperature of a model without tnom
DEFAULT_TNOM = 27.0
FUNCTIONS = {"abs": abs, "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "tanh": math.tanh,
             "min": min, "max": max}
# the header switches sampling off, so a draw is its nominal value
DRAWS = {"agauss", "gauss"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")
VOLTAGE = re.compile(r"\bv\s*\(", re.IGNORECASE)
ASSIGNMENT = re.compile(r"\w+\s*=")
# what a resistor's model card may set, and its instance
MODEL_KEYS = {"rsh", "tc1", "tc2", "tnom"}
INSTANCE_KEYS = {"r", "w", "l", "tc1", "tc2"}
HEADINGS = ["Corner", "Rc (kohm)", "C0 (pF)", "tau (us)", "Pole (kHz)"]
WIRING_HEADINGS = ["Netlist", "Corner", "Rc (kohm)", "C0 (pF)", "Cw (pF)", "tau (us)", "Pole (kHz)"]
AC_HEADINGS = ["AC run (kHz)", "Difference (%)"]
UNIT_HEADINGS = ["Corner", "Body (kohm)", "Body tc1", "Heads (ohm)", "MiM area (fF/um2)",
                 "MiM perimeter (fF/um)"]


class PoleError(RuntimeError):
    pass


# expressions

def scaled(match):
    number, suffix = match.groups()
    if not suffix:
        return number
    scale = SCALES.get("meg" if suffix.startswith("meg") else "mil" if suffix.startswith("mil")
                       else suffix[0], 1.0)
    return repr(float(number) * scale)


class Expression(Arithmetic):
    """Arithmetic with the model files' functions; node voltages read as zero bias."""

    def visit_Call(self, node):
        name = node.func.id if isinstance(node.func, ast.Name) else ""
        if name == "v":
            return 0.0
        if name in DRAWS and node.args:
            return self.visit(node.args[0])
        if name not in FUNCTIONS:
            raise SimError(f"the expression calls {name or 'something'}(), which is not read")
        return float(FUNCTIONS[name](*(self.visit(argument) for argument in node.args)))


class Scope:
    """Parameters of one level of the netlist, each evaluated on first use."""

    def __init__(self, expressions, parent=None, values=None):
        self.expressions = expressions
        self.values = dict(values or {})
        self.parent = parent
        self.pending = set()

    def __contains__(self, name):
        return name in self.values or name in self.expressions or (
            self.parent is not None and name in self.parent)

    def __getitem__(self, name):
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self.pending:
                raise PoleError(f"parameter {name} refers to itself")
            self.pending.add(name)
            self.values[name] = self.evaluate(self.expressions[name], name)
            self.pending.discard(name)
            return self.values[name]
        if self.parent is not None:
            return self.parent[name]
        raise KeyError(name)

    def evaluate(self, text, what="a value"):
        source = NUMBER.sub(scaled, text.strip().lower())
        try:
            return Expression(self).evaluate(source)
        except (SimError, ArithmeticError, ValueError, TypeError) as error:
            raise PoleError(f"cannot evaluate {what} = {text!r}: {error}") from None


# model files

@cache
def file_cards(path):
    try:
        return cards(Path(path).read_text())
    except OSError as error:
        raise PoleError(f"cannot read the model file {path}: {error}") from None
    except SimError as error:
        raise PoleError(f"{path}: {error}") from None


class Library:
    """Global parameters and subcircuits of a model header, as ngspice reads them.

    A later global .param replaces an earlier one, and the first definition of a
    subcircuit stands.
    """

    def __init__(self, header_text):
        self.expressions = {}
        self.subcircuits = {}
        self.read(cards(header_text), Path.cwd(), "the header")
        self.globals = Scope(self.expressions)

    def read(self, cards, folder, where):
        depth = 0
        for card in cards:
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise PoleError(f"{where} has a .subckt card without a name")
                if depth == 0:
                    self.subcircuits.setdefault(words[1].lower(), (where, cards))
                depth += 1
            elif keyword == ".ends":
                depth = max(depth - 1, 0)
            elif depth:
                continue
            elif keyword == ".param":
                # a kit parameter's sample term follows its braced value and is left off,
                # which holds while the header switches sampling off
                self.expressions.update(assignments(card[len(".param"):]))
            elif keyword == ".include":
                if len(words) < 2:
                    raise PoleError(f"{where} has an .include card without a file")
                path = (folder / words[1].strip("\"'")).resolve()
                if not path.is_file():
                    raise PoleError(f"model file {path} does not exist")
                self.read(file_cards(path), path.parent, path)
            elif keyword in (".lib", ".endl"):
                raise PoleError(f"{where} holds a .lib section, which the pole code does not read")

    def subcircuit(self, name):
        if name.lower() not in self.subcircuits:
            raise PoleError(f"no model file of the run defines {name}")
        where, cards = self.subcircuits[name.lower()]
        try:
            return subcircuit("\n".join(cards), name)
        except SimError as error:
            raise PoleError(f"{where}: {error}") from None


def element(card):
    """The words of an element card ahead of its first assignment, and its assignments."""
    start = ASSIGNMENT.search(card)
    words = (card[:start.start()] if start else card).split()
    fields = assignments(card[start.start():]) if start else {}
    return words, fields


def ports(header_card):
    return [word.lower() for word in header_card.split()[2:] if "=" not in word]


# Rc

@dataclass
class Part:
    name: str
    resistance: float
    tc1: float = 0.0
    tc2: float = 0.0
    tnom: float = DEFAULT_TNOM
    width: float = None
    behavioural: bool = False

    def at(self, temp):
        delta = temp - self.tnom
        return self.resistance * (1 + self.tc1 * delta + self.tc2 * delta * delta)


def model_card(models, name):
    for card in models:
        words = card.split()
        if len(words) > 2 and words[1].lower() == name.lower():
            if words[2].lower() != "r":
                raise PoleError(f"model {name} is of type {words[2]}, not a resistor")
            fields = assignments(card.split(None, 3)[3] if len(words) > 3 else "")
            unread = sorted(set(fields) - MODEL_KEYS)
            if unread:
                raise PoleError(f"model {name} sets {unread[0]}, which the pole code does not read")
            return fields
    raise PoleError(f"no resistor model {name} in the subcircuit")


def series(library, name, values, caller):
    """Parts of a subcircuit's resistive path between its first two ports, or None without one.

    values are the instance parameters as the caller's scope evaluates them.
    """
    header_card, defaults, params, elements, models = library.subcircuit(name)
    unknown = sorted(set(values) - set(defaults))
    if unknown:
        raise PoleError(f"{name} has no parameter {unknown[0]}")
    scope = Scope({**defaults, **params}, caller, values)
    width = scope["w"] if "w" in scope.expressions else None

    branches = []
    for card in elements:
        words, fields = element(card)
        kind = words[0][0].lower()
        # the poly's capacitance to the substrate is left out, as it moves the pole by 0.03 %
        if kind == "c":
            continue
        if kind == "r":
            if len(words) < 3:
                raise PoleError(f"{name}: resistor {words[0]} has no two nodes")
            unread = sorted(set(fields) - INSTANCE_KEYS)
            if unread:
                raise PoleError(f"{name}: resistor {words[0]} sets {unread[0]}, "
                                "which the pole code does not read")
            label = words[3] if len(words) > 3 else f"{name}.{words[0]}"
            model = model_card(models, words[3]) if len(words) > 3 else {}
            where = f"{name}.{words[0]}"
            if "r" in fields:
                expressions = [fields["r"]]
                resistance = scope.evaluate(fields["r"], where)
            elif "rsh" in model and {"w", "l"} <= set(fields):
                # the sheet form, R = rsh l / w, as the kit's res_high_po draws its head and body
                expressions = [model["rsh"], fields["w"], fields["l"]]
                resistance = (scope.evaluate(model["rsh"], f"{label}.rsh") * scope.evaluate(fields["l"], where)
                              / scope.evaluate(fields["w"], where))
            else:
                raise PoleError(f"{name}: resistor {words[0]} has no r= value, "
                                "nor w= and l= with a model that gives rsh")
            part = Part(words[0], resistance, width=width)

            # ngspice 45 turns a resistor whose value reads node voltages into a behavioural
            # source, which takes no temperature coefficients from its model
            part.behavioural = any(VOLTAGE.search(text) for text in expressions)
            if not part.behavioural:
                coefficients = dict(model, **{k: fields[k] for k in ("tc1", "tc2") if k in fields})
                for key in ("tc1", "tc2", "tnom"):
                    if key in coefficients:
                        setattr(part, key, scope.evaluate(coefficients[key], f"{label}.{key}"))
            branches.append((words[1].lower(), words[2].lower(), [part]))
        elif kind == "x":
            if len(words) < 4:
                raise PoleError(f"{name}: instance {words[0]} names no subcircuit")
            copies = fields.pop("m", "1")
            arguments = {k: scope.evaluate(v, f"{words[0]}.{k}") for k, v in fields.items()}
            parts = series(library, words[-1], arguments, library.globals)
            if parts is None:
                continue
            if scope.evaluate(copies, f"{words[0]}.m") != 1:
                raise PoleError(f"{name}: resistive instance {words[0]} has m other than 1")
            branches.append((words[1].lower(), words[2].lower(), parts))
        else:
            raise PoleError(f"{name} holds {words[0]}, which the pole code does not read")
    if not branches:
        return None

    # one chain from the first port to the second
    first, last = ports(header_card)[:2]
    node, chain, left = first, [], list(branches)
    while node != last:
        touching = [b for b in left if node in b[:2]]
        if len(touching) != 1:
            raise PoleError(f"{name} is not one chain of resistors from {first} to {last}")
        branch = touching[0]
        left.remove(branch)
        chain += branch[2]
        node = branch[1] if branch[0] == node else branch[0]
    if left:
        raise PoleError(f"{name} has resistors off its chain from {first} to {last}")
    return chain


def resistor_unit(library, unit):
    parts = series(library, PREFIX + unit["model"], {"l": float(unit["l"]), "mult": 1.0},
                   library.globals)
    if parts is None:
        raise PoleError(f"{unit['model']} has no resistor between its ends")
    widths = {part.width for part in parts if part.width is not None}
    if widths != {float(unit["w"])}:
        raise PoleError(f"{unit['model']} is {sorted(widths)} um wide, sizes.py gives {unit['w']}")
    return parts


# C0

def capacitor_unit(library, unit, width, length):
    """Capacitance of one unit between its two ports."""
    header_card, defaults, params, elements, _ = library.subcircuit(PREFIX + unit["model"])
    scope = Scope({**defaults, **params}, library.globals, {"w": float(width), "l": float(length),
                                                            "mult": 1.0})
    top, bottom = ports(header_card)[:2]
    total = 0.0
    for card in elements:
        words, fields = element(card)
        if words[0][0].lower() != "c" or {w.lower() for w in words[1:3]} != {top, bottom}:
            raise PoleError(f"{unit['model']} holds {words[0]}, "
                            "which is not a capacitor across its ports")
        if "c" not in fields:
            raise PoleError(f"{unit['model']}: capacitor {words[0]} has no value")
        total += scope.evaluate(fields["c"], f"{unit['model']}.{words[0]}")
    if total <= 0:
        raise PoleError(f"{unit['model']} has no capacitance")
    return total


def capacitor_terms(library, unit):
    """Capacitance per area and per perimeter of the unit's model, from its sizes one um apart."""
    w, l = float(unit["w"]), float(unit["l"])
    c = {(i, j): capacitor_unit(library, unit, w + i, l + j) for i in (0, 1) for j in (0, 1)}
    per_area = c[1, 1] - c[1, 0] - c[0, 1] + c[0, 0]
    per_perimeter = (c[1, 0] - c[0, 0] - per_area * l) / 2
    return c[0, 0], per_area, per_perimeter


# netlists of the cell

def need(cell):
    if not Path(cell).is_file():
        step = STEPS.get(Path(cell).resolve())
        raise PoleError(f"no netlist {cell}" + (f"; run {step}" if step else ""))


def wiring(cell=EXTRACTED):
    """Capacitance in F of the extracted rc_filter's capacitors between VREF and VSS.

    Magic's capacitors from VREF to the nodes inside Rc are left out, under 1 fF each
    against about 62 pF of C0; the AC run of the extracted cell still holds them.
    """
    need(cell)
    try:
        header_card, _, _, elements, _ = subcircuit(Path(cell).read_text(), "rc_filter")
    except SimError as error:
        raise PoleError(f"{cell} holds no rc_filter the pole code reads: {error}") from None
    if ports(header_card) != ["vbg", "vref", "vss"]:
        raise PoleError(f"{cell}: rc_filter's ports are not VBG VREF VSS")

    total = 0.0
    for card in elements:
        words = card.split()
        if words[0][0].lower() != "c":
            continue
        number = NUMBER.fullmatch(words[3].lower()) if len(words) == 4 else None
        if number is None:
            raise PoleError(f"{cell}: {card!r} is not a capacitor NAME NODE NODE VALUE")
        if {word.lower() for word in words[1:3]} == {"vref", "vss"}:
            total += float(scaled(number))
    return total


# pole

@dataclass
class Pole:
    corner: str
    temp: float
    parts: list
    rc: float
    c0: float
    per_area: float
    per_perimeter: float
    zo: float = 0.0
    cw: float = 0.0

    @property
    def tau(self):
        return (self.rc + self.zo) * (self.c0 + self.cw)

    @property
    def frequency(self):
        return 1 / (2 * math.pi * self.tau)


def corners(config=CONFIG):
    """Corners by name and the kit of a signoff configuration with the files it includes."""
    try:
        found, kit = read_corners(config, ROOT)
    except SimError as error:
        raise PoleError(f"the corners of {Path(config).name}: {error}") from None
    if not found:
        raise PoleError(f"{Path(config).name} names no corner")
    return {corner.name: corner for corner in found}, kit


def filter_pole(corner, zo=0.0, cw=0.0, pdk_root=None, kit=None, config=CONFIG):
    """The filter's pole at a corner of the configuration.

    zo is the output impedance at VBG in ohm, in series with Rc, and cw the wiring capacitance
    from VREF to VSS in F, in parallel with C0.
    """
    known, default_kit = corners(config)
    if corner not in known:
        raise PoleError(f"no corner {corner} in {Path(config).name}; it has {', '.join(known)}")
    kit = kit or default_kit
    if kit not in KITS:
        raise PoleError(f"kit {kit} is unknown; the pole knows {', '.join(KITS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise PoleError("PDK_ROOT is not set")

    try:
        text = header(known[corner], pdk_root, kit=kit)
    except SimError as error:
        raise PoleError(str(error)) from None
    library = Library(text)
    temp = known[corner].temp

    parts = resistor_unit(library, sizes.RC_UNIT)
    c_unit, per_area, per_perimeter = capacitor_terms(library, sizes.C0_UNIT)
    rc = sizes.RC_UNITS * sum(part.at(temp) for part in parts)
    return Pole(corner, temp, parts, rc, sizes.C0_UNITS * c_unit, per_area, per_perimeter, float(zo),
                float(cw))


# AC run of the cell

def ac_deck(corner, cell=CELL, pdk_root=None, config=CONFIG):
    """A deck that drives rc_filter from an ideal source at VBG and prints its -3 dB frequency."""
    known, kit = corners(config)
    if corner not in known:
        raise PoleError(f"no corner {corner} in {Path(config).name}")
    need(cell)
    try:
        head = header(known[corner], pdk_root or os.environ.get("PDK_ROOT", ""), kit=kit)
    except SimError as error:
        raise PoleError(str(error)) from None
    return (f"* rc_filter from an ideal source at VBG, {corner}\n"
            f"{head}{Path(cell).read_text()}"
            "V1 vbg 0 dc 0 ac 1\n"
            "X1 vbg vref 0 rc_filter\n"
            ".control\n"
            "ac dec 200 100 100k\n"
            "let ratio = db(v(vref) / v(vbg))\n"
            f"meas ac f3db when ratio={HALF_POWER_DB:.4f} fall=1\n"
            'echo "pole = $&f3db"\n'
            ".endc\n.end\n")


def parse_ac(output):
    try:
        found = parse_figures(output).get("pole")
    except SimError as error:
        raise PoleError(str(error)) from None
    if not found:
        raise PoleError(f"the AC run prints no -3 dB frequency:\n{output[-2000:]}")
    return found[0]


def ac_pole(corner, folder, cell=CELL, timeout=300):
    """The -3 dB frequency of an AC run of the cell, one ngspice thread, in folder."""
    deck = ac_deck(corner, cell)
    try:
        return parse_ac(run_ngspice(folder, deck, timeout))
    except SimError as error:
        raise PoleError(f"the AC run at {corner}: {error}") from None


# table

def record(pole):
    return [pole.corner, f"{pole.rc / 1e3:.1f}", f"{pole.c0 * 1e12:.2f}", f"{pole.tau * 1e6:.2f}",
            f"{pole.frequency / 1e3:.3f}"]


def wiring_record(netlist, pole):
    fields = record(pole)
    return [netlist] + fields[:3] + [f"{pole.cw * 1e12:.3f}"] + fields[3:]


def unit_record(pole):
    body = max(pole.parts, key=lambda part: part.resistance)
    heads = [part for part in pole.parts if part is not body]
    tc1 = "none" if body.behavioural else f"{body.tc1:.3e}"
    return [pole.corner, f"{body.at(pole.temp) / 1e3:.2f}", tc1,
            f"{sum(part.at(pole.temp) for part in heads):.1f}", f"{pole.per_area * 1e15:.4f}",
            f"{pole.per_perimeter * 1e15:.4f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pole of the output filter at every corner.")
    parser.add_argument("--zo", type=float, default=0.0,
                        help="output impedance at VBG in ohm, in series with Rc in tau")
    parser.add_argument("--units", action="store_true",
                        help="also print one unit of Rc and the MiM terms at each corner")
    parser.add_argument("--ac", metavar="FOLDER",
                        help="also run an AC run of the rc_filter netlist per pole, in FOLDER")
    parser.add_argument("--extracted", metavar="FILE",
                        help="also give the poles of this extracted rc_filter, with its wiring "
                             "from VREF to VSS beside C0")
    args = parser.parse_args(argv)

    try:
        names = list(corners()[0])
        poles = [filter_pole(name, args.zo) for name in names]
        rows = [("schematic", CELL, pole) for pole in poles]
        if args.extracted:
            cw = wiring(args.extracted)
            rows += [("extracted", args.extracted, filter_pole(name, args.zo, cw)) for name in names]
            headings = WIRING_HEADINGS
            records = [wiring_record(netlist, pole) for netlist, _, pole in rows]
        else:
            headings = HEADINGS
            records = [record(pole) for pole in poles]

        if args.ac:
            headings = headings + AC_HEADINGS
            for (netlist, cell, pole), fields in zip(rows, records):
                folder = pole.corner + ("" if netlist == "schematic" else "_extracted")
                measured = ac_pole(pole.corner, Path(args.ac) / folder, cell)
                fields += [f"{measured / 1e3:.3f}", f"{(pole.frequency / measured - 1) * 100:+.3f}"]
    except PoleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(markdown(headings, records)))
    if args.units:
        print()
        print("\n".join(markdown(UNIT_HEADINGS, [unit_record(p) for p in poles])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
