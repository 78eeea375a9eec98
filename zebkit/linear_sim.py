"""Decks and runs as signoff makes them, and the model note of the kit's poly resistors.

A deck is written as signoff writes it: the model header of the corner, the cell netlists, and
the bench without its own copies of the cells, run by ngspice with signoff's start-up file and
one thread. The model note runs one unit of res_xhigh_po and one of res_high_po that way, and
holds each against 4kTR and against the temperature coefficients of its body in the kit.
"""

import argparse
import ast
import math
import operator
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KIT = Path("libs.tech/combined")
MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors"]
PASSIVES = {"nom": "typical", "high": "high", "low": "low"}
# the start-up file that signoff gives ngspice for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
KITS = {"sky130": "sky130A"}
BENCH_KEYS = {"name", "deck", "command", "cell"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}

# the model note: one unit of each body, w = 0.69 um and l = 50 um
NOTE_MODELS = ("res_xhigh_po", "res_high_po")
# the design's resistors are res_high_po, so only its misses fail the note
RELIED = "res_high_po"
UNIT_WRAPPER = "0p69"
UNIT_LENGTH = 50
NOISE_TEMP = 27
REFERENCE_TEMP = 25
SLOPE_TEMPS = (-40, 125)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOISE_TOLERANCE = 0.01
# res_high_po's head has no coefficients, which moves its ratio about 0.1 % off its body's
SLOPE_TOLERANCE = 0.005


class SimError(RuntimeError):
    pass


def run_ngspice(folder, deck, timeout):
    """Run DECK as run.sp in FOLDER with signoff's start-up file and one thread; return its output.

    The output is kept in run.out. A missing ngspice, a run that does not finish within
    TIMEOUT seconds and a non-zero exit status raise SimError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"did not finish within {timeout} s") from None
    except FileNotFoundError:
        raise SimError("ngspice is not installed") from None
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)
    if done.returncode:
        raise SimError(f"exit status {done.returncode}")
    return output


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str = ""
    least: float = None
    most: float = None
    samples: int = 0
    statistic: str = ""
    stretch: bool = False


@dataclass
class Run:
    bench: str
    corner: Corner
    sample: int = 0
    folder: Path = None
    figures: dict = field(default_factory=dict)
    error: str = ""

    @property
    def label(self):
        return f"{self.corner.name}_sample_{self.sample}" if self.sample else self.corner.name


# configuration

def read_parts(path, root="."):
    """A signoff configuration and the files it includes, which are named from the project's root."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"cannot read {path}: {error}") from None
    parts = [config]
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        try:
            parts.append(tomllib.loads((Path(root) / name).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SimError(f"cannot read {name}: {error}") from None
    return parts


def read_config(path, root="."):
    """Corners, rows and benches of a signoff configuration and its included files."""
    try:
        return configuration(read_parts(path, root))
    except (KeyError, TypeError, ValueError) as error:
        raise SimError(f"the configuration cannot be read: {error!r}") from None


def read_corners(path, root="."):
    """Corners and kit of a signoff configuration and its included files."""
    parts = read_parts(path, root)
    try:
        corners = [corner_of(entry) for part in parts for entry in part.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise SimError(f"the corners cannot be read: {error!r}") from None
    names = [c.name for c in corners]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SimError(f"corner {twice[0]} is named twice")
    return corners, kit_of(parts)


def corner_of(entry):
    if entry.get("params"):
        raise SimError(f"corner {entry['name']} sets params, which these runs do not apply")
    extra = sorted(set(entry) - CORNER_KEYS - {"params"})
    if extra:
        raise SimError(f"corner {entry['name']} sets {extra[0]}, which these runs do not apply")
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  entry.get("res", "nom"), entry.get("cap", "nom"))


def kit_of(parts):
    kits = {part["kit"] for part in parts if "kit" in part}
    if len(kits) != 1:
        raise SimError("the configuration names no kit, or more than one")
    return kits.pop()


def configuration(parts):
    corners, rows, benches = [], [], {}
    library = {}
    for part in parts:
        library.update(part.get("library", {}))
        corners += [corner_of(entry) for entry in part.get("corner", [])]
        for entry in part.get("bench", []):
            extra = sorted(set(entry) - BENCH_KEYS)
            if extra:
                raise SimError(f"bench {entry['name']} sets {extra[0]}, which these runs do not apply")
            benches[entry["name"]] = entry
        library.setdefault("cells", []).extend(entry["name"] for entry in part.get("cell", []))
        for entry in part.get("spec", []):
            bench, _, figure = entry["figure"].partition(".")
            if "at" in entry:
                raise SimError(f"row {entry['name']} sweeps 'at', which these runs do not apply")
            rows.append(Row(entry["name"], bench, figure, entry.get("unit", ""), entry.get("min"),
                            entry.get("max"), int(entry.get("samples", 0)), entry.get("statistic", ""),
                            bool(entry.get("stretch", False))))
    if not corners:
        raise SimError("the configuration names no corner")
    library["kit"] = kit_of(parts)
    # rows of figures that no bench prints (areas) are not simulated
    rows = [r for r in rows if r.bench in benches]
    return corners, rows, benches, library


# decks

def header(corner, pdk_root, sample=0, kit="sky130"):
    """The model header of one run at a corner, as signoff writes it."""
    if kit not in KITS:
        raise SimError(f"kit {kit} is not one that these runs know")
    if not (Path(pdk_root) / KITS[kit]).is_dir():
        raise SimError(f"no {KITS[kit]} under PDK_ROOT")
    kit = Path(pdk_root) / KITS[kit] / KIT
    continuous = kit / "continuous"
    passives = f"res_{PASSIVES[corner.res]}__cap_{PASSIVES[corner.cap]}"
    lines = [f"* {corner.name}, the kit's models as signoff reads them",
             f".param MC_MM_SWITCH={1 if sample else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{corner.process}.spice",
             f".include {continuous}/parameters_res_{corner.res}.spice",
             f".include {continuous}/parameters_cap_{corner.cap}.spice"]
    lines += [f".include {continuous}/{name}.spice" for name in MODEL_FILES]
    lines += [f".include {kit}/corners/{corner.process}.spice",
              f".include {kit}/corners/{corner.process}/specialized_cells.spice",
              f".include {kit}/rescap/{passives}.spice",
              f".include {kit}/rescap/{passives}__lin.spice",
              f".option seed={sample or 1}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    missing = [line.split()[1] for line in lines if line.startswith(".include")
               and not Path(line.split()[1]).is_file()]
    if missing:
        raise SimError(f"model file {missing[0]} does not exist")
    return "\n".join(lines) + "\n"


def subcircuit_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def without_subcircuits(text, names):
    """The deck with its own copies of the named subcircuits taken out."""
    kept, dropping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            dropping = True
            continue
        if dropping:
            if words and words[0].lower() == ".ends":
                dropping = False
            continue
        kept.append(line)
    if dropping:
        raise SimError("a subcircuit of the bench deck is not closed")
    return "\n".join(kept) + "\n"


def bench_deck(bench_text, header_text, cells_name, cells_text):
    """A bench deck as signoff runs it: title, header, cells, then the bench without the cells' copies."""
    title, _, body = bench_text.partition("\n")
    if not title.strip() or not body.strip():
        raise SimError("the bench deck is empty")
    return (f"{title}\n{header_text}.include {cells_name}\n"
            + without_subcircuits(body, subcircuit_names(cells_text)))


def deck_cell(deck, cells):
    """The one cell of the configuration that a bench deck instantiates outside its subcircuits."""
    found, inside = set(), False
    for line in deck.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and keyword.startswith("x"):
            found |= {w for w in words[1:] if "=" not in w} & set(cells)
    if len(found) != 1:
        raise SimError(f"bench deck {deck} instantiates {len(found)} cells of the configuration, not one")
    return found.pop()


def parse_figures(output):
    """name = number lines of a run's output; fails on an ngspice error or an unreadable figure."""
    errors = [line.strip() for line in output.splitlines() if ERROR.match(line)]
    if errors:
        raise SimError("ngspice: " + "; ".join(errors[:3]))
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimError(f"unreadable figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimError(f"figure is not a number: {line.strip()}")
        found.setdefault(match.group(1), []).append(value)
    return found


# runs

def execute(run, benches, library, pdk_root, out, timeout):
    """Run one bench at one corner and sample; fills in its figures or its error."""
    spec = benches[run.bench]
    run.folder = Path(out) / run.bench / run.label
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run.folder.resolve()))
    try:
        cell = spec.get("cell") or deck_cell(Path(spec.get("deck", "")), library.get("cells", []))
        netlist = Path(library["schematic"].format(cell=cell))
        cells_text = netlist.read_text()
        head = header(run.corner, pdk_root, run.sample, library.get("kit", "sky130"))
        (run.folder / "cells.spice").write_text(cells_text)
        (run.folder / "header.spice").write_text(head)
        if "deck" in spec:
            deck = bench_deck(Path(spec["deck"]).read_text(), head, "cells.spice", cells_text)
            (run.folder / "run.sp").write_text(deck)
            command = ["ngspice", "-b", "run.sp"]
            cwd = run.folder
        elif "command" in spec:
            command = shlex.split(spec["command"])
            cwd = Path.cwd()
            env.update(SIGNOFF_DIR=str(run.folder.resolve()),
                       SIGNOFF_HEADER=str((run.folder / "header.spice").resolve()),
                       SIGNOFF_NETLIST=str((run.folder / "cells.spice").resolve()),
                       SIGNOFF_CORNER=run.corner.name, SIGNOFF_PROCESS=run.corner.process,
                       SIGNOFF_VDD=f"{run.corner.vdd:g}", SIGNOFF_TEMP=f"{run.corner.temp:g}",
                       SIGNOFF_SEED=str(run.sample or 1))
        else:
            raise SimError(f"bench {run.bench} has neither a deck nor a command")
        done = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
        output = done.stdout + done.stderr
        (run.folder / "run.out").write_text(output)
        if done.returncode:
            raise SimError(f"exit status {done.returncode}")
        run.figures = parse_figures(output)
    except subprocess.TimeoutExpired:
        run.error = f"did not finish within {timeout} s"
    except FileNotFoundError as error:
        run.error = f"{error.filename} does not exist"
    except (SimError, OSError, KeyError) as error:
        run.error = str(error)
    return run


# model files

def cards(text):
    """Lines with continuations joined and comments dropped (also after ';')."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SimError("a continuation line opens the file")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def assignments(text):
    """name = value pairs of a card's tail, where a value is a braced expression or a word."""
    found = {}
    for match in re.finditer(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)", text):
        value = match.group(2)
        if value[0] in "{'":
            value = value[1:-1]
        found[match.group(1).lower()] = value.strip()
    return found


def subcircuit(text, name):
    """Header card, header parameters, .param values, elements and models of one subcircuit."""
    body, header_card, closed = None, None, False
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body, header_card = [], card
        elif body is not None and keyword == ".ends":
            closed = True
            break
        elif body is not None and keyword == ".subckt":
            break
        elif body is not None:
            body.append(card)
    if body is None:
        raise SimError(f"no subcircuit {name} in the model file")
    if not closed:
        raise SimError(f"subcircuit {name} is not closed")
    params, elements, models = {}, [], []
    for card in body:
        if card.lower().startswith(".param"):
            params.update(assignments(card[len(".param"):]))
        elif card.lower().startswith(".model"):
            models.append(card)
        else:
            elements.append(card)
    return header_card, assignments(header_card), params, elements, models


class Arithmetic(ast.NodeVisitor):
    """Evaluates a SPICE parameter expression of numbers, names and + - * / **."""

    OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
                 ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
                 ast.UAdd: operator.pos}

    def __init__(self, names):
        self.names = names

    def evaluate(self, text):
        try:
            return self.visit(ast.parse(text.strip(), mode="eval").body)
        except SyntaxError:
            raise SimError(f"cannot read the expression {text!r}") from None

    def visit_Constant(self, node):
        if not isinstance(node.value, (int, float)):
            raise SimError(f"{node.value!r} is not a number")
        return float(node.value)

    def visit_Name(self, node):
        if node.id not in self.names:
            raise SimError(f"the expression uses {node.id}, which has no value here")
        return self.names[node.id]

    def visit_BinOp(self, node):
        kind = type(node.op)
        if kind not in self.OPERATORS:
            raise SimError("the expression has an operator that is not read")
        return self.OPERATORS[kind](self.visit(node.left), self.visit(node.right))

    def visit_UnaryOp(self, node):
        kind = type(node.op)
        if kind not in self.OPERATORS:
            raise SimError("the expression has an operator that is not read")
        return self.OPERATORS[kind](self.visit(node.operand))

    def generic_visit(self, node):
        raise SimError(f"the expression holds a {type(node).__name__}, which is not read")


# the model note

def global_numbers(text):
    """The .param values of a model file outside its subcircuits that are plain numbers."""
    found, depth = {}, 0
    for card in cards(text):
        keyword = card.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif keyword == ".param" and not depth:
            for name, value in assignments(card[len(".param"):]).items():
                try:
                    found[name] = float(value)
                except ValueError:
                    pass
    return found


def body_coefficients(pdk_root, res, model="res_xhigh_po", kit="sky130"):
    """tc1, tc2 and tnom of the body of the kit's MODEL at a passives corner, from the kit's files."""
    folder = Path(pdk_root) / KITS.get(kit, kit) / KIT / "continuous"
    try:
        models = (folder / "models_resistors.spice").read_text()
        parameters = (folder / f"parameters_res_{res}.spice").read_text()
    except OSError as error:
        raise SimError(f"cannot read the kit's resistor models: {error}") from None
    sheet = f"sw_sky130_fd_pr__{model}_rs"
    found = re.search(rf"^\.param\s+{sheet}\s*=\s*\{{([^}}]*)\}}", parameters, re.MULTILINE)
    if not found:
        raise SimError(f"the kit gives no sheet resistance of {model} at res {res}")

    _, _, _, elements, cards_of_models = subcircuit(models, f"sky130_fd_pr__{model}")
    body = next((card.split() for card in elements if card.split()[0].lower() == "rbody"), [])
    card = next((c for c in cards_of_models if len(body) > 3 and c.split()[1].lower() == body[3].lower()), "")
    fields = assignments(card.split(None, 3)[3]) if len(card.split()) > 3 else {}
    if not {"tc1", "tc2", "tnom"} <= set(fields):
        raise SimError(f"the body of {model} has no model with tc1, tc2 and tnom")

    names = global_numbers(models)
    names[sheet] = Arithmetic({"corner_factor": 1.0}).evaluate(found.group(1))
    return tuple(Arithmetic(names).evaluate(fields[key].lower()) for key in ("tc1", "tc2", "tnom"))


@dataclass
class UnitRun:
    corner: Corner
    temp: float
    model: str
    folder: Path = None
    resistance: float = None
    noise: float = None
    error: str = ""


def unit_deck(head, model, wrapper=UNIT_WRAPPER, length=UNIT_LENGTH):
    return (f"{head}"
            "I1 0 a dc 0.5u ac 1\n"
            f"X1 a 0 0 sky130_fd_pr__{model}_{wrapper} l={length}\n"
            ".control\n"
            "op\n"
            "let resistance = v(a) / 0.5u\n"
            'echo "resistance = $&resistance"\n'
            "noise v(a) I1 lin 2 1k 2k\n"
            "setplot noise1\n"
            "let density = onoise_spectrum[0]\n"
            'echo "density = $&density"\n'
            ".endc\n.end\n")


def unit_figures(output):
    """Resistance and noise density at 1 kHz of a unit run; a missing or impossible figure fails."""
    found = parse_figures(output)
    if "resistance" not in found or "density" not in found:
        raise SimError("the unit run prints no resistance or no noise")
    resistance, noise = found["resistance"][0], found["density"][0]
    if resistance <= 0 or noise < 0:
        raise SimError(f"the unit run reads {resistance:g} ohm and {noise:g} V/rtHz")
    return resistance, noise


def execute_unit(unit, pdk_root, out, timeout, kit="sky130"):
    """One unit of the kit's model at its corner and temperature: its resistance and noise at 1 kHz."""
    corner = Corner(unit.corner.name, unit.corner.process, unit.corner.vdd, unit.temp,
                    unit.corner.res, unit.corner.cap)
    unit.folder = Path(out) / f"{unit.model}_{corner.process}_{corner.res}_{unit.temp:g}"
    try:
        head = header(corner, pdk_root, kit=kit)
        unit.resistance, unit.noise = unit_figures(run_ngspice(unit.folder, unit_deck(head, unit.model),
                                                               timeout))
    except (SimError, OSError) as error:
        unit.error = str(error)
    return unit


def passives_corners(corners):
    """The typical corner, and the first corner of each passives corner in the configuration."""
    typical = next((c for c in corners if c.name == "tt"), corners[0])
    found = {}
    for corner in [typical] + list(corners):
        found.setdefault(corner.res, corner)
    return typical, list(found.values())


def unit_plan(corners):
    """Each model at 27 C at the typical corner, and at -40, 25 and 125 C at each passives corner."""
    typical, passives = passives_corners(corners)
    units = []
    for model in NOTE_MODELS:
        units.append(UnitRun(typical, NOISE_TEMP, model))
        units += [UnitRun(corner, temp, model) for corner in passives
                  for temp in (SLOPE_TEMPS[0], REFERENCE_TEMP, SLOPE_TEMPS[1])]
    return units


def thermal(resistance, temp):
    """4kTR as a noise density in V/rtHz."""
    return math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * resistance)


def polynomial(coefficients, temp):
    tc1, tc2, tnom = coefficients
    step = temp - tnom
    return 1 + tc1 * step + tc2 * step * step


def unit_checks(units, coefficients):
    """Records of the note's table and the failures of res_high_po.

    coefficients gives (tc1, tc2, tnom) of each model's body by (model, res).
    """
    failures = [f"{u.model} at {u.corner.process}, res {u.corner.res}, {u.temp:g} C did not run: {u.error}"
                for u in units if u.error]
    if failures:
        return [], failures
    records = []

    def find(model, corner, temp):
        for u in units:
            if u.model == model and u.corner.res == corner.res and u.temp == temp:
                return u
        raise SimError(f"no run of {model} at res {corner.res} and {temp:g} C")

    def judge(model, check, corner, temp, simulated, expected, tolerance, digits, unit=""):
        error = abs(simulated / expected - 1)
        met = error <= tolerance
        records.append([model, check, f"{corner.process}, res {corner.res}", f"{temp:g}",
                        f"{simulated:.{digits}f}{unit}", f"{expected:.{digits}f}{unit}",
                        f"{error:.2%}", "met" if met else "missed"])
        if not met and model == RELIED:
            failures.append(f"{check} of {model} at {corner.process}, res {corner.res}, {temp:g} C: "
                            f"{simulated:.4g} against {expected:.4g}, off by {error:.2%}, "
                            f"more than {tolerance:.1%}")

    try:
        typical, passives = passives_corners([u.corner for u in units])
        for model in NOTE_MODELS:
            unit = find(model, typical, NOISE_TEMP)
            judge(model, f"noise at 1 kHz, 4kTR of {unit.resistance / 1e3:.2f} kohm", typical, NOISE_TEMP,
                  unit.noise * 1e9, thermal(unit.resistance, NOISE_TEMP) * 1e9, NOISE_TOLERANCE, 2, " nV/rtHz")
            for corner in passives:
                body = coefficients[(model, corner.res)]
                reference = find(model, corner, REFERENCE_TEMP).resistance
                for temp in SLOPE_TEMPS:
                    judge(model, f"R({temp:g} C) / R({REFERENCE_TEMP} C)", corner, temp,
                          find(model, corner, temp).resistance / reference,
                          polynomial(body, temp) / polynomial(body, REFERENCE_TEMP), SLOPE_TOLERANCE, 4)
    except (SimError, KeyError) as error:
        failures.append(f"the note cannot be judged: {error}")
    return records, failures


# tables

NOTE_HEADINGS = ["Model", "Check", "Corner", "Temp (C)", "Simulated", "From the kit", "Off by", "Status"]


def markdown(headings, records):
    lines = ["| " + " | ".join(headings) + " |", "|" + " --- |" * len(headings)]
    return lines + ["| " + " | ".join(record) + " |" for record in records]


def rst(caption, headings, records):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for record in [headings] + records:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {value}" for value in record[1:]]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="One unit of res_xhigh_po and of res_high_po against 4kTR and the kit's coefficients.")
    parser.add_argument("config", help="the signoff configuration whose corners are run, "
                                       "e.g. signoff/bandgap.toml")
    parser.add_argument("--out", default="build/resistor_note")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one ngspice thread each")
    parser.add_argument("--timeout", type=int, default=300, help="seconds before a hung run fails")
    args = parser.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimError("PDK_ROOT is not set")
        corners, kit = read_corners(args.config)
        if not corners:
            raise SimError(f"{args.config} names no corner")
        units = unit_plan(corners)
        coefficients = {(u.model, u.corner.res): body_coefficients(pdk_root, u.corner.res, u.model, kit)
                        for u in units}
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            units = list(pool.map(lambda u: execute_unit(u, pdk_root, args.out, args.timeout, kit), units))
    except SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    records, failures = unit_checks(units, coefficients)
    print(f"One unit of each poly resistor (_{UNIT_WRAPPER} wrapper, l = {UNIT_LENGTH} um) in signoff's "
          f"simulation, against 4kTR at {NOISE_TEMP} C and the kit's coefficients of its body\n")
    print("\n".join(markdown(NOTE_HEADINGS, records)))
    print(f"\n{RELIED} must meet every check, within {NOISE_TOLERANCE:.1%} for the noise and "
          f"{SLOPE_TOLERANCE:.1%} for the ratios.")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
