"""Writes the GDS cases of the layout check, drawn on the layers that Magic writes for sky130A."""

import sys
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
BODY = (66, 13)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)

# res_high_po unit of 1.41 um
BAR = 1410
HEAD = 2160
BODY_LENGTH = 7340
LENGTH = BODY_LENGTH + 2 * HEAD
RESISTOR_PITCH = 3000
CUT = 170
CUT_PITCH = 340
IMPLANT_MARGIN = 200

# p-substrate tap ring
RING_WIDTH = 600
RING_CLEARANCE = 1000
TAP_ENCLOSURE = 125
RING_CUT_PITCH = 510
STRAP = 600

GRID = 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, box):
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def cut(x, y, size=CUT):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def frame(inner, outer):
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


# devices

def resistor(drawing, x, y):
    """One res_high_po unit with its lower left corner at (x, y); returns its two met1 head pads."""
    bar = db.Box(x, y, x + BAR, y + LENGTH)
    drawing.box(POLY, bar)
    drawing.box(BODY, db.Box(x, y + HEAD, x + BAR, y + HEAD + BODY_LENGTH))
    drawing.box(RPM, bar.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
    drawing.box(PSDM, bar.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))

    pads = []
    middle = x + BAR // 2
    for head_y in (y + HEAD // 2, y + LENGTH - HEAD // 2):
        pad = db.Box(x + 200, head_y - 400, x + BAR - 200, head_y + 400)
        for offset in (-CUT_PITCH, 0, CUT_PITCH):
            drawing.box(LICON, cut(middle + offset, head_y))
            drawing.box(MCON, cut(middle + offset, head_y))
        drawing.box(LI, pad)
        drawing.box(MET1, pad)
        pads.append(pad)
    return pads


def mim(drawing, x, y):
    """A 4 um MiM with both plates on VSS, its top plate joined to met3 by a via3 off capm."""
    plate = db.Box(x, y, x + 4000, y + 4000)
    drawing.box(MET3, db.Box(x - 1000, y - 1000, x + 6000, y + 5000))
    drawing.box(CAPM, plate)
    for dx in (1500, 2500):
        for dy in (1500, 2500):
            drawing.box(VIA3, cut(x + dx, y + dy, 200))
    drawing.box(MET4, db.Box(x - 100, y - 100, x + 5500, y + 4100))
    drawing.box(VIA3, cut(x + 5000, y + 2000, 200))
    drawing.label(MET3_LABEL, "VSS", x - 500, y - 500)
    return plate


def nmos(drawing, x, y):
    """An nmos of W = 0.42 um, L = 0.15 um, with gate, source and drain all on one li sheet."""
    drawing.box(DIFF, db.Box(x, y, x + 2000, y + 420))
    drawing.box(NSDM, db.Box(x - 125, y - 125, x + 2125, y + 545))
    drawing.box(POLY, db.Box(x + 925, y - 130, x + 1075, y + 700))
    drawing.box(POLY, db.Box(x + 875, y + 700, x + 1125, y + 1000))
    for point in ((x + 285, y + 210), (x + 1715, y + 210), (x + 1000, y + 850)):
        drawing.box(LICON, cut(*point))
    drawing.box(LI, db.Box(x + 100, y + 50, x + 1900, y + 1100))
    drawing.label(LI_LABEL, "VSS", x + 1000, y + 1050)


# guard ring

def ring_cuts(start, stop):
    return range(start + RING_CUT_PITCH // 2, stop - RING_CUT_PITCH // 2 + 1, RING_CUT_PITCH)


def ring(drawing, inner, width=RING_WIDTH, gap=None, bare_side=None):
    """A p+ tap ring with licons, li, mcon and met1 around inner, its met1 labelled VSS.

    The left side is drawn in two pieces that meet between two licons, or stand gap apart.
    """
    outer = inner.enlarged(width, width)
    bottom, top, left, right = frame(inner, outer)
    split = inner.bottom + (len(ring_cuts(inner.bottom, inner.top)) // 2) * RING_CUT_PITCH
    for side in (bottom, top, right):
        drawing.box(TAP, side)
    drawing.box(TAP, db.Box(left.left, left.bottom, left.right, split))
    drawing.box(TAP, db.Box(left.left, split + (gap or 0), left.right, left.top))
    for side in frame(inner.enlarged(-TAP_ENCLOSURE, -TAP_ENCLOSURE),
                      outer.enlarged(TAP_ENCLOSURE, TAP_ENCLOSURE)):
        drawing.box(PSDM, side)

    middle = width // 2 // GRID * GRID
    cuts = {"bottom": [(x, inner.bottom - middle) for x in ring_cuts(inner.left, inner.right)],
            "top": [(x, inner.top + width - middle) for x in ring_cuts(inner.left, inner.right)],
            "left": [(inner.left - middle, y) for y in ring_cuts(inner.bottom, inner.top)],
            "right": [(inner.right + width - middle, y) for y in ring_cuts(inner.bottom, inner.top)]}
    for side, points in cuts.items():
        if side == bare_side:
            continue
        for point in points:
            drawing.box(LICON, cut(*point))
            drawing.box(MCON, cut(*point))
    for side in frame(inner, outer):
        drawing.box(LI, side)
        drawing.box(MET1, side)
    drawing.label(MET1_LABEL, "VSS", inner.center().x, inner.bottom - width // 2)
    return outer


def resistor_block(drawing, dummies, x=0, width=RING_WIDTH, gap=None, bare_side=None,
                   floating=False, stray_label=False, with_ring=True):
    """Dummy resistors with their heads strapped to the ring's met1, then one active resistor.

    With floating, the first dummy's upper head keeps its pad and loses its strap; with
    stray_label that pad also carries a VSS label of its own.
    """
    count = dummies + 1
    inner = db.Box(x - RING_CLEARANCE, -RING_CLEARANCE,
                   x + (count - 1) * RESISTOR_PITCH + BAR + RING_CLEARANCE, LENGTH + RING_CLEARANCE)
    for index in range(count):
        left = x + index * RESISTOR_PITCH
        lower, upper = resistor(drawing, left, 0)
        middle = left + BAR // 2
        if index == dummies:
            drawing.label(MET1_LABEL, "A", middle, lower.center().y)
            drawing.label(MET1_LABEL, "B", middle, upper.center().y)
            continue
        drawing.box(MET1, db.Box(middle - STRAP // 2, inner.bottom - 100, middle + STRAP // 2, lower.top))
        if not ((floating or stray_label) and index == 0):
            drawing.box(MET1, db.Box(middle - STRAP // 2, upper.bottom, middle + STRAP // 2, inner.top + 100))
        elif stray_label:
            drawing.label(MET1_LABEL, "VSS", middle, upper.center().y)
    if with_ring:
        ring(drawing, inner, width=width, gap=gap, bare_side=bare_side)
    return inner


# cases

def block_case(name, dummies=4, **options):
    drawing = Drawing(name)
    resistor_block(drawing, dummies, **options)
    return drawing


def two_rings(name, widths):
    drawing = Drawing(name)
    for index, width in enumerate(widths):
        resistor_block(drawing, 1, x=index * 15000, width=width)
    return drawing


def capm_case(name, overlap):
    """A MiM beside a met1 bar whose end reaches overlap nm past the capm edge."""
    drawing = Drawing(name)
    plate = mim(drawing, 0, 0)
    drawing.box(MET1, db.Box(plate.left - 2000, 1500, plate.left + overlap, 2500))
    return drawing


def capm_cover_case(name, layer, margin):
    """A MiM over a shape of layer that reaches margin nm past every plate edge."""
    drawing = Drawing(name)
    plate = mim(drawing, 0, 0)
    drawing.box(layer, plate.enlarged(margin, margin))
    return drawing


def mos_case(name):
    drawing = Drawing(name)
    nmos(drawing, 0, 0)
    return drawing


def two_tops():
    drawing = block_case("two_tops")
    stray = drawing.layout.create_cell("stray")
    stray.shapes(drawing.layout.layer(*MET1)).insert(db.Box(0, 0, 1000, 1000))
    return drawing


def cases():
    return [
        block_case("ring_closed"),
        block_case("ring_gap", gap=GRID),
        block_case("ring_bare_side", bare_side="top"),
        block_case("rstring"),
        block_case("dummies_short", dummies=3),
        block_case("dummies_over", dummies=5),
        block_case("dummy_floating", floating=True),
        block_case("rail_split", stray_label=True),
        block_case("no_tap", with_ring=False),
        two_rings("widths_wide_first", (600, 595)),
        two_rings("widths_narrow_first", (595, 600)),
        capm_case("capm_cross", GRID),
        capm_case("capm_clear", -GRID),
        capm_cover_case("capm_over_nwell", NWELL, 1000),
        capm_cover_case("capm_over_met1_island", MET1, -1000),
        mos_case("mos_dummy"),
        two_tops(),
    ]


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [drawing.write(folder) for drawing in cases()]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_cases.py OUTDIR")
    for path in write(sys.argv[1]):
        print(path)
