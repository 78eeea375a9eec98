"""Tests of design/bandgap/branches.py, on stand-in cells and on the transistor-level schematic."""

import os
import re
from pathlib import Path

import pytest

from spice import load_script, without_subcircuits
from zebkit import linear_sim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "build" / "schematic" / "bandgap.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
# the stand-in's branches in uA at 1.8 V
STAND_IN = {"rtop": 10.0, "xmir.ibias": 2.0, "xmir.xleg.r1_1": 5.0, "xmir.xleg.r1_2": 5.0}
HEAD = ".temp 27\n.param vdd=1.8\n"

branches = load_script("design/bandgap/branches.py")


def raises(message):
    return pytest.raises(branches.BranchError, match=re.escape(message))


@pytest.fixture(scope="module")
def stand_in():
    return (CASES / "branches_cells.spice").read_text()


def op_bench():
    deck = ROOT / "build" / "bench" / "tb_op.spice"
    assert deck.is_file(), "no op bench deck; run make benches"
    return without_subcircuits(deck.read_text())


def run_stand_in(cells, found, folder):
    """The op bench on the stand-in cells with the sources of the branches FOUND."""
    metered = branches.with_ammeters(cells, found)
    deck = branches.branch_deck(op_bench(), HEAD, metered, found, branches.tail_net(cells))
    (Path(folder) / "cells.spice").parent.mkdir(parents=True, exist_ok=True)
    (Path(folder) / "cells.spice").write_text(metered)
    output = linear_sim.run_ngspice(folder, deck, 60)
    return branches.read_point("tt", output, found)


def point(branch_values, idd=10.0, gate=0.6, tail=0.3):
    return branches.Point("tt", {"idd_ua": idd, "gate": gate, "tail_v": tail}, branch_values)


# the search

def test_search_finds_every_device_on_vdd_at_every_level(stand_in):
    found = branches.find_branches(stand_in)
    assert {branch.name: branch.model for branch in found} == {
        "rtop": "R", "xmir.ibias": "I", "xmir.xleg.r1_1": "R", "xmir.xleg.r1_2": "R"}
    assert branches.tail_net(stand_in) == "TAIL"


def test_search_takes_any_model_and_a_new_stage(netlist):
    before = {branch.name for branch in branches.find_branches(netlist)}

    # the mirror in pfet_01v8_lvt, and a second stage of A2 in the mirror cell
    lvt = netlist.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_lvt ")
    lvt = re.sub(r"^(\.subckt pmos_mirror .*)$", r"\1\nXA2S OUT2 A2OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1",
                 lvt, count=1, flags=re.MULTILINE)
    found = branches.find_branches(lvt)
    assert {branch.name for branch in found} == before | {"xmir.XA2S"}
    assert {branch.model for branch in found if branch.path == ("xmir",)} == {"pfet_01v8_lvt"}


def test_search_of_the_schematic_finds_the_mirror_and_the_turn_on_source(netlist):
    found = branches.find_branches(netlist)
    devices = {branches.UNIT.sub("", branch.name) for branch in found}
    assert {"xmir.XM1", "xmir.XM2", "xmir.XM3", "xmir.XM4", "xmir.XML1", "xmir.XML2", "xmir.XML3",
            "xmir.XML4", "xmir.XMC", "xton.XM10", "xton.XM11", "xton.XMR1"} <= devices
    assert not [branch for branch in found if branch.path == ("xcore",) or branch.path == ("xres",)]


@pytest.mark.parametrize("change, message", [
    (("rtop VDD VSS 180k", "qtop VDD VSS VSS pnp"), "does not read the terminals of qtop"),
    (("xmir VDD GATE mirror", "xmir VDD mirror"), "xmir gives 1 nodes to the 2 ports of mirror"),
    ((".subckt bandgap VDD VSS VREF", ".subckt bandgap VCC VSS VREF"), "bandgap has no port VDD"),
    ((".subckt bandgap ", ".subckt other "), "the netlist holds no subcircuit bandgap"),
    (("r1_2 TOP 0 360k", "r1.1 TOP 0 360k"), "give the same figure i_xmir_xleg_r1_1_ua"),
], ids=["unknown element", "node count", "no VDD port", "no top cell", "one figure twice"])
def test_search_that_cannot_read_the_netlist_fails(stand_in, change, message):
    with raises(message):
        branches.find_branches(stand_in.replace(*change))


@pytest.mark.parametrize("change, message", [
    (("xquad GATE TAIL VSS input_quad", "xother GATE TAIL VSS input_quad"), "bandgap holds no instance xquad"),
    (("input_quad IN TAIL VSS", "input_quad IN TL VSS"), "xquad in bandgap has no port TAIL"),
    ((".subckt bandgap ", ".subckt other "), "the netlist holds no subcircuit bandgap"),
], ids=["no instance", "no port", "no top cell"])
def test_tail_that_cannot_be_found_fails(stand_in, change, message):
    with raises(message):
        branches.tail_net(stand_in.replace(*change))


# a run on the stand-in

def test_stand_in_branches_add_up(stand_in, tmp_path):
    found = run_stand_in(stand_in, branches.find_branches(stand_in), tmp_path)
    assert found.branches == pytest.approx(STAND_IN, rel=1e-6)
    assert found.idd_ua == pytest.approx(22.0, rel=1e-6)
    assert found.device("xmir.xleg.r1") == pytest.approx(10.0, rel=1e-6)
    assert found.headroom == pytest.approx(0.3, rel=1e-9)
    assert branches.check(found) == []


def test_branch_left_out_fails_the_sum(stand_in, tmp_path):
    found = [branch for branch in branches.find_branches(stand_in) if branch.name != "xmir.ibias"]
    failures = branches.check(run_stand_in(stand_in, found, tmp_path))
    assert failures == ["tt: the branches add up to 20.0000 uA against 22.0000 uA from VDD"]


def test_the_op_guard_leaves_no_point(stand_in, tmp_path):
    # the op bench withholds its figures, so the run has no supply current to add up to
    with raises("tt: the run prints no vref"):
        run_stand_in(stand_in.replace("bx X 0 V=0.75", "bx X 0 V=2.301"), branches.find_branches(stand_in),
                     tmp_path)


# the checks

@pytest.mark.parametrize("factor, fails", [(1.00099, False), (1.00101, True), (0.99901, False), (0.99899, True)])
def test_sum_just_past_the_limit(factor, fails):
    failures = branches.check(point({"a": 6.0 * factor, "b": 4.0 * factor}))
    assert bool(failures) == fails, failures


@pytest.mark.parametrize("idd", [0.0, -1.0])
def test_no_supply_current_fails(idd):
    assert branches.check(point({"a": idd}, idd=idd)) == [f"tt: the supply current is {idd:.4g} uA"]


@pytest.mark.parametrize("tail, fails", [(0.451, True), (0.449, False)])
def test_headroom_just_past_the_limit(tail, fails):
    failures = branches.check(point({"a": 6.0, "b": 4.0}, tail=tail))
    assert bool(failures) == fails, failures
    if fails:
        assert "over A1's tail node, less than 0.15 V" in failures[0]


# reading the run's output

def good_output(found):
    lines = ["Note: no compatibility mode selected", "op: operating point VBG 1.2 V"]
    lines += [f"{name} = 1.5" for name in branches.OP_FIGURES]
    lines += [f"{branch.figure} = 2.5" for branch in found] + ["tail_v = 0.3"]
    return "\n".join(lines) + "\n"


def test_output_is_read(stand_in):
    found = branches.find_branches(stand_in)
    read = branches.read_point("tt", good_output(found), found)
    assert read.branches == {name: 2.5 for name in STAND_IN}
    assert read.figures["tail_v"] == 0.3 and read.idd_ua == 1.5


@pytest.mark.parametrize("change, message", [
    (("i_rtop_ua = 2.5", "i_rtop_ua = 2.5.1"), "unreadable figure: i_rtop_ua = 2.5.1"),
    (("i_rtop_ua = 2.5", "i_rtop_ua = nan"), "figure is not a number"),
    (("i_rtop_ua = 2.5\n", ""), "tt: the run prints no i_rtop_ua"),
    (("tail_v = 0.3", "tail_v = 0.3\ntail_v = 0.3"), "tt: the run prints tail_v 2 times"),
    (("Note: no compatibility mode selected", "Error: no such vector i(v.xdut.vbr_rtop_vdd)"), "ngspice: Error"),
], ids=["garbled", "not a number", "missing", "twice", "error line"])
def test_garbled_or_missing_output_fails(stand_in, change, message):
    found = branches.find_branches(stand_in)
    with raises(message):
        branches.read_point("tt", good_output(found).replace(*change), found)


def test_empty_output_fails(stand_in):
    with raises("tt: the run prints no vref"):
        branches.read_point("tt", "", branches.find_branches(stand_in))


def test_missing_ngspice_fails(stand_in, tmp_path, monkeypatch):
    corner = linear_sim.Corner("tt", "tt", 1.8, 27)
    monkeypatch.setenv("PATH", str(tmp_path))
    points, errors = branches.measure([corner], op_bench(), stand_in, PDK_ROOT, tmp_path / "runs", jobs=1)
    assert points == {} and errors == ["tt: ngspice is not installed"]


def test_unknown_corner_fails(capsys):
    assert branches.main(["--corner", "no_such_corner", "--out", "unused"]) == 1
    assert "has no corner no_such_corner" in capsys.readouterr().err


def test_missing_pdk_fails(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert branches.main(["--out", "unused"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# the transistor-level schematic

@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), "no netlist of the top cell; run make schematics"
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def points(netlist, tmp_path_factory):
    corners = {corner.name: corner for corner in linear_sim.read_config(ROOT / "signoff" / "bandgap.toml")[0]}
    found, errors = branches.measure([corners["tt"], corners["ss_cold"]], op_bench(), netlist, PDK_ROOT,
                                     tmp_path_factory.mktemp("branches"), jobs=2, timeout=600)
    assert not errors, errors
    return found


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_branches_add_up_to_the_supply_current(points, corner):
    found = points[corner]
    assert sum(found.branches.values()) == pytest.approx(found.idd_ua, rel=1e-3)

    # M11 is off once the loop has settled, so M10 carries only leakage
    devices = found.devices()
    assert abs(devices.pop("xton.XM10")) < 1e-3 * found.idd_ua
    conducting = {name: value for name, value in devices.items() if abs(value) >= 1e-3 * found.idd_ua}
    assert all(value > 0 for value in conducting.values()), conducting
    assert {"xmir.XM1", "xmir.XM2", "xmir.XM3", "xmir.XM4", "xmir.XML1", "xmir.XML2", "xmir.XML3",
            "xmir.XML4", "xton.XMR1"} <= set(conducting), conducting


def test_gate_bus_headroom_over_the_tail_at_ss_cold(points):
    found = points["ss_cold"]
    assert found.headroom >= 0.15, found.figures
