import pytest

from zebkit.tcl import LayoutError, Rect, Script


def test_grid():
    Rect(0, 0, 5, 5)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Rect(0, 0, 7, 5)
    with pytest.raises(LayoutError, match="integer"):
        Rect(0, 0, 5.0, 5)


def test_empty_rectangle_is_refused():
    Rect(0, 0, 5, 5)
    with pytest.raises(LayoutError, match="empty"):
        Rect(0, 0, 0, 5)
    with pytest.raises(LayoutError, match="empty"):
        Rect(10, 0, 5, 5)


def test_contacts_are_painted_after_plain_layers():
    script = Script("probe")
    script.paint("mcon", Rect(0, 0, 170, 170))
    script.paint("locali", Rect(-100, -100, 300, 300))
    lines = script.tcl().splitlines()
    assert lines.index("paint locali") < lines.index("paint mcon")


def test_values_are_written_in_micrometres():
    script = Script("probe")
    script.paint("metal1", Rect(-1225, 0, 3720, 5))
    assert "box values -1.225um 0.000um 3.720um 0.005um" in script.tcl()


def test_unknown_layer_is_refused():
    with pytest.raises(LayoutError, match="nolayer"):
        Script("probe").paint("nolayer", Rect(0, 0, 5, 5))


def test_port_twice_is_refused():
    script = Script("probe")
    script.port("A", "metal1", Rect(0, 0, 500, 500))
    with pytest.raises(LayoutError, match="twice"):
        script.port("A", "metal1", Rect(0, 1000, 500, 1500))


def test_empty_cell_is_refused():
    with pytest.raises(LayoutError, match="no shapes"):
        Script("probe").tcl()


@pytest.mark.parametrize("name", ["pnp core", "1cell", ""])
def test_cell_name_must_be_plain(name):
    with pytest.raises(LayoutError):
        Script(name)
