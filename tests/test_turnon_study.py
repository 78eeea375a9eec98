"""Tests of design/bandgap/turnon_study.py, mostly on run outputs and netlists written for the tests."""

import math
import os
import re
from pathlib import Path

import pytest

from spice import load_script, run_deck
from zebkit import linear_sim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "")


study = load_script("design/bandgap/turnon_study.py")
CELLS = (CASES / "turnon_cells.spice").read_text()
POWER_UP = (CASES / "turnon_power_up.out").read_text()
STALLED = (CASES / "turnon_stalled.out").read_text()


def raises(message):
    return pytest.raises(study.StudyError, match=re.escape(message))


# netlist text

def test_offset_moves_y_of_the_quad_onto_the_source():
    lines = study.with_offset(CELLS, 1e-3).splitlines()
    assert "xquad X Y_VOS LD GATE TREF TAIL VDD VSS input_quad" in lines
    assert lines[lines.index("xquad X Y_VOS LD GATE TREF TAIL VDD VSS input_quad") + 1] == "VOS Y_VOS Y dc 0.001"

    # the quad's own Y inside input_quad stays where it was
    assert "XMA1 LD Y TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=60 nf=1 m=1" in lines


def test_negative_offset():
    assert "VOS Y_VOS Y dc -0.001" in study.with_offset(CELLS, -1e-3).splitlines()


def test_ammeter_follows_the_continuation_of_m11():
    lines = study.with_ammeter(CELLS).splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("XM11 "))
    assert lines[index].split()[:5] == ["XM11", "VREF_VTURNON", "A2OUT", "ON", "VDD"]
    assert lines[index + 1] == "+ as='W * 0.29' m=1"
    assert lines[index + 2] == "VTURNON VREF_VTURNON VREF dc 0"

    # A2's input on VREF is left alone
    assert "XMP1 A2D VREF A2T VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1" in lines


@pytest.mark.parametrize("subckt, device, net, message", [
    ("turnon", "XM12", "VREF", "subcircuit turnon holds 0 devices XM12, not one"),
    ("bandgap", "XM11", "VREF", "subcircuit bandgap holds 0 devices XM11, not one"),
    ("turnon", "XM11", "VA", "XM11 in turnon has 0 terminals on VA, not one"),
    # the model name and the parameters are no terminals
    ("turnon", "XM11", "sky130_fd_pr__pfet_01v8", "has 0 terminals"),
])
def test_source_on_a_missing_device_or_net_fails(subckt, device, net, message):
    with raises(message):
        study.with_source(CELLS, subckt, device, net, "VX", 0)


def test_source_on_a_device_drawn_twice_fails():
    text = CELLS.replace("XMPD GATE", "XM11 GATE")
    with raises("subcircuit turnon holds 2 devices XM11, not one"):
        study.with_source(text, "turnon", "XM11", "VREF", "VX", 0)


def test_source_on_a_net_that_a_device_has_twice_fails():
    text = CELLS.replace("XMPD GATE ST VSS VSS", "XMPD GATE ST GATE VSS")
    with raises("XMPD in turnon has 2 terminals on GATE, not one"):
        study.with_source(text, "turnon", "XMPD", "GATE", "VX", 0)


def test_channel_current_names_m11_by_its_model():
    assert study.channel_current(CELLS) == "@m.xdut.xton.xm11.msky130_fd_pr__pfet_01v8[id]"
    lvt = CELLS.replace("sky130_fd_pr__pfet_01v8 L=2", "sky130_fd_pr__pfet_01v8_lvt L=2")
    assert study.channel_current(lvt) == "@m.xdut.xton.xm11.msky130_fd_pr__pfet_01v8_lvt[id]"


BENCH = "* tb_tran\nxdut VDD GND VREF bandgap\n.control\ntran 20n 400u 0 20n uic\necho done\n.endc\n.end\n"


def test_block_runs_last_and_the_save_comes_first():
    lines = study.with_block(BENCH, "\necho block\n", "@m.x[id]").splitlines()
    assert lines == ["* tb_tran", "xdut VDD GND VREF bandgap", ".save all @m.x[id]", ".control",
                     "tran 20n 400u 0 20n uic", "echo done", "echo block", ".endc", ".end"]
    assert ".save" not in study.with_block(BENCH, "echo block")


@pytest.mark.parametrize("bench", [BENCH.replace(".endc\n", ""), BENCH.replace(".endc\n", ".endc\n.control\n.endc\n")])
def test_bench_without_one_control_section_fails(bench):
    with raises(".endc lines, not one each"):
        study.with_block(bench, "echo block")


def test_power_up_deck_reads_m11_from_the_netlist():
    head = "* header\n"
    deck = study.power_up_deck(BENCH, head, CELLS, overshoot=True)
    assert ".save all @m.xdut.xton.xm11.msky130_fd_pr__pfet_01v8[id]" in deck.splitlines()
    assert "let turnon_m11 = @m.xdut.xton.xm11.msky130_fd_pr__pfet_01v8[id]" in deck.splitlines()
    assert "{current}" not in deck
    plain = study.power_up_deck(BENCH, head, CELLS)
    assert "turnon_vbg_end" in plain and "turnon_m11" not in plain and ".save" not in plain


# output

def test_figures_of_a_power_up():
    figures = study.figures_of(POWER_UP, study.END_STATE + study.OVERSHOOT_FIGURES)
    assert figures["turnon_td_us"] == 0.15
    assert figures["t_settle_us"] == 36.9
    assert figures["turnon_ion"] == 8e-07


@pytest.mark.parametrize("old, new, message", [
    pytest.param("turnon_rise_mv = 1.4\n", "", "the run prints no turnon_rise_mv", id="measure_missing"),
    pytest.param("turnon_rise_mv = 1.4", "turnon_rise_mv = 1.4.2", "unreadable figure", id="garbled"),
    pytest.param("turnon_rise_mv = 1.4", "turnon_rise_mv = nan", "figure is not a number", id="not_a_number"),
    pytest.param("turnon_va_end = 1.1752\n", "", "the run prints no turnon_va_end", id="end_state_missing"),
    pytest.param("turnon_off_us = 9.11\n", "Error: measure  turnon_off  when : out of interval\n", "ngspice",
                 id="measure_failed"),
])
def test_garbled_or_missing_figure_fails(old, new, message):
    assert old in POWER_UP
    with raises(message):
        study.figures_of(POWER_UP.replace(old, new), study.END_STATE + study.OVERSHOOT_FIGURES)


# overshoot

def overshoot_figures(rise, gap=42.0, ion=0.8):
    return {"turnon_gap_mv": gap, "turnon_rise_mv": rise, "turnon_ion_ua": ion, "turnon_half_ua": 16.0,
            "turnon_lag_mv": 42.0, "turnon_slope_mv_us": 15.7, "turnon_cross_us": 9.0, "turnon_off_us": 9.15,
            "turnon_td_us": 0.15}


@pytest.mark.parametrize("under, met", [(9.9, False), (10.1, True)])
def test_rise_must_stay_10_mv_under_the_gap(under, met):
    row = study.overshoot(overshoot_figures(42.0 - under), 56e-12, 400e3)
    assert row["margin_mv"] == pytest.approx(under)
    assert row["met"] is met


def test_slew_of_the_crossing_by_hand():
    row = study.overshoot(overshoot_figures(1.4), 56e-12, 400e3)

    # 0.8 uA into 56 pF, and 42 mV over 400 kohm more through Rc
    assert row["slew"] == pytest.approx(0.8e-6 / 56e-12 * 1e-3)
    assert row["rc_ua"] == pytest.approx(0.105)
    assert row["hand_slew"] == pytest.approx(0.905e-6 / 56e-12 * 1e-3)


@pytest.mark.parametrize("ion", [0.0, -0.2])
def test_m11_without_current_at_the_crossing_fails(ion):
    with raises("M11 carries"):
        study.overshoot(overshoot_figures(1.4, ion=ion), 56e-12, 400e3)


@pytest.mark.parametrize("first, second, least", [(20.0, 30.0, "ss_cold"), (30.0, 20.0, "ff_cold")])
def test_least_margin(first, second, least):
    rows = {"ss_cold": {"margin_mv": first}, "ff_cold": {"margin_mv": second}}
    assert study.least_margin(rows) == least


def test_least_margin_of_nothing_fails():
    with raises("no corner ran"):
        study.least_margin({})


@pytest.mark.parametrize("hand, met", [(10.99, True), (11.01, False), (9.01, True), (8.99, False)])
def test_slew_check(hand, met):
    ratio, found = study.slew_check(hand, 10.0)
    assert ratio == pytest.approx(hand / 10.0)
    assert found is met


@pytest.mark.parametrize("simulated", [0.0, -1.0])
def test_slew_check_of_a_falling_vref_fails(simulated):
    with raises("VREF falls at the crossing"):
        study.slew_check(10.0, simulated)


# leakage

def leakage_figures(leak_pa, shift_uv=None, vbg=1.22, va=1.15, a2out=1.78):
    rc = 400e3
    shift = leak_pa * 1e-12 * rc * 1e6 if shift_uv is None else shift_uv
    return {"leak_pa": leak_pa, "leak_channel_pa": 0.01, "shift_uv": shift, "vbg": vbg, "va": va,
            "a2out": a2out, "vdd": 1.8}


@pytest.mark.parametrize("leak_pa, met", [(169.0, True), (171.0, False)])
def test_leakage_limit(leak_pa, met):
    row = study.leakage(leakage_figures(leak_pa), 400e3)
    assert row["met"] is met
    assert row["ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("ratio, met", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_leakage_by_hand(ratio, met):
    # leakage x Rc from the formula is RATIO times the simulated shift
    row = study.leakage(leakage_figures(1.0, shift_uv=0.4 / ratio), 400e3)
    assert row["hand_uv"] == pytest.approx(0.4)
    assert row["hand_met"] is met


@pytest.mark.parametrize("changes", [{"vbg": 0.99}, {"va": 1.215}, {"a2out": 1.69}])
def test_leakage_of_no_working_core_fails(changes):
    with raises("the operating point is no working core"):
        study.leakage(dict(leakage_figures(1.0), **changes), 400e3)


def test_leakage_without_a_shift_fails():
    with raises("VREF sits exactly on VBG"):
        study.leakage(leakage_figures(1.0, shift_uv=0.0), 400e3)


@pytest.mark.parametrize("first, second, most", [(0.6, 0.8, "1.98 V"), (0.8, 0.6, "1.8 V")])
def test_most_leakage(first, second, most):
    assert study.most_leakage({"1.8 V": {"leak_pa": first}, "1.98 V": {"leak_pa": second}}) == most


# decision

def decision_figures(**changes):
    figures = {"va": 1.176, "vbg": 1.218, "vdd": 1.8, "gap_mv": 42.0, "trip": 1.1782, "trip_last": 1.1782,
               "offset_mv": 2.2, "a2_below": 0.43, "a2_close_below": 0.49, "a2_close_above": 1.71, "a2_above": 1.787,
               "off_over_va_mv": 9.5}
    assert set(figures) == set(study.DECISION_FIGURES)
    return dict(figures, **changes)


def test_decision_met():
    assert study.decision(decision_figures()) == []


@pytest.mark.parametrize("changes, message", [
    ({"a2_below": 0.901}, "A2's output is 0.901 V at VA - 50 mV, not low"),
    ({"a2_above": 1.699}, "A2's output is 1.699 V at VA + 50 mV, more than 0.1 V under VDD"),
    ({"trip_last": 1.19}, "A2's output passes VDD / 2 more than once"),
])
def test_decision_missed(changes, message):
    problems = study.decision(decision_figures(**changes))
    assert len(problems) == 1 and problems[0].startswith(message)


@pytest.mark.parametrize("changes", [{"a2_below": 0.899}, {"a2_above": 1.701}])
def test_decision_just_inside(changes):
    assert study.decision(decision_figures(**changes)) == []


def test_decision_of_no_working_core_fails():
    with raises("the operating point is no working core"):
        study.decision(decision_figures(vbg=0.6, va=0.59))


# start-up

def test_startup_that_settles():
    row = study.startup(study.figures_of(POWER_UP, study.END_STATE), POWER_UP)
    assert row["t_settle_us"] == 36.9 and row["met"]
    assert row["turnon_va_end"] == 1.1752


@pytest.mark.parametrize("settle, met", [("99.9", True), ("100.1", False)])
def test_startup_must_settle_within_100_us(settle, met):
    output = POWER_UP.replace("t_settle_us = 36.9", f"t_settle_us = {settle}")
    assert study.startup(study.figures_of(output, study.END_STATE), output)["met"] is met


def test_stalled_startup_is_listed_not_dropped():
    row = study.startup(study.figures_of(STALLED, study.END_STATE), STALLED)
    assert row["t_settle_us"] is None and not row["met"]
    assert row["turnon_vbg_end"] == 0.41
    assert study.settle_text(row) == "no running core at the end"


def test_startup_without_settling_or_guard_line_fails():
    output = STALLED.replace("tran: the run does not end in a running, steady core, so no settling figure is printed\n",
                             "")
    with raises("neither a settling time nor the bench's guard line"):
        study.startup(study.figures_of(output, study.END_STATE), output)


@pytest.mark.parametrize("settle", ["-1", "inf"])
def test_startup_with_an_impossible_settling_time_fails(settle):
    output = POWER_UP.replace("t_settle_us = 36.9", f"t_settle_us = {settle}")
    with pytest.raises(study.StudyError):
        study.startup(study.figures_of(output, study.END_STATE), output)


def test_stalled_startup_without_its_end_state_fails():
    with raises("the run prints no turnon_vref_end"):
        study.figures_of(STALLED.replace("turnon_vref_end = 0.41\n", ""), study.END_STATE)


def sample(settle):
    return {"t_settle_us": settle, "met": settle is not None and settle <= study.SETTLE_LIMIT_US}


@pytest.mark.parametrize("first, second, fastest, slowest", [(40.0, 60.0, 1, 2), (60.0, 40.0, 2, 1)])
def test_samples_summary_picks_both_ways(first, second, fastest, slowest):
    summary = study.samples_summary({1: sample(first), 2: sample(second)})
    assert (summary["fastest"], summary["slowest"], summary["worst"]) == (fastest, slowest, slowest)
    assert summary["failed"] == [] and summary["settled"] == 2


def test_stalled_sample_is_the_worst_and_is_listed():
    summary = study.samples_summary({1: sample(99.0), 2: sample(None), 3: sample(101.0)})
    assert summary["worst"] == 2
    assert summary["failed"] == [2, 3]
    assert (summary["fastest"], summary["slowest"]) == (1, 3)
    assert (summary["settled"], summary["count"]) == (2, 3)


def test_samples_summary_when_none_settles():
    summary = study.samples_summary({4: sample(None), 3: sample(None)})
    assert (summary["fastest"], summary["slowest"], summary["worst"]) == (None, None, 3)
    assert summary["failed"] == [3, 4]


def test_samples_summary_of_nothing_fails():
    with raises("no sample ran"):
        study.samples_summary({})


# studies

def decision_job(**changes):
    job = study.Job("decision", "ss_cold", "", "", study.DECISION_FIGURES)
    job.figures = decision_figures(**changes)
    return job


def test_evaluate_gives_the_table_of_a_study_that_ran():
    tables, failures, errors, results = study.evaluate([decision_job()], {}, PDK_ROOT, ["decision"])
    assert [title for title, _, _ in tables] == ["A2's decision with VREF forced across VA at ss_cold"]
    assert failures == [] and errors == []
    assert results["decision"]["failures"] == []


def test_evaluate_lists_a_missed_limit():
    tables, failures, errors, _ = study.evaluate([decision_job(a2_above=1.6)], {}, PDK_ROOT, ["decision"])
    assert len(tables) == 1 and errors == []
    assert failures == ["decision at ss_cold: A2's output is 1.600 V at VA + 50 mV, more than 0.1 V under VDD"]


def test_a_run_that_failed_voids_its_study():
    job = decision_job()
    job.error = "ngspice exit status 1"
    tables, failures, errors, results = study.evaluate([job], {}, PDK_ROOT, ["decision"])
    assert tables == [] and failures == [] and "decision" not in results
    assert errors == ["decision ss_cold: ngspice exit status 1"]


def test_a_study_that_cannot_judge_its_runs_fails():
    tables, _, errors, _ = study.evaluate([decision_job(vbg=0.6, va=0.59)], {}, PDK_ROOT, ["decision"])
    assert tables == []
    assert errors[0].startswith("decision: the operating point is no working core")


def test_a_study_without_runs_fails():
    _, _, errors, _ = study.evaluate([], {}, PDK_ROOT, ["offset"])
    assert errors == ["offset: no run"]


# the filter's parts

def test_filter_parts_are_those_of_make_pole():
    corner = linear_sim.Corner("ff_hot", "ff", 1.8, 125.0, "nom", "nom")
    c, rc = study.filter_parts(corner, PDK_ROOT)
    found = study.pole.filter_pole("ff_hot", pdk_root=PDK_ROOT)
    assert c == found.c0 + 1e-12 and rc == found.rc


def test_filter_parts_of_an_unknown_corner_fail():
    corner = linear_sim.Corner("warm", "tt", 1.8, 27.0, "nom", "nom")
    with raises("the filter at warm: no corner warm"):
        study.filter_parts(corner, PDK_ROOT)


def test_filter_parts_without_the_kit_fail(tmp_path):
    corner = linear_sim.Corner("tt", "tt", 1.8, 27.0, "nom", "nom")
    with raises("the filter at tt:"):
        study.filter_parts(corner, str(tmp_path))


# runs of the schematic

@pytest.fixture(scope="module")
def setup():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        corners, _, benches, library = linear_sim.read_config(study.CONFIG)
        cells = Path(library["schematic"].format(cell="bandgap")).read_text()
        bench = Path(benches[study.TRAN]["deck"]).read_text()
    return {c.name: c for c in corners}, bench, cells


def test_plan_reads_the_kit_alone(setup):
    corners, bench, cells = setup
    jobs = study.plan(corners, bench, cells, PDK_ROOT)
    assert len(jobs) == 5 + 2 + 1 + 4 + 60
    kit = os.path.join(PDK_ROOT, "sky130A")
    for job in jobs:
        files = [line.split()[1] for line in job.deck.splitlines() if line.startswith(".include")]
        assert files[-1] == "cells.spice" and all(name.startswith(kit) for name in files[:-1]), job.label


def test_leakage_deck_at_ff_hot(tmp_path, setup):
    corners, _, cells = setup
    corner = corners[study.LEAKAGE_CORNER]
    deck = study.leakage_deck(linear_sim.header(corner, PDK_ROOT), study.channel_current(cells))
    (tmp_path / "cells.spice").write_text(study.with_ammeter(cells))
    found, output, status = run_deck(deck, tmp_path)
    assert status == 0, output

    # the ammeter's current flows on through Rc, so leakage x Rc of make pole gives VREF's shift
    figures = study.figures_of(output, study.LEAKAGE_FIGURES)
    row = study.leakage(figures, study.filter_parts(corner, PDK_ROOT)[1])
    assert row["leak_pa"] > 0 and row["hand_met"], row


def test_power_up_at_ff_cold(tmp_path, setup):
    corners, bench, cells = setup
    corner = corners[study.SLEW_CORNER]
    deck = study.power_up_deck(bench, linear_sim.header(corner, PDK_ROOT), cells, overshoot=True)
    (tmp_path / "cells.spice").write_text(cells)
    found, output, status = run_deck(deck, tmp_path)
    assert status == 0, output
    figures = study.figures_of(output, study.END_STATE + study.OVERSHOOT_FIGURES)
    assert study.startup(figures, output)["met"]

    # M11 lets go after the crossing, and the hand slew of the crossing is the simulated one
    assert figures["turnon_td_us"] == pytest.approx(figures["turnon_off_us"] - figures["turnon_cross_us"], abs=1e-4)
    assert 0 < figures["turnon_td_us"] < 1
    row = study.overshoot(figures, *study.filter_parts(corner, PDK_ROOT))
    assert study.slew_check(row["hand_slew"], row["slope"])[1], row
    assert math.isclose(row["gap_mv"], figures["gap_mv"], abs_tol=0.01)
