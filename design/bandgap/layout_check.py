"""Checks the guard rings, the dummies and rule capm.10 of built cells from their GDS alone.

Each top cell is looked up in a table of the rings and dummies it must have, kept here
and not taken from zebkit, so that the check cannot agree with the layout code by
construction. Devices are recognised from their layers, their terminals are put on nets
with KLayout's LayoutToNetlist, and a device whose terminals all sit on one rail is a dummy.
"""

import argparse
import os
import sys
import tempfile
from collections import Counter
from pathlib import Path

import klayout.db as db

EXPECTED = {
    "pnp_core": (1, 28),
    "rstring": (1, 4),
    "rstring_xhigh": (1, 4),
    "rc_filter": (1, 4),
}

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "body": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
}
MARKERS = ("nwell", "nsdm", "psdm", "rpm", "urpm")
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
RAILS = ("VSS", "VDD")
RING_RAIL = {"p-substrate": "VSS", "n-well": "VDD"}
CAPM_10_LAYERS = ("nwell", "diff", "tap", "poly", "li", "met1")
GDS_HEADER = b"\x00\x06\x00\x02"
GRID_UM = 0.005

# terminals that a device of each kind needs, by name and least count
NEEDED = {
    "res_high_po": {"head": 2},
    "res_xhigh_po": {"head": 2},
    "poly resistor": {"head": 2},
    "nmos": {"gate": 1, "source/drain": 2},
    "pmos": {"gate": 1, "source/drain": 2},
    "pnp": {"emitter": 1, "base": 1},
    "mim": {"top plate": 1, "bottom plate": 1},
}
EXACT = ("head", "source/drain")


class Unreadable(Exception):
    pass


class Device:
    def __init__(self, kind, shape, terminals):
        self.kind = kind
        self.shape = shape
        self.terminals = terminals   # (name, connectivity layer, polygon)
        self.nets = []


def plural(count, word, words=None):
    return f"{count} {word if count == 1 else words or word + 's'}"


def interior_point(polygon):
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def centre(shape):
    return shape.bbox().center()


def hole_of(polygon, index=0):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


# reading

def read_quietly(layout, path):
    """Read the GDS and return the reader's warnings instead of letting them mix with the report.

    KLayout writes its warnings to file descriptor 1 itself, past sys.stdout, so the
    descriptor is pointed at a temporary file for the read.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as caught:
        os.dup2(caught.fileno(), 1)
        try:
            layout.read(str(path))
        finally:
            os.dup2(saved, 1)
            os.close(saved)
        caught.seek(0)
        text = caught.read().decode(errors="replace")
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.startswith("Warning: In file")]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Unreadable(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        warnings = read_quietly(layout, path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: cannot be read ({str(error).splitlines()[0]})") from None
    if warnings:
        raise Unreadable(f"{path}: the GDS reader warns: {warnings[-1]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, the check takes one")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def merged_layers(layout, top):
    shapes = {}
    for name, key in LAYERS.items():
        index = layout.find_layer(*key)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return shapes


def label_count(layout, top):
    count = 0
    for key in LABELS.values():
        index = layout.find_layer(*key)
        if index is not None:
            count += db.Texts(top.begin_shapes_rec(index)).count()
    return count


# connectivity

class Nets:
    def __init__(self, layout, top):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def original(name, key):
            index = layout.find_layer(*key)
            if index is None:
                index = layout.layer(*key)
            return l2n.make_layer(index, name)

        layer = {name: original(name, key) for name, key in LAYERS.items() if name not in MARKERS}
        layer["heads"] = layer["poly"] - layer["body"]
        layer["sd"] = layer["diff"] - layer["poly"]
        layer["via3_on"] = layer["via3"] & layer["capm"]
        layer["via3_off"] = layer["via3"] - layer["capm"]
        for name in ("heads", "sd", "via3_on", "via3_off"):
            l2n.register(layer[name], name)

        for name in ("heads", "sd", "tap", "licon", "li", "mcon", "met1", "via", "met2",
                     "via2", "met3", "via3_on", "via3_off", "capm", "met4"):
            l2n.connect(layer[name])
        for lower, upper in (("heads", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"),
                             ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                             ("met2", "via2"), ("via2", "met3"), ("met3", "via3_off"),
                             ("via3_on", "capm"), ("via3_off", "met4"), ("via3_on", "met4")):
            l2n.connect(layer[lower], layer[upper])
        for name, key in LABELS.items():
            index = layout.find_layer(*key)
            if index is not None:
                l2n.connect(layer[name], l2n.make_text_layer(index, f"{name}_label"))

        l2n.extract_netlist()
        self.l2n = l2n
        self.layer = layer

    def probe(self, layer, polygon):
        return self.l2n.probe_net(self.layer[layer], interior_point(polygon))


def net_name(net):
    return net.name if net is not None and net.name else None


# devices

def find_devices(shapes):
    devices = []
    poly, body, diff = shapes["poly"], shapes["body"], shapes["diff"]
    heads = poly - body
    sd = diff - poly
    gates = (poly & diff) - body

    # poly resistors
    for shape in (poly & body).each():
        piece = db.Region(shape)
        if not piece.overlapping(shapes["urpm"]).is_empty():
            kind = "res_xhigh_po"
        elif not piece.overlapping(shapes["rpm"]).is_empty():
            kind = "res_high_po"
        else:
            kind = "poly resistor"
        terminals = [("head", "heads", head) for head in heads.interacting(piece).each()]
        devices.append(Device(kind, shape, terminals))

    # mos
    for shape in gates.each():
        piece = db.Region(shape)
        kind = "nmos" if piece.inside(shapes["nwell"]).is_empty() else "pmos"
        terminals = [("gate", "heads", shape)]
        terminals += [("source/drain", "sd", side) for side in sd.interacting(piece).each()]
        devices.append(Device(kind, shape, terminals))

    # pnp, one to a base well
    emitters = ((sd & shapes["psdm"]) - sd.interacting(gates)).inside(shapes["nwell"])
    bases = shapes["tap"] & shapes["nsdm"]
    for shape in shapes["nwell"].interacting(emitters).each():
        well = db.Region(shape)
        terminals = [("emitter", "sd", emitter) for emitter in emitters.inside(well).each()]
        terminals += [("base", "tap", base) for base in bases.inside(well).each()]
        devices.append(Device("pnp", shape, terminals))

    # mim
    for shape in shapes["capm"].each():
        plate = db.Region(shape)
        terminals = [("top plate", "capm", shape)]
        terminals += [("bottom plate", "met3", bottom) for bottom in (shapes["met3"] & plate).each()]
        devices.append(Device("mim", shape, terminals))

    return devices


def missing_terminals(device):
    counts = Counter(name for name, _, _ in device.terminals)
    for name, least in NEEDED[device.kind].items():
        if counts[name] < least or (name in EXACT and counts[name] != least):
            return f"{device.kind} has {plural(counts[name], name)}, not {least}"
    return None


# guard rings

def smallest_width(polygon):
    region = db.Region(polygon)
    low, high = 0, min(polygon.bbox().width(), polygon.bbox().height())
    while low < high:
        middle = (low + high + 1) // 2
        if region.width_check(middle).is_empty():
            low = middle
        else:
            high = middle - 1
    return low


def ring_sides(outer, inner):
    return {"bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": db.Box(inner.left, inner.top, inner.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}


def ring_kind(loop, shapes):
    area = loop.area()
    if (loop & shapes["psdm"]).area() == area and (loop & shapes["nwell"]).is_empty():
        return "p-substrate"
    if (loop & shapes["nsdm"]).area() == area and (loop - shapes["nwell"]).is_empty():
        return "n-well"
    return None


def surrounds(polygon, device):
    """Whether the tap polygon lies on all four sides of the device without touching it."""
    outer, box = polygon.bbox(), device.bbox()
    if not (outer.contains(box.p1) and outer.contains(box.p2)):
        return False
    loop = db.Region(polygon)
    if not (loop & db.Region(device)).is_empty():
        return False
    bands = (db.Box(outer.left, box.bottom, box.left, box.top),
             db.Box(box.right, box.bottom, outer.right, box.top),
             db.Box(box.left, outer.bottom, box.right, box.bottom),
             db.Box(box.left, box.top, box.right, outer.top))
    return all(band.area() > 0 and not (loop & db.Region(band)).is_empty()
               for band in bands)


def gap_of(polygon, device, grid):
    """The smallest bridge that closes the open loop around the device, or None.

    The loop is closed by sizing it up and down again in doubling steps from one grid
    step up to a quarter of its extent.
    """
    loop = db.Region(polygon)
    inside = db.Region(device)
    step = grid
    while step <= max(polygon.bbox().width(), polygon.bbox().height()) // 4:
        closed = loop.sized(step).sized(-step)
        for shape in closed.each():
            if shape.holes() == 1 and not inside.inside(hole_of(shape)).is_empty():
                gaps = closed - loop
                if not gaps.is_empty():
                    return next(gaps.each()).bbox()
        step *= 2
    return None


# the check of one cell

class Report:
    def __init__(self, cell, dbu):
        self.cell = cell
        self.dbu = dbu
        self.rings = []
        self.findings = []

    def place(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"

    def length(self, value):
        return f"{value * self.dbu:.3f} um"

    def finding(self, what, point=None):
        self.findings.append(f"{self.cell}: {what}" + ("" if point is None else f" at {self.place(point)}"))


def check_rings(report, shapes, devices, nets):
    """Report each guard ring and each fault of a would-be ring; return the good rings."""
    grid = max(1, round(GRID_UM / report.dbu))
    rings = []
    for polygon in shapes["tap"].each():
        holes = polygon.holes()
        if holes == 0:
            held = [device for device in devices if surrounds(polygon, device.shape)]
            if held:
                gap = gap_of(polygon, held[0].shape, grid)
                where = "open" if gap is None else f"open by {report.length(min(gap.width(), gap.height()))}"
                report.finding(f"tap loop around {plural(len(held), 'device')} is {where}, so no guard ring",
                               polygon.bbox().p1 if gap is None else gap.center())
            continue
        if holes != 1:
            continue
        hole = hole_of(polygon)
        if all(db.Region(device.shape).inside(hole).is_empty() for device in devices):
            continue

        loop = db.Region(polygon)
        corner = polygon.bbox().p1
        kind = ring_kind(loop, shapes)
        good = kind is not None
        if kind is None:
            report.finding("tap ring is neither p+ outside nwell nor n+ inside nwell", corner)
        for side, band in ring_sides(polygon.bbox(), hole.bbox()).items():
            if (shapes["licon"] & loop & db.Region(band)).is_empty():
                report.finding(f"guard ring has no licon on its {side} side", band.center())
                good = False
        name = net_name(nets.probe("tap", polygon))
        if kind and name != RING_RAIL[kind]:
            report.finding(f"{kind} ring is on {name or 'an unlabelled net'}, not {RING_RAIL[kind]}",
                           corner)
            good = False
        width = smallest_width(polygon)
        report.rings.append(f"  ring: {kind or 'tap'} on {name or 'an unlabelled net'} at "
                            f"{report.place(corner)}, smallest width {report.length(width)}")
        if good:
            rings.append((kind, width))
    return rings


def check_devices(report, devices, nets):
    """Report incomplete devices and floating terminals; return the dummies by kind.

    A terminal floats when its net carries no port label and reaches no other device,
    so the inner nodes of a resistor string do not count as floating.
    """
    for device in devices:
        device.nets = [nets.probe(layer, shape) for _, layer, shape in device.terminals]

    users = {}
    for index, device in enumerate(devices):
        for net in device.nets:
            if net is not None:
                users.setdefault(net.cluster_id, set()).add(index)

    dummies = Counter()
    for index, device in enumerate(devices):
        missing = missing_terminals(device)
        if missing:
            report.finding(missing, centre(device.shape))
            continue
        for (terminal, _, shape), net in zip(device.terminals, device.nets):
            if net is None or (net_name(net) is None and users[net.cluster_id] == {index}):
                report.finding(f"{device.kind} {terminal} is floating", centre(shape))
        names = {net_name(net) for net in device.nets}
        if len(names) == 1 and names <= set(RAILS):
            dummies[device.kind] += 1
    return dummies


def check_capm_10(report, shapes):
    """capm.10 as the kit's own KLayout deck writes it: no edge of the layer inside capm.

    A shape that crosses a capm edge or lies wholly under capm is a finding; one
    that covers the whole plate is not.
    """
    capm = shapes["capm"]
    edges = capm.edges()
    count = 0
    for name in CAPM_10_LAYERS:
        for shape in shapes[name].overlapping(capm).each():
            inside = (capm & db.Region(shape)).edges() - edges
            if inside.is_empty():
                continue
            crossing = edges & db.Region(shape)
            if crossing.is_empty():
                report.finding(f"capm.10: {name} lies under capm", inside.bbox().center())
            else:
                report.finding(f"capm.10: {name} straddles a capm edge", crossing.bbox().center())
            count += 1
    return count


def summary(report, rings, rings_wanted, dummies, dummies_wanted, capm, straddles):
    kinds = []
    for kind in sorted({kind for kind, _ in rings}):
        widths = [width for ring, width in rings if ring == kind]
        kinds.append(f"{len(widths)} {kind}, smallest width {report.length(min(widths))}")
    ring_text = f"rings {len(rings)} of {rings_wanted}" + (f" ({'; '.join(kinds)})" if kinds else "")

    total = sum(dummies.values())
    by_kind = ", ".join(f"{count} {kind}" for kind, count in sorted(dummies.items()))
    dummy_text = f"dummies {total} of {dummies_wanted}" + (f" ({by_kind})" if by_kind else "")

    if capm.is_empty():
        capm_text = "capm.10 no capm"
    else:
        capm_text = f"capm.10 {plural(straddles, 'finding')}" if straddles else "capm.10 clean"
    return f"{report.cell}: {ring_text}; {dummy_text}; {capm_text}"


def check(path, expected):
    """The report lines of one GDS and whether it has findings; Unreadable if it cannot be checked."""
    layout, top = read(path)
    cell = top.name
    if cell not in expected:
        raise Unreadable(f"{path}: top cell {cell} has no row in the table")
    rings_wanted, dummies_wanted = expected[cell]
    shapes = merged_layers(layout, top)

    # layers the required checks cannot do without
    if rings_wanted:
        for name in ("tap", "licon"):
            if shapes[name].is_empty():
                raise Unreadable(f"{path}: no {name} shapes, but {cell} must have a guard ring")
        if shapes["psdm"].is_empty() and shapes["nsdm"].is_empty():
            raise Unreadable(f"{path}: no psdm or nsdm shapes, so no tap ring has a kind")
    if dummies_wanted and all(shapes[name].is_empty() for name in ("body", "diff", "capm")):
        raise Unreadable(f"{path}: no device layer, but {cell} must have dummies")
    if (rings_wanted or dummies_wanted) and label_count(layout, top) == 0:
        raise Unreadable(f"{path}: no port labels, so no net is a rail")

    report = Report(cell, layout.dbu)
    devices = find_devices(shapes)
    nets = Nets(layout, top)
    rings = check_rings(report, shapes, devices, nets)
    dummies = check_devices(report, devices, nets)
    straddles = check_capm_10(report, shapes)

    if len(rings) != rings_wanted:
        report.finding(f"{plural(len(rings), 'guard ring')} where the table asks for {rings_wanted}")
    total = sum(dummies.values())
    if total != dummies_wanted:
        report.finding(f"{plural(total, 'dummy', 'dummies')} where the table asks for {dummies_wanted}")

    head = summary(report, rings, rings_wanted, dummies, dummies_wanted, shapes["capm"], straddles)
    return [head] + report.rings + report.findings, bool(report.findings)


# command line

def expectation(text):
    cell, _, counts = text.partition("=")
    try:
        rings, dummies = (int(value) for value in counts.split(","))
    except ValueError:
        rings = dummies = -1
    if not cell or rings < 0 or dummies < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL=RINGS,DUMMIES")
    return cell, (rings, dummies)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check guard rings, dummies and capm.10 in GDS files.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--expect", type=expectation, action="append", default=[],
                        metavar="CELL=RINGS,DUMMIES", help="add or replace a row of the table")
    args = parser.parse_args(argv)
    expected = dict(EXPECTED)
    expected.update(args.expect)

    status = 0
    for path in args.gds:
        try:
            lines, found = check(path, expected)
        except Unreadable as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        print("\n".join(lines))
        if found and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
