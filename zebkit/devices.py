"""Single devices drawn from their layers.

The PNP is drawn with the emitter at exactly the modelled size, so that Magic
extracts it under the kit's fixed-size model name. The offsets of the base well,
base ring and collector tap follow the kit's own layout of the two modelled units.
"""

from dataclasses import dataclass

from . import rules
from .tcl import LayoutError, Rect

KITS = ("sky130A",)


@dataclass(frozen=True)
class PnpUnit:
    name: str
    emitter: int                 # emitter side, the modelled size
    emitter_contact_pitch: int
    emitter_contacts: int        # licons along one side of the emitter
    base_contacts_per_side: tuple  # offsets along each side of the base ring
    base_contacts_at_corners: bool
    collector_contacts: tuple    # offsets along each side of the collector ring

    # offsets of the kit's own layout of both units, from the emitter edge
    well_margin = 885
    ring_gap = 345
    ring_width = 360
    # collector licon centre from the inner edge of the collector tap
    collector_contact_inset = 250

    @property
    def model(self):
        return f"sky130_fd_pr__pnp_05v5_{self.name}"

    @property
    def half(self):
        return self.emitter // 2

    @property
    def base_well_half(self):
        return self.half + self.well_margin

    @property
    def base_ring_inner(self):
        return self.half + self.ring_gap

    @property
    def base_ring_outer(self):
        return self.base_ring_inner + self.ring_width

    @property
    def base_contact_line(self):
        return self.base_ring_outer - rules.LICON_7 - rules.LICON_1 // 2

    @property
    def collector_inner(self):
        return self.base_well_half + rules.DIFFTAP_11

    @property
    def collector_contact_line(self):
        return self.collector_inner + self.collector_contact_inset

    @property
    def pitch(self):
        return 2 * self.base_well_half + rules.NWELL_2A

    @property
    def emitter_contact_half(self):
        count = self.emitter_contacts
        return ((count - 1) * self.emitter_contact_pitch + rules.LICON_1) // 2

    @property
    def emitter_li_half(self):
        return self.emitter_contact_half + rules.LI_5


def _spread(count, pitch):
    """Offsets of count contacts at pitch, symmetric about zero."""
    return tuple((2 * i - (count - 1)) * pitch // 2 for i in range(count))


PNP_UNITS = {
    "W0p68L0p68": PnpUnit("W0p68L0p68", emitter=680, emitter_contact_pitch=340,
                          emitter_contacts=2, base_contacts_per_side=(-500, 500),
                          base_contacts_at_corners=True,
                          collector_contacts=(-1265, -925, -585, 585, 925, 1265)),
    "W3p40L3p40": PnpUnit("W3p40L3p40", emitter=3400, emitter_contact_pitch=450,
                          emitter_contacts=7, base_contacts_per_side=_spread(9, 450),
                          base_contacts_at_corners=False,
                          collector_contacts=_spread(12, 450)),
}


def check_kit(kit):
    if kit not in KITS:
        raise LayoutError(f"kit {kit!r} is not supported; zebkit draws for {', '.join(KITS)}")


def pnp_unit(name):
    try:
        return PNP_UNITS[name]
    except KeyError:
        sizes = " and ".join(PNP_UNITS)
        raise LayoutError(f"PNP unit {name!r} has no model; the modelled units are {sizes}") from None


def _ring_contacts(line, offsets, corners):
    points = set()
    for offset in offsets:
        points.update({(offset, line), (offset, -line), (line, offset), (-line, offset)})
    if corners:
        points.update({(line, line), (line, -line), (-line, line), (-line, -line)})
    return sorted(points)


def draw_pnp(script, unit, x, y, shorted):
    """One PNP centred at (x, y): base well, base ring, emitter and their contacts.

    The collector tap belongs to the array, which shares it between neighbours.
    A shorted unit gets no emitter metal; the array's li ties its emitter to VSS.
    """
    script.paint("pnp", Rect.centred(x, y, 2 * unit.base_well_half))
    script.paint("nsd", Rect.centred(x, y, 2 * unit.base_ring_outer))
    script.erase("nsd", Rect.centred(x, y, 2 * unit.base_ring_inner))
    for dx, dy in _ring_contacts(unit.base_contact_line, unit.base_contacts_per_side,
                                 unit.base_contacts_at_corners):
        script.paint("nsc", Rect.centred(x + dx, y + dy, rules.LICON_1))

    script.paint("pdiff", Rect.centred(x, y, unit.emitter))
    for dx in _spread(unit.emitter_contacts, unit.emitter_contact_pitch):
        for dy in _spread(unit.emitter_contacts, unit.emitter_contact_pitch):
            script.paint("pdc", Rect.centred(x + dx, y + dy, rules.LICON_1))
    if shorted:
        return None

    script.paint("locali", Rect.centred(x, y, 2 * unit.emitter_li_half))
    mcon = Rect.centred(x, y, 2 * unit.emitter_li_half - 2 * rules.LI_5)
    script.paint("mcon", mcon)
    pad = mcon.grown(rules.M1_5)
    script.paint("metal1", pad)
    return pad


def collector_contacts(unit, x, y):
    """Centres of the collector licons that belong to one unit."""
    return [(x + dx, y + dy) for dx, dy in
            _ring_contacts(unit.collector_contact_line, unit.collector_contacts, True)]


# poly resistors: the fixed widths that the kit models, in nm
RESISTOR_WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}
RESISTOR_BODIES = {"res_high_po": "xhrpoly", "res_xhigh_po": "uhrpoly"}
# the body, drawn 0.16 um shorter than the modelled length, must stay 0.35 um long (poly.1a)
RESISTOR_MIN_LENGTH = 510
# Magic extracts a body drawn 0.16 um shorter than the modelled length, as the
# kit's own resistor layouts are drawn
RESISTOR_LENGTH_OFFSET = 160
# the head (xpc) length and the mcon inset in it follow the kit's resistor layouts
RESISTOR_HEAD = 2160
RESISTOR_MCON_INSET_X = 80
RESISTOR_MCON_INSET_Y = 90
RESISTOR_M1_OVER_MCON = 60


@dataclass(frozen=True)
class PolyResistor:
    device: str
    width: int        # nm, one of the modelled widths
    length: int       # nm, the modelled length

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}_{RESISTOR_WIDTHS[self.width]}"

    @property
    def length_um(self):
        return self.length / 1000

    @property
    def body(self):
        return self.length - RESISTOR_LENGTH_OFFSET

    @property
    def pitch(self):
        return self.width + rules.POLY_9

    @property
    def half_height(self):
        """Reach of the head metal from the centre of the body."""
        return self.body // 2 + RESISTOR_HEAD - RESISTOR_MCON_INSET_Y + RESISTOR_M1_OVER_MCON


def _nm(value_um, what):
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise LayoutError(f"{what} {value_um!r} is not a number of um")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % 10:
        raise LayoutError(f"{what} {value_um} um is off the 0.01 um grid")
    return value


def poly_resistor(device, width, length):
    """One poly resistor unit; refuses a device, width or length the kit does not model."""
    if device not in RESISTOR_BODIES:
        raise LayoutError(f"resistor device {device!r} is not one of {', '.join(RESISTOR_BODIES)}")
    width_nm = _nm(width, "resistor width")
    length_nm = _nm(length, "resistor length")
    if width_nm < min(RESISTOR_WIDTHS):
        raise LayoutError(f"resistor width {width} um is under the kit's minimum of "
                          f"{min(RESISTOR_WIDTHS) / 1000} um (poly.1a)")
    if width_nm not in RESISTOR_WIDTHS:
        widths = ", ".join(f"{w / 1000:g}" for w in RESISTOR_WIDTHS)
        raise LayoutError(f"resistor width {width} um has no model; the modelled widths are {widths} um")
    if length_nm < RESISTOR_MIN_LENGTH:
        raise LayoutError(f"resistor length {length} um is under the kit's minimum of "
                          f"{RESISTOR_MIN_LENGTH / 1000} um")
    return PolyResistor(device, width_nm, length_nm)


def draw_poly_resistor(script, unit, x, y):
    """One unit centred at (x, y); returns the metal1 pads of its heads, "top" and "bottom"."""
    half_w = unit.width // 2
    half_body = unit.body // 2
    script.paint(RESISTOR_BODIES[unit.device], Rect(x - half_w, y - half_body, x + half_w, y + half_body))
    pads = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        near, far = y + sign * half_body, y + sign * (half_body + RESISTOR_HEAD)
        head = Rect(x - half_w, min(near, far), x + half_w, max(near, far))
        script.paint("xpc", head)
        mcon = Rect(head.x0 + RESISTOR_MCON_INSET_X, head.y0 + RESISTOR_MCON_INSET_Y,
                    head.x1 - RESISTOR_MCON_INSET_X, head.y1 - RESISTOR_MCON_INSET_Y)
        script.paint("mcon", mcon)
        pad = mcon.grown(RESISTOR_M1_OVER_MCON)
        script.paint("metal1", pad)
        pads[side] = pad
    return pads
