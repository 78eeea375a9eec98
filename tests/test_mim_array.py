import pytest

from zebkit.mim_array import mim_array, mim_array_spice, mim_unit
from zebkit.tcl import LayoutError


def paints(tcl, layer):
    lines = tcl.splitlines()
    return [lines[i - 1] for i, line in enumerate(lines) if line == f"paint {layer}"]


def test_array_has_one_plate_per_unit():
    cell = mim_array("c0", 7, 7, 25.0, 25.0)
    assert len(paints(cell.tcl, "mimcap")) == 49
    assert len(paints(cell.tcl, "mimcc")) == 49
    assert list(cell.ports) == ["TOP", "BOTTOM"]
    assert {port.layer for port in cell.ports.values()} == {"metal4", "metal3"}


def test_dummies_ring_the_array():
    cell = mim_array("probe", 3, 2, 5.0, 5.0, dummies=True)
    roles = [role for role, _ in cell.devices]
    assert roles.count("C") == 6
    assert roles.count("dummy") == 5 * 4 - 6
    assert len(paints(cell.tcl, "via3")) == 1


def test_no_dummies_by_default():
    cell = mim_array("probe", 3, 2, 5.0, 5.0)
    assert [role for role, _ in cell.devices] == ["C"] * 6
    assert paints(cell.tcl, "via3") == []


@pytest.mark.parametrize("side", [30.01, 31.0])
def test_unit_over_the_kit_maximum_is_refused(side):
    with pytest.raises(LayoutError, match="over the kit's maximum"):
        mim_unit(side, 10.0)
    with pytest.raises(LayoutError, match="over the kit's maximum"):
        mim_unit(10.0, side)


@pytest.mark.parametrize("side", [1.99, 1.0])
def test_unit_under_the_kit_minimum_is_refused(side):
    with pytest.raises(LayoutError, match="under the kit's minimum"):
        mim_unit(side, 10.0)


def test_largest_and_smallest_units_are_accepted():
    assert mim_unit(30.0, 2.0) == (30000, 2000)


@pytest.mark.parametrize("count", [0, 1.5, True])
def test_counts_must_be_whole_and_positive(count):
    with pytest.raises(LayoutError, match="whole number"):
        mim_array("probe", count, 2, 5.0, 5.0)


def test_other_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        mim_array("probe", 2, 2, 5.0, 5.0, kit="nokit")
    with pytest.raises(LayoutError, match="nokit"):
        mim_array_spice("probe", 2, 2, 5.0, 5.0, kit="nokit")


def test_same_parameters_give_the_same_tcl():
    assert mim_array("c0", 7, 7, 25.0, 25.0).tcl == mim_array("c0", 7, 7, 25.0, 25.0).tcl


def test_spice_lists_top_plate_first_and_leaves_dummies_out():
    lines = mim_array_spice("c0", 2, 3, 25.0, 20.0, dummies=True, ports=("VREF", "VSS")).splitlines()
    assert lines[0] == ".subckt c0 VREF VSS"
    assert lines[1] == "XC_1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=20 MF=1 m=1"
    assert len(lines) == 6 + 2


def test_spice_refuses_what_the_layout_refuses():
    with pytest.raises(LayoutError):
        mim_array_spice("probe", 2, 2, 31.0, 5.0)
