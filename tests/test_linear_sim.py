"""Short tests of zebkit.linear_sim on rows, runs and texts built by hand."""

import hashlib
import json
import math
import os
import re

import pytest

from zebkit import linear_sim
from zebkit.linear_sim import Arithmetic, Corner, Row, Run, SimError

PDK_ROOT = os.environ.get("PDK_ROOT", "")
TT = Corner("tt", "tt", 1.8, 27)
SS = Corner("ss_hot", "ss", 1.8, 125, "high", "high")
LOWEST = Row("vref_min", "tc", "vref_min", "V", least=1.15)
HIGHEST = Row("vref_max", "tc", "vref_max", "V", most=1.30)
BAND = Row("vref", "op", "vref", "V", least=1.15, most=1.30)
SIGMA = Row("vref_sigma", "op", "vref", "V", most=0.008, samples=3, statistic="sigma")


def runs_of(row, *values):
    """One run of the row's bench per corner, tt first, each printing the figure once."""
    return [Run(row.bench, corner, figures={row.figure: [value]}) for corner, value in zip((TT, SS), values)]


def sample_runs(row, *values):
    return [Run(row.bench, TT, sample, figures={row.figure: [value]})
            for sample, value in enumerate(values, 1)]


def check(row, runs, pending=(), signoff=None):
    """Records, summary lines and failures of one row in table()."""
    corners = list({run.corner.name: run.corner for run in runs}.values())
    if signoff is None:
        signoff = {(row.name, corner.name): 1.0 for corner in corners}
    return linear_sim.table([row], runs, corners, signoff, dict.fromkeys(pending, "the copy misses"))


def raises(message):
    return pytest.raises(SimError, match=re.escape(message))


# limits and the worst corner

@pytest.mark.parametrize("row, value, status", [
    (LOWEST, 1.15 * (1 - 1e-6), "missed"), (LOWEST, 1.15 * (1 + 1e-6), "met"),
    (HIGHEST, 1.30 * (1 + 1e-6), "missed"), (HIGHEST, 1.30 * (1 - 1e-6), "met")])
def test_value_just_past_a_limit_misses(row, value, status):
    records, _, failures = check(row, runs_of(row, value))
    assert records[0][-1] == status
    if status == "met":
        assert failures == []
    else:
        key = f"zebkit:linear:{row.name}"
        assert failures == [f"{row.name} misses at tt and {key} is not in the pending list"]


@pytest.mark.parametrize("row, values, corner, value", [
    (LOWEST, (1.20, 1.17), "ss_hot", 1.17), (LOWEST, (1.17, 1.20), "tt", 1.17),
    (HIGHEST, (1.25, 1.28), "ss_hot", 1.28), (HIGHEST, (1.28, 1.25), "tt", 1.28)])
def test_summary_names_the_worst_corner(row, values, corner, value):
    _, summary, failures = check(row, runs_of(row, *values))
    assert summary == [f"{row.name}: worst {value:g} V at {corner}"] and failures == []
    assert linear_sim.worst(list(values), row) == value


@pytest.mark.parametrize("values, value", [((1.16, 1.31), 1.31), ((1.14, 1.29), 1.14), ((1.20, 1.28), 1.28)])
def test_worst_of_a_row_with_both_limits(values, value):
    assert linear_sim.worst(list(values), BAND) == value
    assert linear_sim.worst(list(reversed(values)), BAND) == value


@pytest.mark.parametrize("least, most, values", [(0.0, 5.0, (4.0, -1.0)), (-5.0, 0.0, (-4.0, 1.0))])
def test_worst_of_a_row_with_a_zero_limit(least, most, values):
    row = Row("offset", "op", "offset_mv", "mV", least=least, most=most)
    _, summary, _ = check(row, runs_of(row, *values))
    assert linear_sim.worst(list(values), row) == values[1]
    assert summary == [f"offset: worst {values[1]:g} mV at ss_hot, missed at ss_hot"]


# pending rows

@pytest.mark.parametrize("values, pending, failures", [
    ((1.10, 1.20), [], ["vref_min misses at tt and zebkit:linear:vref_min is not in the pending list"]),
    ((1.10, 1.20), ["vref_min"], []),
    ((1.20, 1.20), ["vref_min"], ["zebkit:linear:vref_min is listed, but the row is met at every corner"]),
    ((1.20, 1.20), ["gain"], ["zebkit:linear:gain names no row that the second simulation measures"])])
def test_pending_rows(values, pending, failures):
    assert check(LOWEST, runs_of(LOWEST, *values), pending)[2] == failures


def test_read_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\n"
                    "zebkit:linear:tc         the copy's coefficient moves VREF\n"
                    "  # zebkit:linear:noise  not an entry\n"
                    "zebkit:tool:res_xhigh_po tool: ngspice 45 drops the noise\n"
                    "bandgap:spec:tc          no extracted top cell meets the row yet\n")
    assert linear_sim.read_pending(path) == {"tc": "the copy's coefficient moves VREF"}
    with raises("cannot read the pending list"):
        linear_sim.read_pending(tmp_path / "none")


def test_read_pending_with_a_tab(tmp_path):
    path = tmp_path / "pending"
    path.write_text("zebkit:linear:tc\tthe copy's coefficient moves VREF\n")
    assert linear_sim.read_pending(path) == {"tc": "the copy's coefficient moves VREF"}


# missing and garbled output

def test_run_that_did_not_run_fails():
    runs = runs_of(LOWEST, 1.20, 1.20)
    runs[1].error = "exit status 1"
    records, summary, failures = check(LOWEST, runs)
    assert failures == ["tc at ss_hot did not run: exit status 1"] and records == summary == []


def test_run_without_the_figure_fails():
    runs = runs_of(LOWEST, 1.20, 1.20)
    runs[1].figures = {"vref_max": [1.25]}
    assert check(LOWEST, runs)[2] == ["tc at ss_hot prints no vref_min"]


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


# samples

def test_sigma_of_samples():
    # mean 1.223, deviations -3, 0 and 3 mV, so sqrt(18e-6 / 2) = 3 mV
    runs = runs_of(SIGMA, 1.22) + sample_runs(SIGMA, 1.220, 1.223, 1.226)
    records, _, failures = check(SIGMA, runs)
    assert linear_sim.figures_of(SIGMA, runs, [TT])[0][1] == pytest.approx(3e-3, rel=1e-9)
    assert records == [["vref_sigma", "at most 0.008", "tt, sigma of 3 samples", "1", "0.003", "V", "met"]]
    assert failures == []


@pytest.mark.parametrize("statistic, values, message", [
    ("sigma", (1.220, 1.223), "vref_sigma has 2 of 3 samples"),
    ("median", (1.220, 1.223, 1.226), "statistic 'median' is not computed by the second simulation")])
def test_samples_that_cannot_be_judged_fail(statistic, values, message):
    row = Row("vref_sigma", "op", "vref", "V", most=0.008, samples=3, statistic=statistic)
    assert check(row, sample_runs(row, *values))[2] == [message]


def test_row_with_fewer_samples_than_its_bench():
    fewer = SIGMA
    more = Row("vref_mean", "op", "vref", "V", least=1.2, samples=5, statistic="mean")
    runs = linear_sim.plan([TT], [fewer, more], {"op": {"name": "op"}})
    for run in runs:
        run.figures = {"vref": [1.220 + 0.003 * run.sample]}
    signoff = {("vref_sigma", "tt"): 3e-3, ("vref_mean", "tt"): 1.229}
    assert linear_sim.table([fewer, more], runs, [TT], signoff, {})[2] == []


# signoff's figures and report

def test_read_signoff(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "vref_min,tt,1.222,V,schematic\n"
                    "vref_min,ss_hot,1.22239,V,schematic\n"
                    'vref_sigma,"tt, sigma of 30 samples",0.004,V,schematic\n')
    assert linear_sim.read_signoff(path) == {("vref_min", "tt"): 1.222, ("vref_min", "ss_hot"): 1.22239,
                                             ("vref_sigma", "tt"): 0.004}


@pytest.mark.parametrize("text, message", [
    (None, "cannot read signoff's figures"),
    ("name,corner,figure\nvref_min,tt,1.222\n", "have no row, where and value columns"),
    ("row,where,value\nvref_min,tt,1.2x\n", "signoff's figure of vref_min at tt is not a number")])
def test_unreadable_signoff_figures_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with raises(message):
        linear_sim.read_signoff(path)


def test_row_without_a_signoff_figure_fails():
    records, _, failures = check(LOWEST, runs_of(LOWEST, 1.2, 1.2), signoff={("vref_min", "tt"): 1.222})
    assert failures == ["signoff gives no figure of vref_min at ss_hot"] and records[1][3] == "none"


def test_stale_inputs(tmp_path):
    deck = tmp_path / "build" / "bench" / "tb_op.spice"
    deck.parent.mkdir(parents=True)
    deck.write_text("* tb_op\n")
    report = tmp_path / "report.json"
    digest = hashlib.sha256(b"* tb_op\n").hexdigest()
    report.write_text(json.dumps({"inputs": {"build/bench/tb_op.spice": digest,
                                             "build/gds/pnp_core.gds": "0" * 64}}))
    assert linear_sim.stale_inputs(report, tmp_path) == []

    deck.write_text("* tb_op, drawn again\n")
    assert linear_sim.stale_inputs(report, tmp_path) == ["build/bench/tb_op.spice"]


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"), ("{", "cannot be read"), ('{"figures": {}}', "cannot be read"),
    ('{"inputs": {}}', "lists no input files")])
def test_unreadable_report_fails(tmp_path, text, message):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with raises(f"signoff's report {report} {message}"):
        linear_sim.stale_inputs(report, tmp_path)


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
    with raises("kit nokit is not one that the second simulation knows"):
        linear_sim.header(corners[0], PDK_ROOT, None, kit=library["kit"])


@pytest.mark.parametrize("limits, message", [
    (KIT + SPEC, "the configuration names no corner"),
    (KIT + CORNER + SPEC + "at = { vdd = 1.62 }\n",
     "row vref sweeps 'at', which the second simulation does not apply"),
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
    with raises("bench op sets post, which the second simulation does not apply"):
        linear_sim.read_config(path)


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


def test_header_reads_the_copy_first(tmp_path):
    copy = tmp_path / "res_xhigh_po_linear.spice"
    copy.write_text("* linear copy\n")
    with_copy = includes(linear_sim.header(SS, PDK_ROOT, copy))
    without = includes(linear_sim.header(SS, PDK_ROOT, None))
    assert with_copy[0] == f".include {copy.resolve()}" and with_copy[1:] == without
    assert without and not any(copy.name in line for line in without)


def test_header_without_the_kit_fails(tmp_path):
    with raises("no sky130A under PDK_ROOT"):
        linear_sim.header(TT, tmp_path, None)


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


@pytest.mark.parametrize("res, tc1", [("high", -2.62e-3), ("nom", -2.47e-3), ("low", -2.32e-3)])
def test_body_coefficients(res, tc1):
    assert linear_sim.body_coefficients(PDK_ROOT, res) == pytest.approx((tc1, 2.7e-6, 25), abs=1e-9)


@pytest.mark.parametrize("written, message", [
    (False, "cannot read the kit's resistor models"),
    (True, "the kit's xhigh_po sheet resistance or body coefficients cannot be read")])
def test_body_coefficients_without_the_kit_fail(tmp_path, written, message):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    if written:
        (folder / "models_resistors.spice").write_text("* no resbody\n")
        (folder / "parameters_res_nom.spice").write_text("* no sheet\n")
    with raises(message):
        linear_sim.body_coefficients(tmp_path, "nom")


# one unit of the copy

# roughly the kit's units of l = 50 um at res nom
UNIT_RESISTANCE = {"0p35": 290e3, "0p69": 150e3, "1p41": 74e3, "2p85": 36.8e3, "5p73": 18.3e3}
SHEET = {"nom": 1.0, "high": 1.15}
COEFFICIENTS = {"nom": (-2.47e-3, 2.7e-6, 25.0), "high": (-2.62e-3, 2.7e-6, 25.0)}


def units_that_meet():
    """Units at tt (res nom) and ss (res high): the kit flat and quiet, the copy on its tc and 4kTR."""
    units = linear_sim.unit_plan([TT, SS])
    for unit in units:
        tc1, tc2, tnom = COEFFICIENTS[unit.corner.res]
        step = unit.temp - tnom
        unit.resistance = UNIT_RESISTANCE[unit.wrapper] * SHEET[unit.corner.res]
        unit.noise = 1.75e-9
        if unit.linear:
            unit.resistance *= 1 + tc1 * step + tc2 * step ** 2
            unit.noise = math.sqrt(4 * linear_sim.BOLTZMANN * (unit.temp + 273.15) * unit.resistance)
    return units


@pytest.mark.parametrize("corner, temp, wrapper, figure, factor, failure", [
    (TT, 27, "0p69", "noise", 1, None),
    (TT, 27, "0p69", "noise", 1 - 0.055, "noise at 1 kHz, 4kTR of the copy through _0p69 at tt 27 C"),
    (TT, 27, "0p69", "noise", 1 - 0.045, None),
    (TT, 25, "0p35", "resistance", 1.012, "resistance, kit's at 25 C of the copy through _0p35 at tt 25 C"),
    (TT, 25, "0p35", "resistance", 1.008, None),
    (SS, 125, "1p41", "resistance", 1.012, "R(125 C) / R(25 C) of the copy through _1p41 at ss 125 C"),
    (SS, 125, "1p41", "resistance", 1.008, None)])
def test_unit_checks(corner, temp, wrapper, figure, factor, failure):
    units = units_that_meet()
    unit = next(u for u in units
                if u.corner is corner and u.temp == temp and u.wrapper == wrapper and u.linear)
    setattr(unit, figure, getattr(unit, figure) * factor)
    records, failures = linear_sim.unit_checks(units, COEFFICIENTS)
    assert len(records) == 15
    if failure is None:
        assert failures == [] and {record[-1] for record in records} == {"met"}
    else:
        off = f"off by {abs(factor - 1):.1%}"
        assert len(failures) == 1 and failures[0].startswith(failure + ": ") and failures[0].endswith(off)


def test_unit_that_did_not_run_fails():
    units = units_that_meet()
    units[0].error = "exit status 1"
    failure = "unit 0p35 at tt 25 C did not run: exit status 1"
    assert linear_sim.unit_checks(units, COEFFICIENTS) == ([], [failure])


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


# the command

@pytest.mark.parametrize("missing, message", [
    ("copy", "the linear copy"), ("signoff", "cannot read signoff's figures")])
def test_command_without_an_input_fails(tmp_path, capsys, missing, message):
    copy = tmp_path / "copy.spice"
    copy.write_text("* copy\n")
    values = tmp_path / "spec" / "values.csv"
    values.parent.mkdir()
    values.write_text("row,where,value,unit,netlist\nvref_min,tt,1.222,V,schematic\n")
    (copy if missing == "copy" else values).unlink()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    status = linear_sim.main([os.path.join(root, "signoff", "bandgap.toml"), "--copy", str(copy),
                              "--signoff", str(values), "--out", str(tmp_path / "runs")])
    assert status == 1 and message in capsys.readouterr().err


def test_bench_figures():
    runs = [Run("loop", TT, figures={"pm_deg": [62.4], "ugf_khz": [241.5]}),
            Run("loop", SS, figures={"pm_deg": [59.6]}),
            Run("op", TT, 1, figures={"vref": [1.2277]})]
    assert linear_sim.bench_figures(runs, [TT, SS]) == [
        ("loop", ["Figure", "tt", "ss_hot"], [["``pm_deg``", "62.4", "59.6"], ["``ugf_khz``", "241.5", "none"]]),
        ("op", ["Figure", "tt", "ss_hot"], [])]
