"""Magic Tcl writer.

Geometry is kept in integer nanometres on the 5 nm grid of sky130A and written as
micrometre box values, so the same calls always give the same script. A Cell holds
the finished script together with its ports and bounding box.
"""

from contextlib import contextmanager
from dataclasses import dataclass, field

from . import rules

GRID_NM = 5


class LayoutError(ValueError):
    """Bad parameters or geometry, raised before any Tcl is written."""


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise LayoutError(f"coordinate {value!r} is not an integer number of nm")
            if value % GRID_NM:
                raise LayoutError(f"coordinate {value} nm is off the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty rectangle {self}")

    @classmethod
    def centred(cls, x, y, width, height=None):
        height = width if height is None else height
        return cls(x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


@dataclass
class Port:
    name: str
    layer: str
    rect: Rect
    index: int
    use: str = "signal"


@dataclass
class Cell:
    name: str
    tcl: str
    ports: dict
    bbox: Rect
    devices: list = field(default_factory=list)


# Magic replaces a contact by any plain layer painted over it, so every plain
# layer is painted first and the contacts last, each in the order given.
LAYER_ORDER = (
    "pnp", "nwell", "psd", "nsd", "pdiff", "ndiff", "poly", "xhrpoly", "uhrpoly", "locali",
    "metal1", "metal2", "metal3", "mimcap", "metal4", "psc", "nsc", "pdc", "ndc", "pc", "xpc",
    "mcon", "via1", "via2", "via3", "mimcc",
)


# Magic grows the implants around these when it writes GDS, and the resistor
# implants (rpm, urpm) by more
IMPLANTED = ("psd", "nsd", "pdiff", "ndiff", "psc", "nsc", "pdc", "ndc")
RESISTOR_IMPLANTED = ("xhrpoly", "uhrpoly", "xpc")


class Script:
    """Collects Magic commands for one cell, grouped by layer."""

    def __init__(self, cell_name):
        if not cell_name.isidentifier():
            raise LayoutError(f"cell name {cell_name!r} is not a plain identifier")
        self.cell_name = cell_name
        self.layers = {layer: [] for layer in LAYER_ORDER}
        self.ports = {}
        self.bbox = None
        self.shift = (0, 0)

    @contextmanager
    def moved(self, dx, dy):
        """Shapes drawn inside the block land moved by (dx, dy)."""
        before = self.shift
        self.shift = (before[0] + dx, before[1] + dy)
        try:
            yield
        finally:
            self.shift = before

    def _add(self, layer, command, rect):
        if layer not in self.layers:
            raise LayoutError(f"layer {layer!r} is not one that zebkit draws")
        rect = rect.moved(*self.shift)
        self.layers[layer].append((command, rect))
        return rect

    def paint(self, layer, rect):
        rect = self._add(layer, "paint", rect)
        if layer in RESISTOR_IMPLANTED:
            extent = rect.grown(rules.RPM_3)
        elif layer in IMPLANTED:
            extent = rect.grown(rules.PSD_5A)
        else:
            extent = rect
        self.bbox = extent if self.bbox is None else self.bbox.union(extent)

    def erase(self, layer, rect):
        self._add(layer, "erase", rect)

    def port(self, name, layer, rect, use="signal"):
        if name in self.ports:
            raise LayoutError(f"port {name} is defined twice")
        self.paint(layer, rect)
        self.ports[name] = Port(name, layer, rect.moved(*self.shift), len(self.ports) + 1, use)

    def tcl(self):
        if self.bbox is None:
            raise LayoutError(f"cell {self.cell_name} has no shapes")
        lines = [f"# Magic script for cell {self.cell_name}, written by zebkit",
                 "drc off",
                 f"cellname rename (UNNAMED) {self.cell_name}"]
        for layer in LAYER_ORDER:
            for command, rect in self.layers[layer]:
                lines.append(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
                lines.append(f"{command} {layer}")
        for port in self.ports.values():
            rect = port.rect
            lines.append(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
            lines.append(f"label {port.name} c {port.layer}")
            lines.append(f"port make {port.index}")
            lines.append("port class inout")
            lines.append(f"port use {port.use}")
        return "\n".join(lines) + "\n"

    def cell(self, devices=()):
        return Cell(self.cell_name, self.tcl(), dict(self.ports), self.bbox, list(devices))


def output_script(cell, mag_folder, gds_path):
    """The commands that save a finished cell as .mag and GDS and then leave Magic."""
    return (cell.tcl
            + "select top cell\n"
            + f"cd {{{mag_folder}}}\n"
            + f"save {cell.name}\n"
            + f"gds write {{{gds_path}}}\n"
            + "puts \"zebkit: script finished\"\n"
            + "quit -noprompt\n")
