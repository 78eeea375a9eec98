"""Writes a linear copy of the kit's sky130_fd_pr__res_xhigh_po from the kit's model files.

The kit draws the body as a resistor whose value depends on the voltage across
it, which ngspice 45 turns into a behavioural source without thermal noise and
without the body's temperature coefficients. The copy keeps the subcircuit's
name, ports, parameters, heads, body, coefficients and parasitic capacitance,
and drops the voltage coefficients. Every expression is written inline, since
a copy with a .param block of its own aborts ngspice 45.
"""

import argparse
import os
import re
import sys
from pathlib import Path

CELL = "sky130_fd_pr__res_xhigh_po"
PARASITIC = "sky130_fd_pr__model__parasitic__cap_p2ps"
LIBRARY = Path("libs.tech/combined/continuous")
HERE = Path(__file__).resolve().parent
COPY = HERE / "res_xhigh_po_linear.spice"


class ModelError(RuntimeError):
    pass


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
                raise ModelError("a continuation line opens the file")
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
    """Header parameters, .param values, elements and models of one subcircuit."""
    body, header, closed = None, None, False
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body, header = [], card
        elif body is not None and keyword == ".ends":
            closed = True
            break
        elif body is not None and keyword == ".subckt":
            break
        elif body is not None:
            body.append(card)
    if body is None:
        raise ModelError(f"no subcircuit {name} in the model file")
    if not closed:
        raise ModelError(f"subcircuit {name} is not closed")
    defaults = assignments(header)
    params, elements, models = {}, [], []
    for card in body:
        if card.lower().startswith(".param"):
            params.update(assignments(card[len(".param"):]))
        elif card.lower().startswith(".model"):
            models.append(card)
        else:
            elements.append(card)
    return header, defaults, params, elements, models


def inline(expression, params, depth=0):
    """The expression with every subcircuit .param replaced by its own expression."""
    if depth > 20:
        raise ModelError("the .param block refers to itself")
    def swap(match):
        name = match.group(0)
        if name.lower() in params:
            return "(" + inline(params[name.lower()], params, depth + 1) + ")"
        return name
    return re.sub(r"\b[A-Za-z_]\w*\b(?!\s*\()", swap, expression)


def element(elements, name):
    for card in elements:
        if card.split()[0].lower() == name:
            return card
    raise ModelError(f"subcircuit {CELL} has no element {name}")


def parasitic(capacitors, width, length, share):
    """The kit's poly-to-substrate capacitor as one inline capacitance expression."""
    _, _, params, elements, _ = subcircuit(capacitors, PARASITIC)
    caps = [c for c in elements if c.lower().startswith("c")]
    if len(caps) != 1:
        raise ModelError(f"{PARASITIC} does not hold exactly one capacitor")
    value = assignments(caps[0].split(None, 3)[3]).get("c")
    if value is None:
        raise ModelError(f"the capacitor of {PARASITIC} has no value")
    value = inline(value, params)
    value = re.sub(r"\bw\b", f"({width})", value)
    value = re.sub(r"\bl\b", f"({length})", value)
    return f"{share}*{value}"


def linear_copy(resistors, capacitors, kit="sky130A"):
    """Text of the linear copy, from the texts of models_resistors and models_capacitors."""
    header, defaults, params, elements, models = subcircuit(resistors, CELL)
    if set(defaults) != {"mult", "w", "l"}:
        raise ModelError(f"{CELL} has parameters {sorted(defaults)}, not mult, w and l")
    for needed in ("rhead", "rbody", "weff"):
        if needed not in params:
            raise ModelError(f"{CELL} has no .param {needed}")

    # the body: the kit's value times its voltage factors, which are left out
    body = element(elements, "rbody").split()
    body_value = assignments(" ".join(body[3:])).get("r")
    if body_value is None or not re.match(r"^rbody\s*\*", body_value) or "v(" not in body_value:
        raise ModelError(f"the body of {CELL} is not rbody times a voltage factor")
    heads = [element(elements, n).split() for n in ("rend1", "rend2")]
    for head in heads:
        if assignments(" ".join(head[3:])).get("r") != "rhead":
            raise ModelError(f"head {head[0]} of {CELL} is not r = rhead")

    # parasitic capacitance at each end
    calls = [element(elements, n) for n in ("xc0", "xc1")]
    caps = []
    for call in calls:
        words = call.split()
        values = assignments(call)
        if words[3].lower() != PARASITIC or not {"w", "l", "m"} <= set(values):
            raise ModelError(f"{words[0]} of {CELL} is not a {PARASITIC} call")
        caps.append((words[0][1:], words[1], words[2],
                     parasitic(capacitors, inline(values["w"], params), inline(values["l"], params),
                               values["m"])))

    names = {m.split()[1].lower(): m for m in models}
    if set(names) != {"resbody", "reshead"}:
        raise ModelError(f"{CELL} has models {sorted(names)}, not resbody and reshead")
    for name, card in names.items():
        fields = assignments(card.split(None, 3)[3])
        if not {"tc1", "tc2", "tnom"} <= set(fields):
            raise ModelError(f"model {name} has no tc1, tc2 or tnom")

    rhead, rbody = inline("rhead", params), inline("rbody", params)
    lines = [
        f"* Linear copy of {CELL}: the kit's heads, body, coefficients and",
        "* parasitic capacitance without the body's voltage coefficients.",
        "* Generated by design/models/res_xhigh_po_linear.py from the kit's",
        f"* $PDK_ROOT/{kit}/{LIBRARY}/models_resistors.spice and models_capacitors.spice.",
        "* Do not edit. It must be read ahead of every kit file, because ngspice",
        "* keeps the first definition of a subcircuit.",
        f".subckt {CELL} {heads[0][1]} {heads[1][2]} {caps[0][2]} mult={defaults['mult']}",
        f"+ w={defaults['w']} l={defaults['l']}",
        f"{heads[0][0]} {heads[0][1]} {heads[0][2]} reshead r={{{rhead}}}",
        f"{heads[1][0]} {heads[1][1]} {heads[1][2]} reshead r={{{rhead}}}",
    ]
    for name, first, second, value in caps:
        lines.append(f"{name} {first} {second} c={{{value}}}")
    lines.append(f"{body[0]} {body[1]} {body[2]} resbody r={{{rbody}}}")
    for name in ("resbody", "reshead"):
        keyword, model, kind, rest = names[name].split(None, 3)
        fields = assignments(rest)
        written = " ".join(f"{k}={{{v}}}" if not re.match(r"^[-+0-9.eE]+$", v) else f"{k}={v}"
                           for k, v in fields.items())
        lines.append(f".model {model} {kind} {written}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def kit_files(pdk_root, kit="sky130A"):
    if not (Path(pdk_root) / kit).is_dir():
        raise ModelError(f"no kit {kit} under PDK_ROOT")
    folder = Path(pdk_root) / kit / LIBRARY
    files = [folder / "models_resistors.spice", folder / "models_capacitors.spice"]
    for path in files:
        if not path.is_file():
            raise ModelError(f"no kit model file {path.name} under PDK_ROOT")
    return [p.read_text() for p in files]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the linear copy of res_xhigh_po.")
    parser.add_argument("--out", type=Path, default=COPY)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)
    try:
        if not args.pdk_root:
            raise ModelError("PDK_ROOT is not set")
        text = linear_copy(*kit_files(args.pdk_root, args.kit), args.kit)
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
