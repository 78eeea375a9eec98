"""Interdigitated poly resistor string: one row of identical units with end dummies.

Each resistor is a whole number of one res_high_po or res_xhigh_po unit, placed in
pairs mirrored about the centre of the row, so every resistor's centroid falls on
the centre. Each resistor's units are chained from left to right on metal2 tracks at
alternate ends of the row, and a p-substrate guard ring closes the row.
"""

from dataclasses import dataclass
from fractions import Fraction
from itertools import product

from . import rules
from .devices import check_kit, draw_poly_resistor, poly_resistor
from .rings import psub_ring
from .tcl import LayoutError, Rect, Script

TOP, BOTTOM = "top", "bottom"
TRACK_WIDTH = rules.VIA1_PAD
TRACK_PITCH = 600
TRACK_GAP = 600
RING_CLEARANCE = 1000
PORT_LENGTH = 1000
PORT_GAP = 400
MAX_RESISTORS = 8


@dataclass(frozen=True)
class Resistor:
    name: str
    units: int
    start: str
    end: str


@dataclass
class StringLayout:
    """Where a drawn string's nets can be reached, in the script's coordinates."""
    pads: dict          # net -> metal2 rect at the left end of its track
    tracks: dict        # net -> metal2 track rect
    ring: Rect          # outer edge of the guard ring
    devices: list


def _resistors(resistors):
    items = [r if isinstance(r, Resistor) else Resistor(*r) for r in resistors]
    if not items:
        raise LayoutError("a string needs at least one resistor")
    if len(items) > MAX_RESISTORS:
        raise LayoutError(f"{len(items)} resistors in one string; at most {MAX_RESISTORS} are routed")
    names = [r.name for r in items]
    if len(set(names)) != len(names):
        raise LayoutError(f"resistor names repeat in {names}")
    for r in items:
        if isinstance(r.units, bool) or not isinstance(r.units, int) or r.units < 1:
            raise LayoutError(f"{r.name} must have a whole number of at least 1 unit, not {r.units!r}")
        if r.start == r.end:
            raise LayoutError(f"{r.name} has both ends on {r.start}")
        for net in (r.start, r.end):
            if not net.isidentifier() or net == "VSS":
                raise LayoutError(f"{r.name}: net {net!r} must be a plain name other than VSS")
    return items


def interdigitate(resistors):
    """The resistor name of each active slot, every centroid on the centre of the row.

    Pairs of slots mirrored about the centre go to the resistors in turn, each
    resistor taking its pairs as evenly spread along the half row as the counts allow.
    """
    items = _resistors(resistors)
    odd = [r.name for r in items if r.units % 2]
    if len(odd) > 1:
        raise LayoutError(f"{' and '.join(odd)} have odd unit counts; only one resistor can hold "
                          "the centre slot, so the centroids cannot coincide")
    total = sum(r.units for r in items)
    half = total // 2
    pairs = {r.name: r.units // 2 for r in items}
    taken = {r.name: 0 for r in items}
    slots = [None] * total
    for j in range(half):
        # the resistor furthest behind its even share of the half row so far
        name = max(items, key=lambda r: (Fraction((j + 1) * pairs[r.name], half) - taken[r.name]
                                         if half else 0, -items.index(r))).name
        taken[name] += 1
        slots[j] = slots[total - 1 - j] = name
    if odd:
        slots[half] = odd[0]
    for r in items:
        positions = [i for i, name in enumerate(slots) if name == r.name]
        if Fraction(sum(positions), len(positions)) != Fraction(total - 1, 2):
            raise LayoutError(f"centroid of {r.name} is off the centre of the row")
    return slots


def _ends(units, first, flipped, resistor):
    """Side of the start and end terminal of a chain whose first link is on side first."""
    other = BOTTOM if first == TOP else TOP
    last_link = first if (units - 1) % 2 else other
    start_side = other
    end_side = TOP if last_link == BOTTOM else BOTTOM
    nets = (resistor.end, resistor.start) if flipped else (resistor.start, resistor.end)
    return (nets[0], start_side), (nets[1], end_side)


def route(resistors):
    """First link side and direction of each chain, so that every net ends on one side."""
    items = _resistors(resistors)
    best = None
    for choice in product(product((TOP, BOTTOM), (False, True)), repeat=len(items)):
        sides = {}
        for r, (first, flipped) in zip(items, choice):
            for net, side in _ends(r.units, first, flipped, r):
                sides.setdefault(net, set()).add(side)
        split = sum(len(s) > 1 for s in sides.values())
        score = (split, choice)
        if best is None or score < best[0]:
            best = (score, choice, sides)
    (split, _), choice, sides = best
    if split:
        nets = sorted(net for net, s in sides.items() if len(s) > 1)
        raise LayoutError(f"nets {', '.join(nets)} would end at both sides of the row; "
                          "a single row cannot route this string")
    return dict(zip((r.name for r in items), choice)), {net: s.pop() for net, s in sides.items()}


def draw_string(script, resistors, device, width, length, dummies=2, kit="sky130A"):
    """Draw the string into script, the first unit's centre at the origin."""
    check_kit(kit)
    unit = poly_resistor(device, width, length)
    items = _resistors(resistors)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise LayoutError(f"a string needs at least one dummy at each end, not {dummies!r}")
    slots = [None] * dummies + interdigitate(items) + [None] * dummies
    choice, net_sides = route(items)
    pitch = unit.pitch

    # units
    heads = [draw_poly_resistor(script, unit, i * pitch, 0) for i in range(len(slots))]

    # tracks, the chain links nearest the heads, then the nets
    tracks = {TOP: [], BOTTOM: []}
    for r in items:
        first, _ = choice[r.name]
        if r.units > 1:
            tracks[first].append(("link", r.name))
        if r.units > 2:
            tracks[BOTTOM if first == TOP else TOP].append(("link", r.name))
    for net, side in net_sides.items():
        tracks[side].append(("net", net))

    head_reach = unit.half_height
    def track_y(side, index):
        offset = head_reach + TRACK_GAP + TRACK_WIDTH // 2 + index * TRACK_PITCH
        return offset if side == TOP else -offset

    def connect(slot, side, y):
        x = slot * pitch
        pad = heads[slot][side]
        stub = Rect(x - TRACK_WIDTH // 2, min(pad.y0, y - TRACK_WIDTH // 2),
                    x + TRACK_WIDTH // 2, max(pad.y1, y + TRACK_WIDTH // 2))
        script.paint("metal1", stub)
        script.paint("via1", Rect.centred(x, y, rules.VIA1_REGION))

    # chain links
    link_ys = {}
    for side in (TOP, BOTTOM):
        for index, (kind, key) in enumerate(tracks[side]):
            if kind == "link":
                link_ys[(key, side)] = track_y(side, index)
    terminals = {}
    for r in items:
        positions = [i for i, name in enumerate(slots) if name == r.name]
        first, flipped = choice[r.name]
        other = BOTTOM if first == TOP else TOP
        for k in range(len(positions) - 1):
            side = first if k % 2 == 0 else other
            y = link_ys[(r.name, side)]
            a, b = positions[k], positions[k + 1]
            connect(a, side, y)
            connect(b, side, y)
            script.paint("metal2", Rect(a * pitch - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2,
                                        b * pitch + TRACK_WIDTH // 2, y + TRACK_WIDTH // 2))
        (start_net, start_side), (end_net, end_side) = _ends(r.units, first, flipped, r)
        terminals.setdefault(start_net, []).append((positions[0], start_side))
        terminals.setdefault(end_net, []).append((positions[-1], end_side))

    # guard ring around the row and its tracks
    depth = {side: head_reach + TRACK_GAP + max(len(tracks[side]), 1) * TRACK_PITCH
             for side in (TOP, BOTTOM)}
    half_width = unit.width // 2
    inner = Rect(-half_width - RING_CLEARANCE, -depth[BOTTOM] - RING_CLEARANCE,
                 (len(slots) - 1) * pitch + half_width + RING_CLEARANCE, depth[TOP] + RING_CLEARANCE)
    ring = psub_ring(script, inner)

    # net tracks, each from its port at the left edge to its last terminal
    pads, net_tracks = {}, {}
    port_x0 = ring.x0 - PORT_GAP - PORT_LENGTH
    for side in (TOP, BOTTOM):
        for index, (kind, key) in enumerate(tracks[side]):
            if kind != "net":
                continue
            y = track_y(side, index)
            last = max(slot for slot, _ in terminals[key])
            for slot, terminal_side in terminals[key]:
                connect(slot, terminal_side, y)
            track = Rect(port_x0, y - TRACK_WIDTH // 2, last * pitch + TRACK_WIDTH // 2, y + TRACK_WIDTH // 2)
            script.paint("metal2", track)
            net_tracks[key] = track
            pads[key] = Rect(port_x0, track.y0, port_x0 + PORT_LENGTH, track.y1)

    # dummies, both heads strapped to the ring
    for group in (range(dummies), range(len(slots) - dummies, len(slots))):
        for side in (TOP, BOTTOM):
            first_pad = heads[min(group)][side]
            last_pad = heads[max(group)][side]
            x0 = inner.x0 if min(group) == 0 else first_pad.x0
            x1 = inner.x1 if max(group) == len(slots) - 1 else last_pad.x1
            script.paint("metal1", Rect(x0, first_pad.y0, x1, first_pad.y1))

    devices = [(name or "dummy", (i * pitch, 0)) for i, name in enumerate(slots)]
    return StringLayout(pads, net_tracks, ring, devices)


def nets(resistors):
    """The string's nets in order of first appearance, then VSS."""
    order = []
    for r in _resistors(resistors):
        for net in (r.start, r.end):
            if net not in order:
                order.append(net)
    return order + ["VSS"]


def res_string(name, resistors, device="res_high_po", width=1.41, length=7.5, dummies=2,
               kit="sky130A"):
    """Layout of the string as a Cell, with a port on each net and VSS on the ring."""
    script = Script(name)
    drawn = draw_string(script, resistors, device, width, length, dummies, kit)
    for net in nets(resistors)[:-1]:
        script.port(net, "metal2", drawn.pads[net])
    ring = drawn.ring
    script.port("VSS", "metal1", Rect(ring.x0, ring.y0, ring.x1, ring.y0 + 600), use="ground")
    return script.cell(devices=drawn.devices)


def res_string_spice(name, resistors, device="res_high_po", width=1.41, length=7.5, dummies=2,
                     kit="sky130A"):
    """The subcircuit that the string's layout must match, dummies left out.

    It takes the same parameters as res_string and refuses the same ones.
    """
    check_kit(kit)
    unit = poly_resistor(device, width, length)
    items = _resistors(resistors)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise LayoutError(f"a string needs at least one dummy at each end, not {dummies!r}")
    interdigitate(items)
    route(items)
    lines = [f".subckt {name} {' '.join(nets(items))}"]
    for r in items:
        nodes = [r.start] + [f"N{r.name}_{i}" for i in range(1, r.units)] + [r.end]
        for i in range(r.units):
            lines.append(f"X{r.name}_{i + 1} {nodes[i + 1]} {nodes[i]} VSS {unit.model} "
                         f"L={unit.length_um:g} mult=1 m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
