"""Short tests of zebkit.linear_sim on configurations, decks and texts built by hand."""

import os
import re

import pytest

from zebkit import linear_sim
from zebkit.linear_sim import Arithmetic, Corner, Row, SimError

PDK_ROOT = os.environ.get("PDK_ROOT", "")
TT = Corner("tt", "tt", 1.8, 27)
SS = Corner("ss_hot", "ss", 1.8, 125, "high", "high")


def raises(message):
    return pytest.raises(SimError, match=re.escape(message))


# missing and garbled output

@pytest.mark.parametrize("output, message", [
    ("vref = 1.2\nError: no such vector vbg\n", "ngspice: Error: no such vector vbg"),
    ("vref = 1.2.3\n", "unreadable figure: vref = 1.2.3"),
    ("vref = nan\n", "figure is not a number: vref = nan")])
def test_garbled_output_fails(output, message):
    with raises(message):
        linear_sim.parse_figures(output)


def test_parse_figures():
    output = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "gate_stable_v       =  7.13e-01\nvref = 1.2\nvref = 1.25\n")
    assert linear_sim.parse_figures(output) == {"gate_stable_v": [0.713], "vref": [1.2, 1.25]}


# configuration

CONFIG = """\
include = "limits.toml"

[library]
schematic = "build/schematic/{cell}.spice"

[[cell]]
name = "bandgap"

[[bench]]
name = "op"
deck = "build/bench/tb_op.spice"
"""
KIT = 'kit = "sky130"\n'
CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
SPEC = '[[spec]]\nname = "vref"\nfigure = "op.vref"\nmin = 1.15\nunit = "V"\n'


def write_config(folder, limits):
    """A configuration and its limits file, which is included from the working folder as signoff does."""
    (folder / "bandgap.toml").write_text(CONFIG)
    (folder / "limits.toml").write_text(limits)
    return folder / "bandgap.toml"


def test_read_config(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    corners, rows, benches, library = linear_sim.read_config(write_config(tmp_path, KIT + CORNER + SPEC))
    assert corners == [Corner("tt", "tt", 1.8, 27.0)]
    assert rows == [Row("vref", "op", "vref", "V", least=1.15)]
    assert benches == {"op": {"name": "op", "deck": "build/bench/tb_op.spice"}}
    assert library == {"schematic": "build/schematic/{cell}.spice", "kit": "sky130", "cells": ["bandgap"]}


def test_unknown_kit_fails_in_the_header(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    corners, _, _, library = linear_sim.read_config(write_config(tmp_path, 'kit = "nokit"\n' + CORNER + SPEC))
    with raises("kit nokit is not one that these runs know"):
        linear_sim.header(corners[0], PDK_ROOT, kit=library["kit"])


@pytest.mark.parametrize("limits, message", [
    (KIT + SPEC, "the configuration names no corner"),
    (KIT + CORNER + SPEC + "at = { vdd = 1.62 }\n",
     "row vref sweeps 'at', which these runs do not apply"),
    (KIT + CORNER + "[[spec]\n", "cannot read limits.toml"),
    (KIT + CORNER.replace('process = "tt"\n', "") + SPEC, "the configuration cannot be read: KeyError('process')")])
def test_configuration_that_cannot_be_simulated_fails(tmp_path, monkeypatch, limits, message):
    monkeypatch.chdir(tmp_path)
    with raises(message):
        linear_sim.read_config(write_config(tmp_path, limits))


def test_bench_with_a_key_that_is_not_applied_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = write_config(tmp_path, KIT + CORNER + SPEC)
    path.write_text(path.read_text() + 'post = "python3 benches/fft.py"\n')
    with raises("bench op sets post, which these runs do not apply"):
        linear_sim.read_config(path)


def test_include_is_named_from_the_root(tmp_path):
    path = write_config(tmp_path, KIT + CORNER + SPEC)
    corners, _, _, library = linear_sim.read_config(path, root=tmp_path)
    assert [c.name for c in corners] == ["tt"] and library["kit"] == "sky130"
    with raises("cannot read limits.toml"):
        linear_sim.read_config(path, root=tmp_path / "elsewhere")


COLD = '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\nres = "high"\ncap = "high"\n'


def test_read_corners_of_both_files(tmp_path):
    path = write_config(tmp_path, KIT + CORNER + SPEC)
    path.write_text(path.read_text() + COLD)
    corners, kit = linear_sim.read_corners(path, tmp_path)
    assert corners == [Corner("ss_cold", "ss", 1.62, -40.0, "high", "high"), Corner("tt", "tt", 1.8, 27.0)]
    assert kit == "sky130"


@pytest.mark.parametrize("top, own, message", [
    ("", CORNER, "corner tt is named twice"),
    ("", COLD.replace('cap = "high"', 'params = {vddio = 3.0}'),
     "corner ss_cold sets params, which these runs do not apply"),
    ("", COLD.replace('cap = "high"', 'load = "1p"'), "corner ss_cold sets load, which these runs do not apply"),
    ("", COLD.replace("temp = -40\n", ""), "the corners cannot be read: KeyError('temp')"),
    ('kit = "nokit"\n', COLD, "the configuration names no kit, or more than one")])
def test_corners_that_cannot_be_read_fail(tmp_path, top, own, message):
    path = write_config(tmp_path, KIT + CORNER + SPEC)
    path.write_text(top + path.read_text() + own)
    with raises(message):
        linear_sim.read_corners(path, tmp_path)


def test_corners_of_a_missing_include_fail(tmp_path):
    path = write_config(tmp_path, KIT + CORNER)
    (tmp_path / "limits.toml").unlink()
    with raises("cannot read limits.toml"):
        linear_sim.read_corners(path, tmp_path)


@pytest.mark.parametrize("body, found", [
    ("xdut VDD GND VREF bandgap\n", "bandgap"),
    ("xdut VDD GND VREF bandgap_split L=1\n", None),
    ("xdut VDD GND VREF bandgap\nxref E1 E2 GND pnp_core\n", None),
    (".subckt top a\nx1 a 0 0 bandgap\n.ends\nxdut VDD GND VREF pnp_core\n", "pnp_core")])
def test_deck_cell(tmp_path, body, found):
    deck = tmp_path / "tb.spice"
    deck.write_text("* tb\n" + body)
    if found:
        assert linear_sim.deck_cell(deck, ["pnp_core", "bandgap"]) == found
    else:
        with raises("cells of the configuration, not one"):
            linear_sim.deck_cell(deck, ["pnp_core", "bandgap"])


# decks

def includes(text):
    return [line for line in text.splitlines() if line.startswith(".include")]


def test_header_reads_the_corner_from_the_kit_alone():
    text = linear_sim.header(SS, PDK_ROOT, sample=3)
    kit = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")
    found = includes(text)
    assert found and all(line.split()[1].startswith(kit) for line in found)
    assert [os.path.basename(line.split()[1]) for line in found[:3]] == [
        "parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice"]
    assert found[-2:] == [f".include {kit}/rescap/res_high__cap_high.spice",
                          f".include {kit}/rescap/res_high__cap_high__lin.spice"]
    lines = text.splitlines()
    assert {".param MC_MM_SWITCH=1", ".option seed=3", ".temp 125", ".param vdd=1.8"} <= set(lines)


def test_header_without_the_kit_fails(tmp_path):
    with raises("no sky130A under PDK_ROOT"):
        linear_sim.header(TT, tmp_path)


CELLS = ".subckt bandgap VDD VSS VREF\nR1 VDD VREF 1k\n.ends\n.SUBCKT pnp_core E1 E2 VSS\n.ends\n"
BENCH = """\
** sch_path: tb_gate.sch
**.subckt tb_gate
xdut VDD GND VREF bandgap
.subckt bandgap VDD VSS VREF
R1 VDD VREF 2k
.ends
.subckt PNP_CORE E1 E2 VSS
.ENDS
.subckt probe A B
R1 A B 1
.ends
.end
"""


def test_bench_deck():
    deck = linear_sim.bench_deck(BENCH, "* header\n", "cells.spice", CELLS)
    assert deck == ("** sch_path: tb_gate.sch\n* header\n.include cells.spice\n**.subckt tb_gate\n"
                    "xdut VDD GND VREF bandgap\n.subckt probe A B\nR1 A B 1\n.ends\n.end\n")


def test_broken_bench_fails():
    with raises("a subcircuit of the bench deck is not closed"):
        linear_sim.without_subcircuits(".subckt bandgap VDD VSS VREF\nR1 VDD VREF 2k\n.end\n", {"bandgap"})
    with raises("the bench deck is empty"):
        linear_sim.bench_deck("** sch_path: tb_op.sch\n\n", "* header\n", "cells.spice", CELLS)


# the kit's coefficients

def test_arithmetic():
    assert Arithmetic({"x": 2.0}).evaluate("-1.47e-3-5e-7*x") == pytest.approx(-1.471e-3, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("2000.0+corner_factor*300.0", "the expression uses corner_factor, which has no value here"),
    ("sqrt(x)", "the expression holds a Call, which is not read"),
    ("2000.0+*300", "cannot read the expression")])
def test_unreadable_expression_fails(text, message):
    with raises(message):
        Arithmetic({"x": 2.0}).evaluate(text)


# xhigh_po's tc1 is -1.47e-3 - 5e-7 times its sheet resistance of 2300, 2000 and 1700 ohm/sq
@pytest.mark.parametrize("res, tc1", [("high", -2.62e-3), ("nom", -2.47e-3), ("low", -2.32e-3)])
def test_body_coefficients(res, tc1):
    assert linear_sim.body_coefficients(PDK_ROOT, res) == pytest.approx((tc1, 2.7e-6, 25), abs=1e-9)
    assert linear_sim.body_coefficients(PDK_ROOT, res, "res_high_po") == pytest.approx((0.514e-3, 1.22e-6, 30),
                                                                                      abs=1e-12)


def kit_folder(root):
    folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    return folder


SHEET = ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0} + 0\n"
BODY = """\
.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1 w=1 l=1
rbody r0 r1 rbody_model w = {w} l = {l}
.model rbody_model r
+ rsh = {sw_sky130_fd_pr__res_high_po_rs} tc1 = {tc1body} tc2 = {tc2body} tnom = 30
.ends sky130_fd_pr__res_high_po
"""


@pytest.mark.parametrize("models, sheet, message", [
    (None, SHEET, "cannot read the kit's resistor models"),
    (".param tc1body = 1e-3 tc2body = 0\n" + BODY, "* no sheet\n",
     "the kit gives no sheet resistance of res_high_po at res nom"),
    (".param tc1body = 1e-3\n" + BODY, SHEET, "the expression uses tc2body, which has no value here"),
    (".param tc1body = 1e-3 tc2body = 0\n" + BODY.replace(" tnom = 30", ""), SHEET,
     "the body of res_high_po has no model with tc1, tc2 and tnom"),
    (".param tc1body = 1e-3 tc2body = 0\n" + BODY.replace(".ends sky130_fd_pr__res_high_po", ""), SHEET,
     "subcircuit sky130_fd_pr__res_high_po is not closed"),
    ("+ tc1body = 1e-3\n" + BODY, SHEET, "a continuation line opens the file")])
def test_body_coefficients_of_a_garbled_kit_fail(tmp_path, models, sheet, message):
    folder = kit_folder(tmp_path)
    if models is not None:
        (folder / "models_resistors.spice").write_text(models)
    (folder / "parameters_res_nom.spice").write_text(sheet)
    with raises(message):
        linear_sim.body_coefficients(tmp_path, "nom", "res_high_po")


def test_body_coefficients_of_a_small_kit(tmp_path):
    folder = kit_folder(tmp_path)
    (folder / "models_resistors.spice").write_text(".param tc1body = 1e-3 tc2body = 2e-6\n" + BODY)
    (folder / "parameters_res_nom.spice").write_text(SHEET)
    assert linear_sim.body_coefficients(tmp_path, "nom", "res_high_po") == (1e-3, 2e-6, 30.0)


# model files

def test_subcircuit_reads_parameters_elements_and_models():
    header, defaults, params, elements, models = linear_sim.subcircuit(
        BODY.replace("rbody r0", ".param weff = {w-0.001}\nrbody r0"), "sky130_fd_pr__res_high_po")
    assert header.startswith(".subckt sky130_fd_pr__res_high_po r0 r1 b")
    assert defaults == {"mult": "1", "w": "1", "l": "1"} and params == {"weff": "w-0.001"}
    assert elements == ["rbody r0 r1 rbody_model w = {w} l = {l}"]
    assert linear_sim.assignments(models[0].split(None, 3)[3]) == {
        "rsh": "sw_sky130_fd_pr__res_high_po_rs", "tc1": "tc1body", "tc2": "tc2body", "tnom": "30"}


def test_missing_subcircuit_fails():
    with raises("no subcircuit sky130_fd_pr__res_xhigh_po in the model file"):
        linear_sim.subcircuit(BODY, "sky130_fd_pr__res_xhigh_po")


# one ngspice run in its own folder

def test_run_ngspice_returns_and_keeps_the_output(tmp_path):
    deck = "* one resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"found = 42\"\n.endc\n.end\n"
    output = linear_sim.run_ngspice(tmp_path / "run", deck, 60)
    assert linear_sim.parse_figures(output) == {"found": [42.0]}
    assert (tmp_path / "run" / "run.out").read_text() == output
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines() == linear_sim.SPICEINIT


def test_run_ngspice_that_stops_with_an_error_fails(tmp_path):
    with pytest.raises(SimError, match="^exit status 1$"):
        linear_sim.run_ngspice(tmp_path, "* stops\nV1 a 0 1\nR1 a 0 1k\n.control\nquit 1\n.endc\n.end\n", 60)
    assert (tmp_path / "run.out").is_file()


def test_run_ngspice_that_does_not_finish_fails(tmp_path):
    with pytest.raises(SimError, match="did not finish within 1 s"):
        linear_sim.run_ngspice(tmp_path, "* loops\nV1 a 0 1\nR1 a 0 1k\n.control\nwhile 1 > 0\nend\n.endc\n.end\n", 1)


def test_run_ngspice_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="ngspice is not installed"):
        linear_sim.run_ngspice(tmp_path, "* none\n.end\n", 60)
