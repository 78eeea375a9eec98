"""Loop gain of a block by Tian's method at a net that is split in its netlist.

signoff hands a command bench the netlist of the block under test. This module
flattens the block's own subcircuits, moves every MOS gate on the chosen net
onto a second node and writes the result as BLOCK_split with the two sides of
the break as extra ports. The bench deck probes the break, and ngspice runs it
with signoff's header. The same rule (gates move, every other terminal stays)
serves the hierarchical schematic and the flat extracted netlist.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
# nodes of the element kinds that a netlist of ours or of Magic's extraction holds
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2}


class LoopError(RuntimeError):
    pass


def cards(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise LoopError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """Every .subckt of the text, by lower-case name, as (ports, element cards)."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"subcircuit {current} is not closed before {words[1]}")
            if len(words) < 2:
                raise LoopError("a .subckt card has no name")
            current = words[1].lower()
            ports = [w for w in words[2:] if "=" not in w]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise LoopError(f"subcircuit {current} is not closed")
    return found


def split_element(words):
    """Name, nodes, model and parameters of one element card."""
    name = words[0]
    kind = name[0].lower()
    if kind == "x":
        positional = [w for w in words[1:] if "=" not in w]
        if len(positional) < 2:
            raise LoopError(f"element {name} has no nodes or no subcircuit")
        return name, positional[:-1], positional[-1], [w for w in words[1:] if "=" in w]
    if kind in NODE_COUNT:
        count = NODE_COUNT[kind]
        if len(words) < count + 2:
            raise LoopError(f"element {name} is cut short")
        return name, words[1:1 + count], None, words[1 + count:]
    raise LoopError(f"element {name} is of a kind that the loop bench does not read")


def flatten(library, cell, path="", nets=None):
    """Leaf elements of cell as (name, nodes, model, rest) with nets renamed to the top."""
    if cell.lower() not in library:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    ports, elements = library[cell.lower()]
    nets = nets if nets is not None else {p.lower(): p for p in ports}

    def node(net):
        key = net.lower()
        if key in ("0", "gnd"):
            return "0"
        if key not in nets:
            nets[key] = f"{path}_{net}" if path else net
        return nets[key]

    leaves = []
    for words in elements:
        name, nodes, model, rest = split_element(words)
        renamed = [node(n) for n in nodes]
        if model is not None and model.lower() in library:
            child_ports = library[model.lower()][0]
            if len(child_ports) != len(renamed):
                raise LoopError(f"{name} gives {len(renamed)} nodes to {model}, which has {len(child_ports)}")
            child = f"{path}_{name}" if path else name
            leaves += flatten(library, model, child, {p.lower(): n for p, n in zip(child_ports, renamed)})
        else:
            leaves.append((name[0] + (f"{path}_" if path else "") + name[1:], renamed, model, rest))
    return leaves


def split_gates(leaves, net, new_node):
    """Move every MOS gate on net to new_node; return the leaves and the count moved."""
    moved, out, seen = 0, [], False
    for name, nodes, model, rest in leaves:
        if any(n.lower() == net.lower() for n in nodes):
            seen = True
        if model is not None and MOS.search(model) and len(nodes) == 4 and nodes[1].lower() == net.lower():
            nodes = [nodes[0], new_node, nodes[2], nodes[3]]
            moved += 1
        out.append((name, nodes, model, rest))
    if not seen:
        raise LoopError(f"no element of the block is on net {net}")
    if not moved:
        raise LoopError(f"no MOS gate is on net {net}, so there is nothing to split")
    return out, moved


def split_netlist(text, cell, net, new_node=None):
    """Text of the subcircuit CELL_split with ports PORTS..., net and new_node."""
    library = subcircuits(text)
    if cell.lower() not in library:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    ports = library[cell.lower()][0]
    if net.lower() in (p.lower() for p in ports):
        raise LoopError(f"{net} is a port of {cell}; split an inner net")
    new_node = new_node or f"{net}_B"
    leaves, moved = split_gates(flatten(library, cell), net, new_node)
    lines = [f"* {cell} flattened, with {moved} MOS gates moved from {net} to {new_node}",
             f".subckt {cell}_split {' '.join(ports)} {net} {new_node}"]
    for name, nodes, model, rest in leaves:
        lines.append(" ".join([name, *nodes, *([model] if model else []), *rest]))
    lines.append(f".ends {cell}_split")
    return "\n".join(lines) + "\n", moved


def deck(bench_text, header, cells):
    """The bench deck with signoff's header and the split cell included after its title."""
    lines = bench_text.splitlines()
    if not lines:
        raise LoopError("the bench deck is empty")
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *lines[1:]]) + "\n"


def figures(output):
    """name = value lines of ngspice's output, as text lines; fails on any error line."""
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise LoopError("ngspice: " + "; ".join(errors[:3]))
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise LoopError(f"unreadable figure: {line.strip()}") from None
            if not math.isfinite(value):
                raise LoopError(f"figure is not a number: {line.strip()}")
            found.append(f"{match.group(1)} = {match.group(2)}")
    return found


def run(bench, cell, net, folder, header, netlist, timeout):
    text, moved = split_netlist(Path(netlist).read_text(), cell, net)
    folder = Path(folder)
    (folder / "split.spice").write_text(text)
    (folder / "run.sp").write_text(deck(Path(bench).read_text(), Path(header).resolve(),
                                        (folder / "split.spice").resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise LoopError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice did not finish within {timeout} s") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LoopError(f"ngspice exited with status {done.returncode}")
    return figures(done.stdout + done.stderr), moved


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain by Tian's method at a split net.")
    parser.add_argument("bench", help="the bench deck, which instantiates CELL_split")
    parser.add_argument("--cell", default="bandgap")
    parser.add_argument("--net", default="GATE")
    parser.add_argument("--timeout", type=int, default=600)
    args = parser.parse_args(argv)
    try:
        missing = [v for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(v)]
        if missing:
            raise LoopError("not run by signoff: " + ", ".join(missing) + " unset")
        found, moved = run(args.bench, args.cell, args.net, os.environ["SIGNOFF_DIR"],
                           os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.timeout)
    except (LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"loop: {moved} gates moved from {args.net}")
    for line in found:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
