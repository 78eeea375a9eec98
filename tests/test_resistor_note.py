"""The model note of the poly resistors: checks on units built by hand, and one run of the kit."""

import math
import os
from pathlib import Path

import pytest

from zebkit import linear_sim
from zebkit.linear_sim import Corner, SimError, UnitRun

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
TT = Corner("tt", "tt", 1.8, 27)
SS = Corner("ss_hot", "ss", 1.8, 125, "high", "high")
FF = Corner("ff_cold", "ff", 1.8, -40, "low", "low")
COEFFICIENTS = {("res_xhigh_po", "nom"): (-2.47e-3, 2.7e-6, 25.0), ("res_xhigh_po", "high"): (-2.62e-3, 2.7e-6, 25.0),
                ("res_xhigh_po", "low"): (-2.32e-3, 2.7e-6, 25.0)}
COEFFICIENTS.update({("res_high_po", res): (0.514e-3, 1.22e-6, 30.0) for res in ("nom", "high", "low")})
# roughly the kit's units of 0.69 by 50 um at 25 C
RESISTANCE = {"res_xhigh_po": 157.7e3, "res_high_po": 24.05e3}
SHEET = {"nom": 1.0, "high": 1.15, "low": 0.85}


def units_as_the_kit_gives_them():
    """xhigh_po flat and quiet, as ngspice 45 runs its body; high_po on its coefficients and 4kTR."""
    units = linear_sim.unit_plan([TT, SS, FF])
    for unit in units:
        unit.resistance = RESISTANCE[unit.model] * SHEET[unit.corner.res]
        unit.noise = 1.75e-9
        if unit.model == "res_high_po":
            body = COEFFICIENTS[(unit.model, unit.corner.res)]
            unit.resistance *= linear_sim.polynomial(body, unit.temp) / linear_sim.polynomial(body, 25)
            unit.noise = linear_sim.thermal(unit.resistance, unit.temp)
    return units


def unit_of(units, model, corner, temp):
    return next(u for u in units if u.model == model and u.corner is corner and u.temp == temp)


# hand calculations

def test_thermal_noise_by_hand():
    # 4 x 1.380649e-23 J/K x 300.15 K x 10 kohm = 1.65761e-16 V^2/Hz, whose root is 12.875 nV/rtHz
    assert linear_sim.thermal(10e3, 27) == pytest.approx(12.875e-9, rel=1e-4)


def test_ratio_by_hand():
    # res_high_po at 125 C: 1 + 0.514e-3 x 95 + 1.22e-6 x 9025 = 1.059841, and at 25 C
    # 1 - 0.514e-3 x 5 + 1.22e-6 x 25 = 0.9974605, so 1.062539
    body = COEFFICIENTS[("res_high_po", "nom")]
    assert linear_sim.polynomial(body, 125) / linear_sim.polynomial(body, 25) == pytest.approx(1.062539, abs=1e-6)


def test_plan_runs_each_passives_corner_once():
    # tt first, then the first corner of each other passives corner, in both orders
    cold = Corner("ss_cold", "ss", 1.8, -40, "high", "high")
    assert linear_sim.passives_corners([SS, cold, TT, FF]) == (TT, [TT, SS, FF])
    assert linear_sim.passives_corners([FF, cold, TT, SS]) == (TT, [TT, FF, cold])
    units = linear_sim.unit_plan([SS, cold, TT, FF])
    assert len(units) == 2 * (1 + 3 * 3)
    assert {(u.model, u.corner.name, u.temp) for u in units if u.temp == 27} == {
        ("res_xhigh_po", "tt", 27), ("res_high_po", "tt", 27)}
    assert all(u.corner is not cold for u in units)


# checks

def test_kit_as_it_is_meets_for_high_po_only():
    records, failures = linear_sim.unit_checks(units_as_the_kit_gives_them(), COEFFICIENTS)
    assert failures == [] and len(records) == 2 * (1 + 3 * 2)
    status = {(record[0], record[1], record[2], record[3]): record[-1] for record in records}
    assert {s for (model, *_), s in status.items() if model == "res_high_po"} == {"met"}
    assert {s for (model, *_), s in status.items() if model == "res_xhigh_po"} == {"missed"}
    assert status[("res_xhigh_po", "R(125 C) / R(25 C)", "tt, res nom", "125")] == "missed"


@pytest.mark.parametrize("corner, temp, figure, factor, failure", [
    (TT, 27, "noise", 1 + 0.0105, "noise at 1 kHz, 4kTR of"),
    (TT, 27, "noise", 1 - 0.0105, "noise at 1 kHz, 4kTR of"),
    (TT, 27, "noise", 1 + 0.0095, None),
    (TT, 27, "noise", 1 - 0.0095, None),
    (SS, 125, "resistance", 1 + 0.0055, "R(125 C) / R(25 C) of res_high_po at ss, res high, 125 C"),
    (SS, 125, "resistance", 1 - 0.0055, "R(125 C) / R(25 C) of res_high_po at ss, res high, 125 C"),
    (SS, 125, "resistance", 1 + 0.0045, None),
    (FF, -40, "resistance", 1 - 0.0055, "R(-40 C) / R(25 C) of res_high_po at ff, res low, -40 C"),
    (FF, -40, "resistance", 1 + 0.0055, "R(-40 C) / R(25 C) of res_high_po at ff, res low, -40 C"),
    (FF, -40, "resistance", 1 - 0.0045, None)])
def test_high_po_just_past_a_tolerance_fails(corner, temp, figure, factor, failure):
    units = units_as_the_kit_gives_them()
    unit = unit_of(units, "res_high_po", corner, temp)
    setattr(unit, figure, getattr(unit, figure) * factor)
    records, failures = linear_sim.unit_checks(units, COEFFICIENTS)
    if failure is None:
        assert failures == []
    else:
        assert len(failures) == 1 and failures[0].startswith(failure), failures
        assert f"off by {abs(factor - 1):.2%}" in failures[0]


def test_reference_at_25_c_moves_both_ratios():
    units = units_as_the_kit_gives_them()
    unit_of(units, "res_high_po", SS, 25).resistance *= 1.006
    failures = linear_sim.unit_checks(units, COEFFICIENTS)[1]
    assert [f.split(" of ")[0] for f in failures] == ["R(-40 C) / R(25 C)", "R(125 C) / R(25 C)"]


def test_xhigh_po_misses_fail_nothing():
    units = units_as_the_kit_gives_them()
    unit_of(units, "res_xhigh_po", TT, 27).noise *= 0.5
    unit_of(units, "res_xhigh_po", SS, 125).resistance *= 2
    assert linear_sim.unit_checks(units, COEFFICIENTS)[1] == []


def test_unit_that_did_not_run_fails():
    units = units_as_the_kit_gives_them()
    unit_of(units, "res_high_po", FF, 125).error = "exit status 1"
    assert linear_sim.unit_checks(units, COEFFICIENTS) == (
        [], ["res_high_po at ff, res low, 125 C did not run: exit status 1"])


def test_missing_unit_fails():
    units = [u for u in units_as_the_kit_gives_them() if not (u.model == "res_high_po" and u.temp == -40)]
    records, failures = linear_sim.unit_checks(units, COEFFICIENTS)
    assert failures == ["the note cannot be judged: no run of res_high_po at res nom and -40 C"]


def test_missing_coefficients_fail():
    coefficients = {key: value for key, value in COEFFICIENTS.items() if key != ("res_high_po", "low")}
    failures = linear_sim.unit_checks(units_as_the_kit_gives_them(), coefficients)[1]
    assert failures == ["the note cannot be judged: ('res_high_po', 'low')"]


# run output

@pytest.mark.parametrize("output, message", [
    ("", "the unit run prints no resistance or no noise"),
    ("resistance = 24050.6\n", "the unit run prints no resistance or no noise"),
    ("density = 2e-08\n", "the unit run prints no resistance or no noise"),
    ("resistance = 24050.6.1\ndensity = 2e-08\n", "unreadable figure"),
    ("resistance = nan\ndensity = 2e-08\n", "figure is not a number"),
    ("resistance = -24050.6\ndensity = 2e-08\n", "the unit run reads -24050.6 ohm"),
    ("resistance = 24050.6\ndensity = -2e-08\n", "the unit run reads 24050.6 ohm and -2e-08 V/rtHz"),
    ("Error: unknown subckt: x1 a 0 0 sky130_fd_pr__res_high_po_0p69\nresistance = 1\ndensity = 1\n", "ngspice: Error")])
def test_garbled_or_missing_output_fails(output, message):
    with pytest.raises(SimError, match=message):
        linear_sim.unit_figures(output)


def test_unit_without_the_kit_fails(tmp_path):
    unit = linear_sim.execute_unit(UnitRun(TT, 27, "res_high_po"), tmp_path, tmp_path / "out", 60)
    assert unit.error == "no sky130A under PDK_ROOT" and unit.resistance is None


def test_unit_of_an_unknown_model_fails(tmp_path):
    unit = linear_sim.execute_unit(UnitRun(TT, 27, "res_nokit_po"), PDK_ROOT, tmp_path, 60)
    assert unit.error == "exit status 1" and unit.resistance is None


# the kit

@pytest.fixture(scope="module")
def note(tmp_path_factory):
    """The note as make resistor-note runs it, two runs at once."""
    out = tmp_path_factory.mktemp("note")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        corners, _ = linear_sim.read_corners("signoff/bandgap.toml")
        units = linear_sim.unit_plan(corners)
        for unit in units:
            linear_sim.execute_unit(unit, PDK_ROOT, out, 120)
    coefficients = {(u.model, u.corner.res): linear_sim.body_coefficients(PDK_ROOT, u.corner.res, u.model)
                    for u in units}
    return units, coefficients


def test_kit_high_po_meets_and_xhigh_po_shows_the_defect(note):
    units, coefficients = note
    records, failures = linear_sim.unit_checks(units, coefficients)
    assert failures == []
    assert {record[-1] for record in records if record[0] == "res_high_po"} == {"met"}

    # xhigh_po: far under 4kTR at 27 C, and its body flat in temperature
    quiet = next(u for u in units if u.model == "res_xhigh_po" and u.temp == 27)
    assert quiet.noise < 0.1 * linear_sim.thermal(quiet.resistance, 27)
    for unit in units:
        if unit.model == "res_xhigh_po" and unit.temp == 125:
            reference = next(u for u in units if u.model == unit.model and u.corner is unit.corner and u.temp == 25)
            assert abs(unit.resistance / reference.resistance - 1) < 1e-3


def test_kit_high_po_unit_by_hand(note):
    # 325 ohm/sq over (50 + 0.247) / (0.69 - 0.001) squares, at 30 C, and a head of
    # 345.8312 ohm/sq over 0.689 + 0.1558 um, without coefficients
    units, coefficients = note
    unit = next(u for u in units if u.model == "res_high_po" and u.corner.res == "nom" and u.temp == 25)
    body = 325 * 50.247 / 0.689 * linear_sim.polynomial(coefficients[("res_high_po", "nom")], 25)
    assert unit.resistance == pytest.approx(body + 345.8312 / 0.8448, rel=1e-4)


def test_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert linear_sim.main(["signoff/bandgap.toml", "--out", str(tmp_path), "--jobs", "2"]) == 0
    printed = capsys.readouterr().out
    assert printed.count("| res_high_po |") == 7 and printed.count("| met |") >= 7


@pytest.mark.parametrize("environment, config, message", [
    ("", "signoff/bandgap.toml", "PDK_ROOT is not set"),
    (PDK_ROOT, "signoff/none.toml", "cannot read signoff/none.toml")])
def test_command_that_cannot_run_fails(tmp_path, monkeypatch, capsys, environment, config, message):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", environment)
    assert linear_sim.main([config, "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def design_units():
    names = {}
    exec((ROOT / "design" / "bandgap" / "sizes.py").read_text(), names)
    return sorted({(unit["model"], unit["l"]) for unit in (names["RES_UNIT"], names["RC_UNIT"])})


# the note runs one wrapper; the design's own wrappers of R1 to R4 and Rc must hold 4kTR too
@pytest.mark.parametrize("model, length", design_units(), ids=lambda value: str(value))
def test_design_unit_noise_is_4ktr(model, length, tmp_path):
    body, wrapper = model.rsplit("_", 1)
    head = linear_sim.header(TT, PDK_ROOT)
    output = linear_sim.run_ngspice(tmp_path, linear_sim.unit_deck(head, body, wrapper, length), 120)
    resistance, noise = linear_sim.unit_figures(output)
    assert body == "res_high_po"
    assert noise == pytest.approx(linear_sim.thermal(resistance, 27), rel=linear_sim.NOISE_TOLERANCE)
