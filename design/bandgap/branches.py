"""Every VDD branch of the bandgap by device, on the transistor-level schematic.

The script follows the port map of every instance down from the top cell and takes each device
with a terminal on VDD, whatever its model. A zero-volt source goes in series with those
terminals, and the op bench runs at each corner, built as signoff builds it, with the sources'
currents read at the end. The branches must add up to the supply current, so a device that the
search misses shows. The run also gives the gate bus over A1's tail node.
"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design" / "bandgap"))

from zebkit import linear_sim as sim  # noqa: E402
import turnon_study  # noqa: E402

CONFIG = "signoff/bandgap.toml"
BENCH = "op"
TOP = "bandgap"
SUPPLY = "VDD"
DUT = "xdut"
CORNERS = ("tt", "ss_cold")
MOST_JOBS = 4

# A1's tail node, as the instance of the input quad and its port
TAIL = ("xquad", "TAIL")

# limits
SUM_TOLERANCE = 1e-3
HEADROOM_LEAST = 0.15

# terminals of the primitive elements by their first letter; a kit device is an X instance
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4,
         "m": 4, "j": 3}
UNIT = re.compile(r"(_\d+|\[\d+\])$")
KIT_PREFIX = "sky130_fd_pr__"
# the op bench's figures
OP_FIGURES = ("vref", "idd_ua", "vbg", "va", "x", "y", "gate", "a2out")


class BranchError(RuntimeError):
    pass


# netlist

@dataclass
class Card:
    text: str
    first: int
    last: int


@dataclass
class Cell:
    name: str
    ports: list
    cards: list = field(default_factory=list)


@dataclass
class Branch:
    path: tuple
    device: str
    cell: str
    model: str
    nets: list

    @property
    def name(self):
        return ".".join(self.path + (self.device,))

    @property
    def figure(self):
        return "i_" + re.sub(r"\W", "_", self.name).lower() + "_ua"


def cards(text):
    """Cards of a netlist with their continuation lines joined, and the lines that each spans."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            found[-1].text += " " + line[1:].strip()
            found[-1].last = index
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append(Card(line.strip(), index, index))
    return found


def cells_of(all_cards):
    cells, current = {}, None
    for card in all_cards:
        words = card.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BranchError("a .subckt card names no subcircuit")
            current = Cell(words[1], [w for w in words[2:] if "=" not in w])
            cells[current.name.lower()] = current
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and not keyword.startswith("."):
            current.cards.append(card)
    return cells


def globals_of(all_cards):
    return {word.lower() for card in all_cards if card.text.split()[0].lower() == ".global"
            for word in card.text.split()[1:]}


def terminals(card, cell):
    """The nodes of an element card, and the subcircuit or model that it calls."""
    words = card.text.split()
    kind = words[0][0].lower()
    if kind == "x":
        end = next((i for i, word in enumerate(words) if "=" in word), len(words))
        if end < 3:
            raise BranchError(f"{cell}: instance {words[0]} names no subcircuit")
        return words[1:end - 1], words[end - 1]
    if kind not in NODES or len(words) <= NODES[kind]:
        raise BranchError(f"{cell}: the branch search does not read the terminals of {words[0]}")
    count = NODES[kind]
    return words[1:count + 1], words[count + 1] if kind in "dmj" and len(words) > count + 1 else kind.upper()


def find_branches(text, top=TOP, supply=SUPPLY):
    """Every device with a terminal on the top cell's SUPPLY, down every level of instances."""
    all_cards = cards(text)
    cells = cells_of(all_cards)
    shared = globals_of(all_cards) & {supply.lower()}
    if top.lower() not in cells:
        raise BranchError(f"the netlist holds no subcircuit {top}")
    if supply.lower() not in {port.lower() for port in cells[top.lower()].ports}:
        raise BranchError(f"{top} has no port {supply}")
    found = []

    def walk(cell, path, nets, depth):
        if depth > len(cells):
            raise BranchError(f"{cell.name} instantiates itself")
        for card in cell.cards:
            nodes, callee = terminals(card, cell.name)
            on_supply = [node for node in nodes if node.lower() in nets]
            name = card.text.split()[0]
            if callee.lower() in cells:
                child = cells[callee.lower()]
                if len(nodes) != len(child.ports):
                    raise BranchError(f"{cell.name}: {name} gives {len(nodes)} nodes to the "
                                      f"{len(child.ports)} ports of {child.name}")
                inner = {port.lower() for port, node in zip(child.ports, nodes) if node.lower() in nets}
                if inner or shared:
                    walk(child, path + (name,), inner | shared, depth + 1)
            elif on_supply:
                model = callee[len(KIT_PREFIX):] if callee.lower().startswith(KIT_PREFIX) else callee
                found.append(Branch(path, name, cell.name, model, sorted({n.lower() for n in on_supply})))

    walk(cells[top.lower()], (), {supply.lower()} | shared, 0)
    if not found:
        raise BranchError(f"no device of {top} has a terminal on {supply}")

    # names that differ only in their punctuation would share one figure
    figures = {}
    for branch in found:
        if branch.figure in figures:
            raise BranchError(f"{figures[branch.figure]} and {branch.name} give the same figure {branch.figure}")
        figures[branch.figure] = branch.name
    return found


def ammeter(device, net):
    word = re.sub(r"\W", "_", device)
    return f"VBR_{word}_{net}".upper()


def with_ammeters(text, branches):
    """The netlist with a zero-volt source between each branch's supply net and its device.

    Each supply terminal of the device moves onto a node of its own, fed from the net through
    the source, so that the source's current is the device's current from that net.
    """
    all_cards = cards(text)
    cells = cells_of(all_cards)
    nets = {}
    for branch in branches:
        nets.setdefault((branch.cell.lower(), branch.device.lower()), set()).update(branch.nets)
    lines = text.splitlines()
    replaced = {}
    for key, cell in cells.items():
        used = {node.lower() for card in cell.cards for node in terminals(card, cell.name)[0]}
        used |= {port.lower() for port in cell.ports}
        names = {card.text.split()[0].lower() for card in cell.cards}
        for card in cell.cards:
            words = card.text.split()
            supplies = nets.get((key, words[0].lower()))
            if not supplies:
                continue
            count = len(terminals(card, cell.name)[0])
            sources = []
            for net in sorted(supplies):
                source = ammeter(words[0], net)
                node = f"{source[1:]}_NODE"
                if source.lower() in names or node.lower() in used:
                    raise BranchError(f"{cell.name} already holds {source} or {node}")
                names.add(source.lower())
                words[1:count + 1] = [node if w.lower() == net else w for w in words[1:count + 1]]
                sources.append(f"{source} {net.upper()} {node} dc 0")
            replaced[card.first] = (card.last, [" ".join(words)] + sources)
    kept, index = [], 0
    while index < len(lines):
        if index in replaced:
            last, new = replaced[index]
            kept += new
            index = last + 1
        else:
            kept.append(lines[index])
            index += 1
    return "\n".join(kept) + "\n"


def tail_net(text, top=TOP, tail=TAIL):
    """The net of the top cell on the given port of the given instance."""
    cells = cells_of(cards(text))
    instance, port = tail
    if top.lower() not in cells:
        raise BranchError(f"the netlist holds no subcircuit {top}")
    for card in cells[top.lower()].cards:
        if card.text.split()[0].lower() == instance.lower():
            nodes, callee = terminals(card, top)
            child = cells.get(callee.lower())
            ports = [p.lower() for p in child.ports] if child else []
            if port.lower() not in ports or len(nodes) != len(ports):
                raise BranchError(f"{instance} in {top} has no port {port}")
            return nodes[ports.index(port.lower())]
    raise BranchError(f"{top} holds no instance {instance}")


# runs

def block(branches, tail):
    """The control lines that read each branch's sources and A1's tail node."""
    lines = ["* every VDD branch, read by make branches"]
    for branch in branches:
        scope = ".".join((DUT,) + branch.path).lower()
        total = " + ".join(f"i(v.{scope}.{ammeter(branch.device, net).lower()})" for net in branch.nets)
        lines.append(f"let {branch.figure} = ({total}) * 1e6")
    lines.append(f"let tail_v = v({DUT}.{tail.lower()})")
    lines += turnon_study.echoes([branch.figure for branch in branches] + ["tail_v"]).splitlines()
    return "\n".join(lines) + "\n"


def branch_deck(bench, head, cells, branches, tail):
    try:
        return sim.bench_deck(turnon_study.with_block(bench, block(branches, tail)), head, "cells.spice", cells)
    except (turnon_study.StudyError, sim.SimError) as error:
        raise BranchError(str(error)) from None


@dataclass
class Point:
    corner: str
    figures: dict
    branches: dict

    @property
    def idd_ua(self):
        return self.figures["idd_ua"]

    @property
    def headroom(self):
        return self.figures["gate"] - self.figures["tail_v"]

    def devices(self):
        """Currents by device, with the units of an array added up under its name."""
        found = {}
        for key, value in self.branches.items():
            name = UNIT.sub("", key)
            found[name] = found.get(name, 0.0) + value
        return found

    def device(self, name):
        found = {key.lower(): value for key, value in self.devices().items()}
        if name.lower() not in found:
            raise BranchError(f"no VDD branch {name} at {self.corner}")
        return found[name.lower()]


def read_point(corner, output, branches):
    """The figures of one run; an ngspice error, a garbled or a missing figure fails."""
    try:
        found = sim.parse_figures(output)
    except sim.SimError as error:
        raise BranchError(f"{corner}: {error}") from None
    names = list(OP_FIGURES) + [branch.figure for branch in branches] + ["tail_v"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BranchError(f"{corner}: the run prints no {missing[0]}")
    repeated = [name for name in names if len(found[name]) != 1]
    if repeated:
        raise BranchError(f"{corner}: the run prints {repeated[0]} {len(found[repeated[0]])} times")
    figures = {name: found[name][0] for name in OP_FIGURES + ("tail_v",)}
    return Point(corner, figures, {branch.name: found[branch.figure][0] for branch in branches})


def measure(corners, bench, cells, pdk_root, out, jobs=2, timeout=600):
    """One run of the op bench with the branch sources at each corner; (points, errors) by corner."""
    branches = find_branches(cells)
    metered = with_ammeters(cells, branches)
    tail = tail_net(cells)

    def run(corner):
        folder = Path(out) / corner.name
        try:
            head = sim.header(corner, pdk_root)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(metered)
            output = sim.run_ngspice(folder, branch_deck(bench, head, metered, branches, tail), timeout)
            return corner.name, read_point(corner.name, output, branches), ""
        except (BranchError, sim.SimError, OSError) as error:
            return corner.name, None, f"{corner.name}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(run, corners))
    return {name: point for name, point, _ in done if point}, [error for _, _, error in done if error]


# checks

def check(point):
    """The failures of one corner: branches that do not add up, or too little room over the tail."""
    failures = []
    total = sum(point.branches.values())
    if not point.idd_ua > 0:
        failures.append(f"{point.corner}: the supply current is {point.idd_ua:.4g} uA")
    elif abs(total - point.idd_ua) > SUM_TOLERANCE * point.idd_ua:
        failures.append(f"{point.corner}: the branches add up to {total:.4f} uA against "
                        f"{point.idd_ua:.4f} uA from VDD")
    if point.headroom < HEADROOM_LEAST:
        failures.append(f"{point.corner}: the gate bus sits {point.headroom:.3f} V over A1's tail node, "
                        f"less than {HEADROOM_LEAST:g} V")
    return failures


def table(points, branches):
    """Branches by device with their units together, then the sums and the levels, one column per corner."""
    corners = list(points)
    rows = {}
    for branch in branches:
        name = UNIT.sub("", branch.name)
        row = rows.setdefault(name, {"model": branch.model, "units": 0})
        row["units"] += 1
    headings = ["Device", "Model", "Units"] + [f"{corner} (uA)" for corner in corners]
    records = [[name, row["model"], str(row["units"])] + [f"{points[c].device(name):.4g}" for c in corners]
               for name, row in rows.items()]
    records.append(["Sum of the branches", "", ""]
                   + [f"{sum(points[c].branches.values()):.4f}" for c in corners])
    records.append(["Supply current, idd_ua", "", ""] + [f"{points[c].idd_ua:.4f}" for c in corners])
    records.append(["A1's tail node (V)", "", ""] + [f"{points[c].figures['tail_v']:.4f}" for c in corners])
    records.append(["Gate bus over A1's tail node (V)", "", ""] + [f"{points[c].headroom:.4f}" for c in corners])
    return headings, records


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every VDD branch of the bandgap by device, on the schematic.")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, comma-separated (default: %(default)s)")
    parser.add_argument("--out", default=str(ROOT / "build" / "branches"), help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=2, help=f"runs at once, at most {MOST_JOBS}")
    parser.add_argument("--timeout", type=int, default=600, help="seconds before a hung run fails")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie between 1 and {MOST_JOBS}")
    args.out = Path(args.out).resolve()
    os.chdir(ROOT)
    start = time.monotonic()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BranchError("PDK_ROOT is not set")
        known, _, benches, library = sim.read_config(CONFIG)
        known = {c.name: c for c in known}
        names = [name for name in args.corner.split(",") if name]
        missing = [name for name in names if name not in known]
        if not names:
            raise BranchError("no corner given")
        if missing:
            raise BranchError(f"{CONFIG} has no corner {missing[0]}")
        if BENCH not in benches or "deck" not in benches[BENCH] or "schematic" not in library:
            raise BranchError(f"{CONFIG} gives no {BENCH} bench deck or no schematic netlist")
        bench = Path(benches[BENCH]["deck"]).read_text()
        cells = Path(library["schematic"].format(cell=TOP)).read_text()
        branches = find_branches(cells)
        points, errors = measure([known[name] for name in names], bench, cells, pdk_root, args.out,
                                 jobs=args.jobs, timeout=args.timeout)
    except (BranchError, sim.SimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures = [failure for point in points.values() for failure in check(point)]
    if points:
        print(f"\nEvery VDD branch by device, op bench on the schematic at {', '.join(points)}\n")
        print("\n".join(sim.markdown(*table(points, branches))))
    print(f"\n{len(names)} runs, {args.jobs} at once, in {time.monotonic() - start:.0f} s")
    for failure in failures:
        print(f"missed: {failure}", file=sys.stderr)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if failures or errors else 0


if __name__ == "__main__":
    sys.exit(main())
