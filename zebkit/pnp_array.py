"""Common-centroid 1 : N PNP array with a ring of dummies and a p-substrate guard ring.

Q1 takes k units and Q2 takes N k units of one modelled pnp_05v5 unit. The active
units fill a rows x cols grid in which Q1's units are placed in pairs mirrored
through the centre, nearest the centre first, so both centroids fall exactly on
the centre. A full ring of dummies with every terminal on VSS surrounds the grid,
neighbouring units share their collector taps, and a separate tap ring closes
the array.
"""

from dataclasses import dataclass
from fractions import Fraction

from . import rules
from .devices import check_kit, collector_contacts, draw_pnp, pnp_unit
from .rings import frame, psub_ring
from .tcl import LayoutError, Rect, Script

Q1, Q2, DUMMY = "Q1", "Q2", "dummy"

VIA_REGION = rules.VIA1_REGION
VIA_PAD = rules.VIA1_PAD
VSS_STRAP = 600
RING_GAP = 400
BUS_GAP = 400
TRACK_CLEARANCE = 300
BUS_WIDTH = 500


@dataclass(frozen=True)
class Placement:
    rows: int
    cols: int
    roles: tuple     # roles[row][col], dummies included

    def positions(self, role):
        return [(r, c) for r in range(self.rows) for c in range(self.cols)
                if self.roles[r][c] == role]

    def centroid(self, role):
        cells = self.positions(role)
        if not cells:
            raise LayoutError(f"no unit has the role {role}")
        return (Fraction(sum(r for r, _ in cells), len(cells)),
                Fraction(sum(c for _, c in cells), len(cells)))


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


def active_grid(k, n, rows=None):
    total = _count("k", k) * (_count("N", n) + 1)
    if rows is None:
        rows = max(d for d in range(1, int(total ** 0.5) + 1) if total % d == 0)
    elif _count("rows", rows) and total % rows:
        raise LayoutError(f"{total} active units do not fill {rows} rows")
    return rows, total // rows


def placement(k, n, rows=None):
    """Q1 and Q2 units on the active grid, inside one ring of dummies."""
    rows, cols = active_grid(k, n, rows)
    has_centre_cell = rows % 2 == 1 and cols % 2 == 1
    if k % 2 and not has_centre_cell:
        raise LayoutError(
            f"k = {k} is odd, so one Q1 unit must sit on the centre, but the "
            f"{rows} x {cols} grid has no centre cell; the centroids cannot coincide")

    centre = (Fraction(rows - 1, 2), Fraction(cols - 1, 2))
    order = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p))
    chosen = set()
    if k % 2:
        chosen.add((rows // 2, cols // 2))
    for r, c in order:
        if len(chosen) == k:
            break
        mirror = (rows - 1 - r, cols - 1 - c)
        if (r, c) in chosen or mirror == (r, c):
            continue
        chosen.update({(r, c), mirror})

    roles = [[DUMMY] * (cols + 2) for _ in range(rows + 2)]
    for r in range(rows):
        for c in range(cols):
            roles[r + 1][c + 1] = Q1 if (r, c) in chosen else Q2
    result = Placement(rows + 2, cols + 2, tuple(tuple(row) for row in roles))
    if result.centroid(Q1) != result.centroid(Q2):
        raise LayoutError(f"centroids of Q1 and Q2 differ for k = {k}, N = {n}")
    return result


def pnp_array(name, k, n, unit="W0p68L0p68", rows=None, kit="sky130A"):
    """Layout of the array as a Cell with ports E1, E2 and VSS."""
    check_kit(kit)
    device = pnp_unit(unit)
    plan = placement(k, n, rows)
    pitch = device.pitch
    half = pitch // 2
    stripe_half = half - device.collector_inner
    script = Script(name)

    def centre(r, c):
        return c * pitch, r * pitch

    last_x, last_y = centre(plan.rows - 1, plan.cols - 1)
    span = Rect(-half, -half, last_x + half, last_y + half)
    taps = span.grown(stripe_half)

    # collector taps shared between neighbours
    script.paint("psd", taps)
    for r in range(plan.rows):
        for c in range(plan.cols):
            script.erase("psd", Rect.centred(*centre(r, c), 2 * device.collector_inner))
    for r in range(plan.rows):
        for c in range(plan.cols):
            for x, y in collector_contacts(device, *centre(r, c)):
                script.paint("psc", Rect.centred(x, y, rules.LICON_1))

    # units
    pads = {}
    for r in range(plan.rows):
        for c in range(plan.cols):
            role = plan.roles[r][c]
            pad = draw_pnp(script, device, *centre(r, c), shorted=role == DUMMY)
            if pad:
                pads[(r, c)] = (role, pad)

    # li sheet on VSS, open around active emitters
    script.paint("locali", taps)
    for (r, c) in pads:
        script.erase("locali", Rect.centred(*centre(r, c), 2 * device.base_ring_inner))
    for r, c in pads:
        script.paint("locali", Rect.centred(*centre(r, c), 2 * device.emitter_li_half))

    # VSS metal1 grid over the collector stripes
    for c in range(plan.cols + 1):
        x = c * pitch - half
        strip = Rect(x - rules.CT_1 // 2, taps.y0 + rules.CT_1, x + rules.CT_1 // 2, taps.y1 - rules.CT_1)
        script.paint("mcon", strip)
        script.paint("metal1", Rect(x - VSS_STRAP // 2, span.y0 - VSS_STRAP // 2,
                                    x + VSS_STRAP // 2, span.y1 + VSS_STRAP // 2))
    for r in range(plan.rows + 1):
        y = r * pitch - half
        strip = Rect(taps.x0 + rules.CT_1, y - rules.CT_1 // 2, taps.x1 - rules.CT_1, y + rules.CT_1 // 2)
        script.paint("mcon", strip)
        script.paint("metal1", Rect(span.x0 - VSS_STRAP // 2, y - VSS_STRAP // 2,
                                    span.x1 + VSS_STRAP // 2, y + VSS_STRAP // 2))

    # guard ring
    ring_inner = taps.grown(RING_GAP)
    ring_outer = psub_ring(script, ring_inner)
    strap_inner = span.grown(-VSS_STRAP // 2)
    for side in frame(strap_inner, ring_outer):
        script.paint("metal1", side)

    # emitter tracks on metal2
    track_offset = device.emitter_li_half + TRACK_CLEARANCE + VIA_PAD // 2
    left_bus = Rect(ring_outer.x0 - BUS_GAP - BUS_WIDTH, span.y0, ring_outer.x0 - BUS_GAP, span.y1)
    right_bus = Rect(ring_outer.x1 + BUS_GAP, span.y0, ring_outer.x1 + BUS_GAP + BUS_WIDTH, span.y1)
    for r in range(plan.rows):
        # Q1's track lies on the side of the row away from the centre, so the
        # tracks map onto themselves under the half turn that pairs Q1's units.
        outward = 1 if 2 * r >= plan.rows - 1 else -1
        for role, sign in ((Q1, outward), (Q2, -outward)):
            units = [c for (row, c), (unit_role, _) in pads.items() if row == r and unit_role == role]
            if not units:
                continue
            y = r * pitch + sign * track_offset
            for c in units:
                x = c * pitch
                pad = pads[(r, c)][1]
                stub = Rect(x - VIA_PAD // 2, min(pad.y0, y - VIA_PAD // 2),
                            x + VIA_PAD // 2, max(pad.y1, y + VIA_PAD // 2))
                script.paint("metal1", stub)
                script.paint("via1", Rect.centred(x, y, VIA_REGION))
            if role == Q1:
                track = Rect(left_bus.x0, y - VIA_PAD // 2, max(units) * pitch + VIA_PAD // 2, y + VIA_PAD // 2)
            else:
                track = Rect(min(units) * pitch - VIA_PAD // 2, y - VIA_PAD // 2, right_bus.x1, y + VIA_PAD // 2)
            script.paint("metal2", track)

    # ports
    script.port("E1", "metal2", left_bus)
    script.port("E2", "metal2", right_bus)
    script.port("VSS", "metal1", Rect(ring_outer.x0, ring_outer.y0, ring_outer.x1, ring_outer.y0 + VSS_STRAP),
                use="ground")

    return script.cell(devices=[(plan.roles[r][c], centre(r, c))
                                for r in range(plan.rows) for c in range(plan.cols)])


def pnp_array_spice(name, k, n, unit="W0p68L0p68", rows=None, kit="sky130A"):
    """The subcircuit that the array's layout must match, dummies left out.

    It takes the same parameters as pnp_array and refuses the same ones.
    """
    check_kit(kit)
    model = pnp_unit(unit).model
    placement(k, n, rows)
    lines = [f".subckt {name} E1 E2 VSS"]
    lines += [f"XQ1_{i} VSS VSS E1 {model}" for i in range(k)]
    lines += [f"XQ2_{i} VSS VSS E2 {model}" for i in range(k * n)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
