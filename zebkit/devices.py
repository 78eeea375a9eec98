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
