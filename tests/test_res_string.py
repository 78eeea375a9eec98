from fractions import Fraction

import pytest

from zebkit.devices import RESISTOR_HEAD, poly_resistor
from zebkit.res_string import interdigitate, res_string, res_string_spice, route
from zebkit.tcl import LayoutError

CORE = [("R4", 3, "VBG", "VA"), ("R1", 28, "VA", "X"), ("R2", 112, "VA", "Y"), ("R3", 26, "Y", "E2")]


def centroid(slots, name):
    positions = [i for i, slot in enumerate(slots) if slot == name]
    return Fraction(sum(positions), len(positions))


def test_bandgap_string_has_every_centroid_on_the_centre():
    slots = interdigitate(CORE)
    assert len(slots) == 169
    for name, count, _, _ in CORE:
        assert slots.count(name) == count
        assert centroid(slots, name) == 84


def test_odd_count_takes_the_centre_slot():
    slots = interdigitate([("A", 3, "P", "Q"), ("B", 4, "Q", "R")])
    assert slots[3] == "A"
    assert slots == slots[::-1]


@pytest.mark.parametrize("counts", [(3, 5), (1, 1, 2), (5, 3)])
def test_two_odd_counts_are_refused(counts):
    resistors = [(f"R{i}", n, f"N{i}", f"N{i + 1}") for i, n in enumerate(counts)]
    with pytest.raises(LayoutError, match="cannot coincide"):
        interdigitate(resistors)


def test_units_are_spread_along_the_row():
    slots = interdigitate([("A", 4, "P", "Q"), ("B", 12, "Q", "R")])
    half = slots[:8]
    assert half.count("A") == 2
    # A's two pairs fall in different quarters of the half row
    first, second = [i for i, s in enumerate(half) if s == "A"]
    assert second - first >= 3


@pytest.mark.parametrize("units", [0, -2, 1.5, True, "4"])
def test_unit_counts_must_be_whole_and_positive(units):
    with pytest.raises(LayoutError, match="whole number"):
        interdigitate([("A", units, "P", "Q")])


def test_nets_end_on_one_side_each():
    choice, sides = route(CORE)
    assert set(sides) == {"VBG", "VA", "X", "Y", "E2"}
    assert sides["VBG"] != sides["VA"]


def test_string_that_needs_both_sides_is_refused():
    # three odd chains in a triangle cannot all end on one side each
    resistors = [("A", 1, "P", "Q"), ("B", 1, "Q", "R"), ("C", 1, "R", "P")]
    with pytest.raises(LayoutError, match="both sides"):
        route(resistors)


@pytest.mark.parametrize("width", [0.34, 0.3])
def test_width_under_the_rules_is_refused(width):
    with pytest.raises(LayoutError, match="under the kit's minimum"):
        poly_resistor("res_high_po", width, 7.5)


def test_smallest_width_and_length_are_accepted():
    unit = poly_resistor("res_xhigh_po", 0.35, 0.51)
    assert (unit.width, unit.body) == (350, 350)


def test_length_under_the_rules_is_refused():
    with pytest.raises(LayoutError, match="under the kit's minimum"):
        poly_resistor("res_high_po", 1.41, 0.5)


def test_unmodelled_width_is_refused():
    with pytest.raises(LayoutError, match="has no model"):
        poly_resistor("res_high_po", 1.0, 7.5)


def test_unknown_device_is_refused():
    with pytest.raises(LayoutError, match="not one of"):
        poly_resistor("res_generic_po", 1.41, 7.5)


def test_other_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        res_string("probe", CORE, kit="nokit")
    with pytest.raises(LayoutError, match="nokit"):
        res_string_spice("probe", CORE, kit="nokit")


def test_at_least_one_dummy_at_each_end():
    with pytest.raises(LayoutError, match="dummy"):
        res_string("probe", CORE, dummies=0)


def test_cell_has_a_port_on_every_net():
    cell = res_string("rstring", CORE)
    assert list(cell.ports) == ["VBG", "VA", "X", "Y", "E2", "VSS"]
    assert [role for role, _ in cell.devices].count("dummy") == 4
    assert len(cell.devices) == 173


def test_body_is_drawn_shorter_than_the_modelled_length():
    cell = res_string("probe", [("A", 2, "P", "Q")], length=7.5, dummies=1)
    bodies = [line for line in cell.tcl.splitlines()]
    index = bodies.index("paint xhrpoly")
    box = bodies[index - 1].split()
    assert float(box[5].removesuffix("um")) - float(box[3].removesuffix("um")) == pytest.approx(7.34)
    assert RESISTOR_HEAD == 2160


def test_same_parameters_give_the_same_tcl():
    assert res_string("rstring", CORE).tcl == res_string("rstring", CORE).tcl


def test_spice_chains_every_unit_and_leaves_the_dummies_out():
    text = res_string_spice("rstring", CORE)
    lines = text.splitlines()
    assert lines[0] == ".subckt rstring VBG VA X Y E2 VSS"
    assert sum(line.startswith("X") for line in lines) == 169
    assert "XR4_1 NR4_1 VBG VSS sky130_fd_pr__res_high_po_1p41 L=7.5 mult=1 m=1" in lines
    assert "XR3_26 E2 NR3_25 VSS sky130_fd_pr__res_high_po_1p41 L=7.5 mult=1 m=1" in lines


def test_spice_refuses_what_the_layout_refuses():
    with pytest.raises(LayoutError):
        res_string_spice("probe", [("A", 3, "P", "Q"), ("B", 5, "Q", "R")])
    with pytest.raises(LayoutError):
        res_string_spice("probe", CORE, width=0.3)
