"""Guard rings: closed tap loops with contacts, li and metal1 on their rail."""

from . import rules
from .tcl import LayoutError, Rect

PSUB_RING_WIDTH = 600


def frame(inner, outer):
    """Four rectangles covering the frame between two nested rectangles."""
    return [Rect(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect(inner.x1, inner.y0, outer.x1, inner.y1)]


def psub_ring(script, inner, width=PSUB_RING_WIDTH):
    """A p-substrate tap ring around the rectangle inner; returns its outer edge.

    The licon and mcon rows run along the middle of the ring, so Magic fills
    them with cuts at its own pitch.
    """
    contact_room = 2 * rules.LICON_7 + rules.LICON_1
    if width < contact_room:
        raise LayoutError(f"ring width {width} nm is under {contact_room} nm, "
                          "the room for a licon row (licon.7)")
    outer = inner.grown(width)
    for side in frame(inner, outer):
        script.paint("psd", side)
    middle = inner.grown(width // 2)
    half_cut = rules.LICON_1 // 2
    cut_inner = middle.grown(-half_cut)
    cut_outer = middle.grown(half_cut)
    for side in frame(cut_inner, cut_outer):
        script.paint("psc", side)
    for side in frame(inner, outer):
        script.paint("locali", side)
    for side in frame(cut_inner, cut_outer):
        script.paint("mcon", side)
    for side in frame(inner, outer):
        script.paint("metal1", side)
    return outer
