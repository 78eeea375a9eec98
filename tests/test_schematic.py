import re
from collections import Counter
from pathlib import Path

import pytest

from zebkit import xschem
from spice import load_script
from zebkit.pnp_array import pnp_array_spice

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "design" / "bandgap" / "pnp_core.sch"


def cards(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def units(text):
    """Terminal and model of each X line, without names and multipliers."""
    return Counter(tuple(card[1:5]) for card in cards(text) if card[0].upper().startswith("X"))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    return xschem.netlist(SCHEMATIC, folder / "pnp_core.spice")


def test_subcircuit_and_port_order(netlist):
    lines = cards(netlist)
    assert lines[0] == [".subckt", "pnp_core", "E1", "E2", "VSS"]
    assert lines[-1] == [".ends"]


def test_schematic_matches_the_spice_writer(netlist):
    expected = units(pnp_array_spice("pnp_core", 4, 8))
    assert units(netlist) == expected
    assert sum(expected.values()) == 36


def test_no_multiplier_above_one(netlist):
    assert set(re.findall(r"\b(?:m|mult)=(\S+)", netlist)) == {"1"}


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(xschem.XschemError, match="no schematic"):
        xschem.netlist(tmp_path / "absent.sch", tmp_path / "absent.spice")


def test_missing_symbol_fails(tmp_path):
    broken = tmp_path / "broken.sch"
    broken.write_text(SCHEMATIC.read_text().replace("sky130_fd_pr/pnp_05v5.sym", "nokit/pnp_05v5.sym"))
    with pytest.raises(xschem.XschemError):
        xschem.netlist(broken, tmp_path / "broken.spice")


def test_units_differ_when_counts_differ():
    assert units(pnp_array_spice("pnp_core", 4, 8)) != units(pnp_array_spice("pnp_core", 5, 8))


def test_bench_netlists_as_a_deck(tmp_path):
    deck = xschem.netlist(SCHEMATIC.parent / "tb_tc.sch", tmp_path / "tb_tc.spice", bench=True)
    lines = cards(deck)
    assert lines[0][0] != ".subckt"
    assert ["xdut", "VDD", "GND", "VREF", "bandgap"] in lines
    assert [".control"] in lines and [".endc"] in lines


def test_bench_as_a_cell_is_a_subcircuit(tmp_path):
    text = xschem.netlist(SCHEMATIC.parent / "tb_tc.sch", tmp_path / "tb_tc.spice")
    assert cards(text)[0][:2] == [".subckt", "tb_tc"]


# each laid-out cell's schematic against its primitives' own SPICE writers

cells = load_script("design/bandgap/cells.py")


@pytest.mark.parametrize("cell, count", [("rstring", 169), ("rstring_xhigh", 169), ("rc_filter", 57)])
def test_cell_schematic_matches_the_spice_writers(tmp_path, cell, count):
    netlist = xschem.netlist(SCHEMATIC.parent / f"{cell}.sch", tmp_path / f"{cell}.spice")
    expected = units(cells.spice(cell))
    assert units(netlist) == expected
    assert sum(expected.values()) == count
    assert cards(netlist)[0] == cards(cells.spice(cell))[0]


def test_string_units_differ_when_the_device_differs():
    assert units(cells.spice("rstring")) != units(cells.spice("rstring_xhigh"))
