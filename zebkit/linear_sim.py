"""Second simulation of every bench with a linear copy of res_xhigh_po.

The kit's res_xhigh_po body is a behavioural source in ngspice 45, with no
thermal noise and no temperature coefficient. This module runs the benches of
a signoff configuration once more, on the same cell netlists and bench decks
and at the same corners, with a linear copy of that model read ahead of the
kit's files. It prints every row of the specification beside signoff's figure
for the same corner and fails on a run that cannot run, a figure that cannot be
read, a row that misses without a row NAME:linear:ROW in the pending list, and
such a row that is listed while the row passes.
"""

import argparse
import ast
import csv
import hashlib
import json
import math
import operator
import os
import re
import shlex
import statistics
import subprocess
import sys
import time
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
PROJECT = "zebkit"
KITS = {"sky130": "sky130A"}
BENCH_KEYS = {"name", "deck", "command", "cell"}

# one unit of the copy against 4kTR, the kit at 25 C and the kit's coefficients
WRAPPERS = ["0p35", "0p69", "1p41", "2p85", "5p73"]
SLOPE_WRAPPER = "1p41"
UNIT_LENGTH = 50
BOLTZMANN = 1.380649e-23
NOISE_TOLERANCE = 0.05
MATCH_TOLERANCE = 0.01
SLOPE_TOLERANCE = 0.01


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

def read_config(path):
    """Corners, rows and benches of a signoff configuration and its included files."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"cannot read {path}: {error}") from None
    parts = [config]
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        try:
            parts.append(tomllib.loads(Path(name).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SimError(f"cannot read {name}: {error}") from None

    try:
        return configuration(parts)
    except (KeyError, TypeError, ValueError) as error:
        raise SimError(f"the configuration cannot be read: {error!r}") from None


def configuration(parts):
    corners, rows, benches = [], [], {}
    library = {}
    for part in parts:
        library.update(part.get("library", {}))
        for entry in part.get("corner", []):
            if entry.get("params"):
                raise SimError(f"corner {entry['name']} sets params, which the second simulation does not apply")
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "nom"), entry.get("cap", "nom")))
        for entry in part.get("bench", []):
            extra = sorted(set(entry) - BENCH_KEYS)
            if extra:
                raise SimError(f"bench {entry['name']} sets {extra[0]}, which the second simulation does not apply")
            benches[entry["name"]] = entry
        library.setdefault("cells", []).extend(entry["name"] for entry in part.get("cell", []))
        for entry in part.get("spec", []):
            bench, _, figure = entry["figure"].partition(".")
            if "at" in entry:
                raise SimError(f"row {entry['name']} sweeps 'at', which the second simulation does not apply")
            rows.append(Row(entry["name"], bench, figure, entry.get("unit", ""), entry.get("min"),
                            entry.get("max"), int(entry.get("samples", 0)), entry.get("statistic", ""),
                            bool(entry.get("stretch", False))))
    if not corners:
        raise SimError("the configuration names no corner")
    kits = {part["kit"] for part in parts if "kit" in part}
    if len(kits) != 1:
        raise SimError("the configuration names no kit, or more than one")
    library["kit"] = kits.pop()
    # rows of figures that no bench prints (areas) are not simulated
    rows = [r for r in rows if r.bench in benches]
    return corners, rows, benches, library


def read_pending(path, project=PROJECT):
    """Rows PROJECT:linear:ROW of a pending list, by row name."""
    listed = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimError(f"cannot read the pending list: {error}") from None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        if key.startswith(f"{project}:linear:"):
            listed[key.split(":", 2)[2]] = reason[0] if reason else ""
    return listed


def stale_inputs(report_path, root="."):
    """Netlists and decks of a signoff report whose contents have changed since the run.

    Layouts are left out, because a GDS written again carries a new time stamp.
    """
    try:
        report = json.loads(Path(report_path).read_text())
        inputs = report["inputs"]
    except (OSError, ValueError, KeyError, TypeError):
        raise SimError(f"signoff's report {report_path} cannot be read") from None
    if not inputs:
        raise SimError(f"signoff's report {report_path} lists no input files")
    stale = []
    for name, digest in sorted(inputs.items()):
        if not name.endswith(".spice"):
            continue
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return stale


def read_signoff(path):
    """signoff's figures by (row, corner) from its values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise SimError(f"cannot read signoff's figures: {error}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise SimError(f"signoff's figures in {path} have no row, where and value columns")
    found = {}
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise SimError(f"signoff's figure of {record['row']} at {record['where']} is not a number") from None
        found[(record["row"], record["where"].split(",")[0].strip())] = value
    return found


# decks

def header(corner, pdk_root, copy, sample=0, kit="sky130"):
    """The model header of one run, with the linear copy ahead of every kit file."""
    if kit not in KITS:
        raise SimError(f"kit {kit} is not one that the second simulation knows")
    if not (Path(pdk_root) / KITS[kit]).is_dir():
        raise SimError(f"no {KITS[kit]} under PDK_ROOT")
    kit = Path(pdk_root) / KITS[kit] / KIT
    continuous = kit / "continuous"
    passives = f"res_{PASSIVES[corner.res]}__cap_{PASSIVES[corner.cap]}"
    lines = [f"* second simulation at {corner.name}, with the linear copy of res_xhigh_po"
             if copy else f"* {corner.name}, with the kit's res_xhigh_po"]
    if copy:
        lines.append(f".include {Path(copy).resolve()}")
    lines += [f".param MC_MM_SWITCH={1 if sample else 0}",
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

def plan(corners, rows, benches):
    """Every bench at every corner, and the mismatch samples of rows that ask for them."""
    runs = [Run(bench, corner) for bench in benches for corner in corners]
    typical = next((c for c in corners if c.name == "tt"), corners[0])
    for row in rows:
        for sample in range(1, row.samples + 1):
            if not any(r.bench == row.bench and r.sample == sample for r in runs):
                runs.append(Run(row.bench, typical, sample))
    return runs


def execute(run, benches, library, pdk_root, copy, out, timeout):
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
        head = header(run.corner, pdk_root, copy, run.sample, library.get("kit", "sky130"))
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


# the copy, one unit at a time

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


def body_coefficients(pdk_root, res, kit="sky130"):
    """tc1 and tc2 of the kit's xhigh_po body at a passives corner, from the kit's files."""
    folder = Path(pdk_root) / KITS.get(kit, kit) / KIT / "continuous"
    try:
        models = (folder / "models_resistors.spice").read_text()
        parameters = (folder / f"parameters_res_{res}.spice").read_text()
    except OSError as error:
        raise SimError(f"cannot read the kit's resistor models: {error}") from None
    sheet = re.search(r"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([^}]*)\}", parameters,
                      re.MULTILINE)
    model = re.search(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^}]*)\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)",
                      models, re.MULTILINE)
    if not sheet or not model:
        raise SimError("the kit's xhigh_po sheet resistance or body coefficients cannot be read")
    rs = Arithmetic({"corner_factor": 1.0}).evaluate(sheet.group(1))
    tc1 = Arithmetic({"sw_sky130_fd_pr__res_xhigh_po_rs": rs}).evaluate(model.group(1))
    return tc1, Arithmetic({}).evaluate(model.group(2)), Arithmetic({}).evaluate(model.group(3))


@dataclass
class UnitRun:
    corner: Corner
    temp: float
    wrapper: str
    linear: bool
    folder: Path = None
    resistance: float = None
    noise: float = None
    error: str = ""


def unit_deck(head, wrapper, length=UNIT_LENGTH):
    return (f"{head}"
            "I1 0 a dc 0.5u ac 1\n"
            f"X1 a 0 0 sky130_fd_pr__res_xhigh_po_{wrapper} l={length}\n"
            ".control\n"
            "op\n"
            "let resistance = v(a) / 0.5u\n"
            'echo "resistance = $&resistance"\n'
            "noise v(a) I1 lin 2 1k 2k\n"
            "setplot noise1\n"
            "let density = onoise_spectrum[0]\n"
            'echo "density = $&density"\n'
            ".endc\n.end\n")


def execute_unit(unit, pdk_root, copy, out, timeout, kit="sky130"):
    """One unit of xhigh_po, in the kit's model or the copy: its resistance and noise at 1 kHz."""
    corner = Corner(unit.corner.name, unit.corner.process, unit.corner.vdd, unit.temp,
                    unit.corner.res, unit.corner.cap)
    model = "linear" if unit.linear else "kit"
    unit.folder = Path(out) / "unit" / f"{model}_{unit.wrapper}_{corner.process}_{corner.res}_{unit.temp:g}"
    try:
        head = header(corner, pdk_root, copy if unit.linear else None, kit=kit)
        output = run_ngspice(unit.folder, unit_deck(head, unit.wrapper), timeout)
        found = parse_figures(output)
        if "resistance" not in found or "density" not in found:
            raise SimError("the unit run prints no resistance or no noise")
        unit.resistance, unit.noise = found["resistance"][0], found["density"][0]
    except FileNotFoundError as error:
        unit.error = f"{error.filename} does not exist"
    except (SimError, OSError) as error:
        unit.error = str(error)
    return unit


def unit_plan(corners):
    """Units at 25 and 27 C through every wrapper at the typical corner, and at -40, 25
    and 125 C through one wrapper at each passives corner."""
    typical = next((c for c in corners if c.name == "tt"), corners[0])
    units = []
    for wrapper in WRAPPERS:
        for temp in (25, 27):
            units += [UnitRun(typical, temp, wrapper, linear) for linear in (False, True)]
    seen = set()
    for corner in corners:
        key = (corner.process, corner.res)
        if key in seen:
            continue
        seen.add(key)
        for temp in (-40, 25, 125):
            if corner is typical and temp == 25:
                continue
            units += [UnitRun(corner, temp, SLOPE_WRAPPER, linear) for linear in (False, True)]
    return units


def unit_checks(units, coefficients):
    """Lines of the unit table and the failures of the copy.

    coefficients gives (tc1, tc2, tnom) of the body by passives corner.
    """
    failures = [f"unit {u.wrapper} at {u.corner.process} {u.temp:g} C did not run: {u.error}"
                for u in units if u.error]
    if failures:
        return [], failures

    def find(corner, temp, wrapper, linear):
        for u in units:
            if ((u.corner.process, u.corner.res) == (corner.process, corner.res) and u.temp == temp
                    and u.wrapper == wrapper and u.linear == linear):
                return u
        raise SimError(f"no unit run {wrapper} at {corner.process} {temp:g} C")

    records = []

    def judge(check, wrapper, corner, temp, kit, copy, expected, tolerance, unit):
        error = abs(copy / expected - 1)
        status = "met" if error <= tolerance else f"off by {error:.1%}"
        unit = f" {unit}" if unit else ""
        records.append([check, f"_{wrapper}", f"{corner.process}, res {corner.res}", f"{temp:g}",
                        f"{kit:.5g}{unit}", f"{copy:.5g}{unit}",
                        f"{expected:.5g}{unit} within {tolerance:.0%}", status])
        if error > tolerance:
            failures.append(f"{check} of the copy through _{wrapper} at {corner.process} {temp:g} C: "
                            f"{copy:.5g} against {expected:.5g}, off by {error:.1%}")

    try:
        typical = next(u.corner for u in units if u.temp == 27)
        for wrapper in WRAPPERS:
            kit, copy = find(typical, 27, wrapper, False), find(typical, 27, wrapper, True)
            thermal = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * copy.resistance)
            judge("noise at 1 kHz, 4kTR", wrapper, typical, 27, kit.noise * 1e9, copy.noise * 1e9,
                  thermal * 1e9, NOISE_TOLERANCE, "nV/rtHz")
        for wrapper in WRAPPERS:
            kit, copy = find(typical, 25, wrapper, False), find(typical, 25, wrapper, True)
            judge("resistance, kit's at 25 C", wrapper, typical, 25, kit.resistance / 1e3,
                  copy.resistance / 1e3, kit.resistance / 1e3, MATCH_TOLERANCE, "kohm")
        corners = []
        for u in units:
            if u.wrapper == SLOPE_WRAPPER and u.temp == 125 and u.corner not in corners:
                corners.append(u.corner)
        for corner in corners:
            kit25, copy25 = find(corner, 25, SLOPE_WRAPPER, False), find(corner, 25, SLOPE_WRAPPER, True)
            if corner is not typical:
                judge("resistance, kit's at 25 C", SLOPE_WRAPPER, corner, 25, kit25.resistance / 1e3,
                      copy25.resistance / 1e3, kit25.resistance / 1e3, MATCH_TOLERANCE, "kohm")
            tc1, tc2, tnom = coefficients[corner.res]
            for temp in (-40, 125):
                kit, copy = find(corner, temp, SLOPE_WRAPPER, False), find(corner, temp, SLOPE_WRAPPER, True)
                step = temp - tnom
                judge(f"R({temp:g} C) / R(25 C)", SLOPE_WRAPPER, corner, temp,
                      kit.resistance / kit25.resistance, copy.resistance / copy25.resistance,
                      1 + tc1 * step + tc2 * step ** 2, SLOPE_TOLERANCE, "")
    except SimError as error:
        failures.append(str(error))
    return records, failures


# table

def worst(values, row):
    """The value that lies worst against the row's limit (least for a minimum)."""
    if row.least is not None and row.most is None:
        return min(values)
    if row.most is not None and row.least is None:
        return max(values)
    least = -math.inf if row.least is None else row.least
    most = math.inf if row.most is None else row.most
    return max(values, key=lambda v: max(least - v, v - most))


def meets(value, row):
    return ((row.least is None or value >= row.least) and (row.most is None or value <= row.most))


def statistic(values, name):
    if len(values) < 2:
        raise SimError("a statistic needs at least two samples")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    table = {"sigma": sigma, "mean": mean}
    if mean:
        table["sigma/mean"] = sigma / mean
    if name not in table:
        raise SimError(f"statistic {name!r} is not computed by the second simulation")
    return table[name]


def figures_of(row, runs, corners):
    """(corner, value) of a row in the second simulation, where each value is the run's worst."""
    found = []
    if row.samples:
        typical = next((c for c in corners if c.name == "tt"), corners[0])
        values = []
        for run in runs:
            if run.bench == row.bench and 0 < run.sample <= row.samples:
                if row.figure not in run.figures:
                    raise SimError(f"{row.bench} sample {run.sample} prints no {row.figure}")
                values.append(worst(run.figures[row.figure], row))
        if len(values) != row.samples:
            raise SimError(f"{row.name} has {len(values)} of {row.samples} samples")
        value = statistic(values, row.statistic) if row.statistic else worst(values, row)
        return [(typical.name, value)]
    for corner in corners:
        run = next((r for r in runs if r.bench == row.bench and r.corner.name == corner.name
                    and not r.sample), None)
        if run is None or row.figure not in run.figures:
            raise SimError(f"{row.bench} at {corner.name} prints no {row.figure}")
        found.append((corner.name, worst(run.figures[row.figure], row)))
    return found


def limit_text(row):
    parts = []
    if row.least is not None:
        parts.append(f"at least {row.least:g}")
    if row.most is not None:
        parts.append(f"at most {row.most:g}")
    return " and ".join(parts)


def table(rows, runs, corners, signoff, pending, project=PROJECT):
    """Records of every row at every corner in both simulations, a worst line per row, and the failures."""
    failures, records, summary = [], [], []
    for run in runs:
        if run.error:
            failures.append(f"{run.bench} at {run.label} did not run: {run.error}")
    if failures:
        return records, summary, failures

    for row in rows:
        try:
            found = figures_of(row, runs, corners)
        except SimError as error:
            failures.append(str(error))
            continue
        missed = []
        for corner, value in found:
            theirs = signoff.get((row.name, corner))
            if theirs is None:
                failures.append(f"signoff gives no figure of {row.name} at {corner}")
            status = "met" if meets(value, row) else "missed"
            if status == "missed":
                missed.append(corner)
            where = corner + (f", {row.statistic} of {row.samples} samples" if row.statistic else "")
            records.append([row.name, limit_text(row), where, "none" if theirs is None else f"{theirs:.6g}",
                            f"{value:.6g}", row.unit, status])
        bad = worst([v for _, v in found], row)
        where = next(c for c, v in found if v == bad)
        summary.append(f"{row.name}: worst {bad:.6g} {row.unit} at {where}"
                       + (f", missed at {', '.join(missed)}" if missed else ""))
        key = f"{project}:linear:{row.name}"
        if missed and row.name not in pending:
            failures.append(f"{row.name} misses at {', '.join(missed)} and {key} is not in the pending list")
        if not missed and row.name in pending:
            failures.append(f"{key} is listed, but the row is met at every corner")
    names = {r.name for r in rows}
    for name in pending:
        if name not in names:
            failures.append(f"{project}:linear:{name} names no row that the second simulation measures")
    return records, summary, failures


def bench_figures(runs, corners):
    """Every figure of each bench's corner runs, as (bench, headings, records) for the design page."""
    tables = []
    for bench in dict.fromkeys(run.bench for run in runs):
        nominal = {run.corner.name: run for run in runs if run.bench == bench and not run.sample}
        names = list(dict.fromkeys(name for run in nominal.values() for name in run.figures))
        records = [[f"``{name}``"] + [f"{nominal[c.name].figures[name][0]:.4g}"
                                      if c.name in nominal and name in nominal[c.name].figures else "none"
                                      for c in corners] for name in names]
        tables.append((bench, ["Figure"] + [c.name for c in corners], records))
    return tables


UNIT_HEADINGS = ["Check", "Wrapper", "Corner", "Temp (C)", "Kit's model", "Linear copy", "Expected", "Status"]
ROW_HEADINGS = ["Row", "Limit", "Corner", "signoff run", "Second simulation", "Unit", "Status"]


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
    parser = argparse.ArgumentParser(description="Second simulation with the linear copy of res_xhigh_po.")
    parser.add_argument("config", help="the signoff configuration, e.g. signoff/bandgap.toml")
    parser.add_argument("--copy", required=True, help="the linear copy of the model")
    parser.add_argument("--signoff", required=True, help="signoff's spec/values.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/linear")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--timeout", type=int, default=900, help="seconds before a hung run fails")
    parser.add_argument("--rst", help="also write both tables as reStructuredText to this file")
    parser.add_argument("--revision", default="", help="the commit that the tables name")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimError("PDK_ROOT is not set")
        if not Path(args.copy).is_file():
            raise SimError(f"the linear copy {args.copy} does not exist")
        corners, rows, benches, library = read_config(args.config)
        if "schematic" not in library:
            raise SimError("the configuration's [library] gives no schematic netlist")
        signoff = read_signoff(args.signoff)
        stale = stale_inputs(Path(args.signoff).parent.parent / "report.json")
        if stale:
            raise SimError(f"signoff's figures were made from another {stale[0]}; run signoff first")
        pending = read_pending(args.pending)
        kit = library["kit"]
        coefficients = {c.res: body_coefficients(pdk_root, c.res, kit) for c in corners}
        runs, units = plan(corners, rows, benches), unit_plan(corners)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            units = list(pool.map(lambda u: execute_unit(u, pdk_root, args.copy, args.out,
                                                         args.timeout, kit), units))
            runs = list(pool.map(lambda r: execute(r, benches, library, pdk_root, args.copy,
                                                   args.out, args.timeout), runs))
        unit_records, unit_failures = unit_checks(units, coefficients)
        records, summary, failures = table(rows, runs, corners, signoff, pending)
    except SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    took = time.monotonic() - start
    print(f"One res_xhigh_po unit, l = {UNIT_LENGTH} um, in the kit's model and in the linear copy\n")
    print("\n".join(markdown(UNIT_HEADINGS, unit_records)))
    print("\nEvery row in signoff's simulation and in the second simulation\n")
    print("\n".join(markdown(ROW_HEADINGS, records) + [""] + summary))
    print(f"\n{len(units) + len(runs)} runs on {args.jobs} cores in {took:.0f} s")
    if args.rst:
        revision = f" of {args.revision}" if args.revision else ""
        text = [".. Written by zebkit/linear_sim.py (make figures) from the run named in each caption; "
                "do not edit.", ""]
        text += rst(f"Every row on the schematic{revision}, in signoff run and in the second "
                    f"simulation ({len(units) + len(runs)} runs in {took:.0f} s on {args.jobs} cores)",
                    ROW_HEADINGS, records)
        text += rst(f"One res_xhigh_po unit of l = {UNIT_LENGTH} um in the kit's model and in the "
                    f"linear copy, from the same run{revision}", UNIT_HEADINGS, unit_records)
        for bench, headings, records in bench_figures(runs, corners):
            text += rst(f"{bench} in the second simulation, from the same run{revision}", headings, records)
        Path(args.rst).write_text("\n".join(text))
    failures = unit_failures + failures
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
