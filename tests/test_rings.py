import pytest

from zebkit.rings import frame, psub_ring
from zebkit.tcl import LayoutError, Rect, Script


def test_ring_needs_room_for_a_licon_row():
    psub_ring(Script("probe"), Rect(0, 0, 5000, 5000), width=410)
    with pytest.raises(LayoutError, match="licon.7"):
        psub_ring(Script("probe"), Rect(0, 0, 5000, 5000), width=405)


def test_ring_is_closed_and_returns_its_outer_edge():
    script = Script("probe")
    outer = psub_ring(script, Rect(0, 0, 5000, 4000), width=600)
    assert outer == Rect(-600, -600, 5600, 4600)
    taps = [rect for command, rect in script.layers["psd"] if command == "paint"]
    assert sum(r.width * r.height for r in taps) == outer.width * outer.height - 5000 * 4000


def test_frame_sides_do_not_overlap():
    sides = frame(Rect(0, 0, 10, 20), Rect(-5, -5, 15, 25))
    assert sum(r.width * r.height for r in sides) == 20 * 30 - 10 * 20
