import pytest

from zebkit import rules
from zebkit.pnp_array import (DUMMY, Q1, Q2, RING_GAP, active_grid, placement, pnp_array,
                              pnp_array_spice)
from zebkit.tcl import LayoutError


def test_bandgap_placement_is_common_centroid():
    plan = placement(4, 8)
    assert (plan.rows, plan.cols) == (8, 8)
    assert len(plan.positions(Q1)) == 4
    assert len(plan.positions(Q2)) == 32
    assert plan.centroid(Q1) == plan.centroid(Q2) == (3.5, 3.5)


def test_dummy_ring_is_complete():
    plan = placement(4, 8)
    border = {(r, c) for r in range(8) for c in range(8) if r in (0, 7) or c in (0, 7)}
    assert set(plan.positions(DUMMY)) == border
    assert len(border) == 28


@pytest.mark.parametrize("k, n", [(1, 8), (3, 2), (2, 1), (4, 8), (2, 8)])
def test_centroids_coincide(k, n):
    plan = placement(k, n)
    assert plan.centroid(Q1) == plan.centroid(Q2)


@pytest.mark.parametrize("k, n", [(1, 3), (3, 1), (1, 1), (5, 7)])
def test_odd_k_without_centre_cell_is_refused(k, n):
    with pytest.raises(LayoutError, match="cannot coincide"):
        placement(k, n)


def test_grid_is_the_squarest_divisor():
    assert active_grid(4, 8) == (6, 6)
    assert active_grid(2, 5) == (3, 4)
    assert active_grid(3, 4) == (3, 5)


def test_rows_must_divide_the_units():
    assert active_grid(4, 8, rows=4) == (4, 9)
    with pytest.raises(LayoutError, match="do not fill 5 rows"):
        active_grid(4, 8, rows=5)


@pytest.mark.parametrize("name, value", [("k", 0), ("k", -1), ("k", 1.5), ("k", True), ("n", 0), ("n", "8")])
def test_counts_must_be_whole_and_positive(name, value):
    k, n = (value, 8) if name == "k" else (4, value)
    with pytest.raises(LayoutError, match="whole number"):
        placement(k, n)


def test_smallest_counts_are_accepted():
    plan = placement(1, 8)
    assert plan.positions(Q1) == [(2, 2)]


@pytest.mark.parametrize("unit", ["W0p68L0p68", "W3p40L3p40"])
def test_modelled_units_are_accepted(unit):
    cell = pnp_array("pnp_core", 4, 8, unit=unit)
    assert set(cell.ports) == {"E1", "E2", "VSS"}


@pytest.mark.parametrize("unit", ["W0p69L0p69", "W1p00L1p00", "0p68", ""])
def test_unmodelled_units_are_refused(unit):
    with pytest.raises(LayoutError, match="has no model"):
        pnp_array("pnp_core", 4, 8, unit=unit)


def test_wrong_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        pnp_array("pnp_core", 4, 8, kit="nokit")
    with pytest.raises(LayoutError, match="nokit"):
        pnp_array_spice("pnp_core", 4, 8, kit="nokit")


def test_errors_come_before_any_tcl():
    with pytest.raises(LayoutError):
        pnp_array("pnp_core", 1, 3)


def test_tcl_is_deterministic():
    first = pnp_array("pnp_core", 4, 8).tcl
    second = pnp_array("pnp_core", 4, 8).tcl
    assert first.encode() == second.encode()
    assert pnp_array("pnp_core", 2, 8).tcl != first


def test_every_unit_gets_an_emitter_contact_and_only_actives_get_metal():
    cell = pnp_array("pnp_core", 4, 8)
    lines = cell.tcl.splitlines()
    assert lines.count("paint pnp") == 64
    assert lines.count("paint pdiff") == 64
    assert lines.count("paint pdc") == 64 * 4
    assert lines.count("paint via1") == 36


def test_spice_lists_the_active_units():
    text = pnp_array_spice("pnp_core", 4, 8)
    lines = text.splitlines()
    assert lines[0] == ".subckt pnp_core E1 E2 VSS"
    units = [line.split() for line in lines[1:-1]]
    assert [u[3] for u in units].count("E1") == 4
    assert [u[3] for u in units].count("E2") == 32
    assert all(u[1:3] == ["VSS", "VSS"] and u[4] == "sky130_fd_pr__pnp_05v5_W0p68L0p68" for u in units)
    assert "m=" not in text


def test_spice_refuses_what_the_layout_refuses():
    with pytest.raises(LayoutError, match="cannot coincide"):
        pnp_array_spice("pnp_core", 1, 3)
    with pytest.raises(LayoutError, match="do not fill"):
        pnp_array_spice("pnp_core", 4, 8, rows=5)


def test_q1_tracks_are_symmetric_under_a_half_turn():
    cell = pnp_array("pnp_core", 4, 8)
    vias = []
    for before, line in zip(cell.tcl.splitlines(), cell.tcl.splitlines()[1:]):
        if line == "paint via1":
            x0, y0, x1, y1 = (round(float(v[:-2]) * 1000) for v in before.split()[2:])
            vias.append(((x0 + x1) // 2, (y0 + y1) // 2))
    xs = [x for x, _ in vias]
    ys = [y for _, y in vias]
    centre = (min(xs) + max(xs), min(ys) + max(ys))
    assert sorted(vias) == sorted((centre[0] - x, centre[1] - y) for x, y in vias)


def test_guard_ring_keeps_the_tap_spacing():
    assert RING_GAP >= rules.DIFFTAP_3
