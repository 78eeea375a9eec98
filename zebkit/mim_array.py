"""Arrays of cap_mim_m3_1 units of one size.

The units sit on a regular grid over one metal3 sheet, which joins every bottom
plate, and metal4 bars join the top plates through their mimcc contacts. With
dummies, a ring of units of the same size surrounds the array, their top plates
tied to the bottom-plate sheet through a via3 beside them.
"""

from dataclasses import dataclass

from . import rules
from .devices import check_kit
from .tcl import LayoutError, Rect, Script

MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIN_SIDE = 2000
MAX_SIDE = 30000
# the kit's own MiM layouts keep the contact this far inside the capm edge
CONTACT_INSET = 200
UNIT_GAP = 1200
SHEET_MARGIN = 1500
BAR_WIDTH = 2000
TIE_INSET = 600
VIA3_PAD = 400
TAB_LENGTH = 1000
EXIT_WIDTH = 400
# Magic wants metal4 past the contact's edge, as the kit's own MiM layouts draw it
METAL4_OVER_CONTACT = 5


@dataclass
class ArrayLayout:
    """Where a drawn array's plates can be reached, in the script's coordinates."""
    sheet: Rect         # metal3 under every unit, the bottom plate
    tab: Rect           # metal4 tab on the top plates, over the sheet's left margin
    plates: list        # capm rect of each active unit
    devices: list


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


def mim_unit(width, length):
    """Width and length of one unit in nm; refuses a size the kit does not allow."""
    sides = []
    for what, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"MiM {what} {value!r} is not a number of um")
        nm = round(value * 1000)
        if abs(nm - value * 1000) > 1e-6 or nm % 10:
            raise LayoutError(f"MiM {what} {value} um is off the 0.01 um grid")
        if nm < MIN_SIDE:
            raise LayoutError(f"MiM {what} {value} um is under the kit's minimum of {MIN_SIDE / 1000:g} um")
        if nm > MAX_SIDE:
            raise LayoutError(f"MiM {what} {value} um is over the kit's maximum of {MAX_SIDE / 1000:g} um")
        sides.append(nm)
    return tuple(sides)


def draw_array(script, nx, ny, width, length, dummies=False, kit="sky130A"):
    """Draw the array into script, the lower left active unit's centre at the origin."""
    check_kit(kit)
    _count("nx", nx)
    _count("ny", ny)
    w, l = mim_unit(width, length)
    ring = 1 if dummies else 0
    pitch_x, pitch_y = w + UNIT_GAP, l + UNIT_GAP

    def plate(i, j):
        return Rect.centred(i * pitch_x, j * pitch_y, w, l)

    def contact(i, j):
        return plate(i, j).grown(-CONTACT_INSET)

    cells = [(i, j) for j in range(-ring, ny + ring) for i in range(-ring, nx + ring)]
    active = {(i, j) for i in range(nx) for j in range(ny)}
    for i, j in cells:
        script.paint("mimcap", plate(i, j))
        script.paint("metal4", contact(i, j).grown(METAL4_OVER_CONTACT))
        script.paint("mimcc", contact(i, j))
    sheet = plate(-ring, -ring).union(plate(nx - 1 + ring, ny - 1 + ring)).grown(SHEET_MARGIN)
    script.paint("metal3", sheet)

    # With dummies the top plates leave through the gap above the first row,
    # so the dummy bar that would cross that gap is left out; the dummy ring
    # stays joined the other way round.
    exit_y = (plate(0, 0).y1 + plate(0, 1).y0) // 2
    skipped = ((-1, 0), (-1, 1)) if ring else None

    # metal4 bars between neighbours of the same kind
    for i, j in cells:
        for di, dj in ((1, 0), (0, 1)):
            other = (i + di, j + dj)
            if other not in cells or ((i, j) in active) != (other in active) or ((i, j), other) == skipped:
                continue
            a, b = contact(i, j), contact(*other)
            if di:
                y = a.centre[1]
                script.paint("metal4", Rect(a.x1 - BAR_WIDTH, y - BAR_WIDTH // 2, b.x0 + BAR_WIDTH, y + BAR_WIDTH // 2))
            else:
                x = a.centre[0]
                script.paint("metal4", Rect(x - BAR_WIDTH // 2, a.y1 - BAR_WIDTH, x + BAR_WIDTH // 2, b.y0 + BAR_WIDTH))

    # top plates out to a metal4 tab over the sheet's left margin
    first = contact(0, 0)
    if ring:
        x = first.centre[0]
        script.paint("metal4", Rect(x - EXIT_WIDTH // 2, first.y1 - BAR_WIDTH, x + EXIT_WIDTH // 2, exit_y + EXIT_WIDTH // 2))
        tab = Rect(sheet.x0, exit_y - EXIT_WIDTH // 2, x + EXIT_WIDTH // 2, exit_y + EXIT_WIDTH // 2)
    else:
        y = first.centre[1]
        tab = Rect(sheet.x0, y - BAR_WIDTH // 2, first.x0 + BAR_WIDTH, y + BAR_WIDTH // 2)
    script.paint("metal4", tab)

    # dummy top plates tied to the sheet beside the lower left dummy
    if ring:
        corner = contact(-1, -1)
        x = sheet.x0 + TIE_INSET
        y = corner.centre[1]
        script.paint("metal4", Rect(x - VIA3_PAD // 2, y - BAR_WIDTH // 2, corner.x0 + BAR_WIDTH, y + BAR_WIDTH // 2))
        script.paint("via3", Rect.centred(x, y, rules.VIA3_REGION))

    devices = [("C" if cell in active else "dummy", plate(*cell).centre) for cell in cells]
    return ArrayLayout(sheet, tab, [plate(i, j) for i, j in sorted(active)], devices)


def mim_array(name, nx, ny, width, length, dummies=False, kit="sky130A"):
    """Layout of the array as a Cell with ports TOP (metal4) and BOTTOM (metal3)."""
    script = Script(name)
    drawn = draw_array(script, nx, ny, width, length, dummies, kit)
    tab = drawn.tab
    script.port("TOP", "metal4", Rect(tab.x0, tab.y0, tab.x0 + TAB_LENGTH, tab.y1))
    sheet = drawn.sheet
    script.port("BOTTOM", "metal3", Rect(sheet.x0, sheet.y0, sheet.x1, sheet.y0 + SHEET_MARGIN // 2))
    return script.cell(devices=drawn.devices)


def mim_array_spice(name, nx, ny, width, length, dummies=False, kit="sky130A", ports=("TOP", "BOTTOM")):
    """The subcircuit that the array's layout must match, dummies left out.

    It takes the same parameters as mim_array and refuses the same ones.
    """
    check_kit(kit)
    _count("nx", nx)
    _count("ny", ny)
    w, l = mim_unit(width, length)
    top, bottom = ports
    lines = [f".subckt {name} {top} {bottom}"]
    lines += [f"XC_{k + 1} {top} {bottom} {MODEL} W={w / 1000:g} L={l / 1000:g} MF=1 m=1"
              for k in range(nx * ny)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
