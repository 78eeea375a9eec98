"""Guard cases of the benches, each a patch planted in a copy of the project."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEFT_OUT = {"build", ".venv", ".git", ".pytest_cache"}
TC_FIGURES = {"vref_min", "vref_max", "tc_ppm", "idd_max_ua"}
LOOP_FIGURES = {"pm_deg", "ugf_khz", "gain_lf_db"}
STALL = re.compile(r"^tc: VBG fell to (\S+) V", re.MULTILINE)
LOOP_GUARD = "loop: the loop gain at 1 Hz is not positive, real and above 20 dB"
AC_FIGURES = {"noise": {"vn_uv", "vn_hf_uv"}, "psrr": {"psrr_db", "psrr_vbg_db", "gate_follow"}}
TRAN_FIGURES = {"t_settle_us", "overshoot_mv", "gap_mv", "t_core_us", "t_release_us"}
TRAN_GUARD = "tran: the run does not end in a running, steady core, so no settling figure is printed"
END_STATE = re.compile(r"^tran: end state VBG (\S+) V, VREF (\S+) V, M1 (\S+) uA, A2 output (\S+) V, "
                       r"VBG (\S+) mV peak to peak over the last 50 us", re.MULTILINE)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def run(command, folder, timeout=600):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    return done, done.stdout + done.stderr


def top_level(names_to_skip):
    return lambda folder, names: [n for n in names if Path(folder) == ROOT and n in names_to_skip]


def planted(tmp_path, case):
    """A copy of the project with the case's patch applied and its netlists built."""
    for tool in ("patch", "make", "xschem", "ngspice", "signoff"):
        assert shutil.which(tool), f"{tool} is not installed"
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=top_level(LEFT_OUT))

    # fuzz 0, so that a patch that has drifted from the schematics fails here
    patch = CASES / f"{case}.patch"
    done, output = run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)], copy)
    assert done.returncode == 0, f"{patch.name} no longer applies to the project:\n{output}"

    done, output = run(["make", "schematics", "benches", "PYTHON=python3"], copy)
    assert done.returncode == 0, f"make failed after {patch.name}:\n{output}"
    return copy


def simulate(tmp_path, case, bench, corner):
    """Run one bench on one corner in the planted copy; return every log of the run."""
    # signoff prints the figures but not the guard lines, which only the run's logs hold
    copy = planted(tmp_path, case)
    out = tmp_path / "runs"
    _, output = run(["signoff", "sim", "signoff/bandgap.toml", bench, "--schematic",
                     "--corner", corner, "--samples", "0", "--out", str(out)], copy)
    logs = sorted((out / "spec" / bench / corner).glob("*.log"))
    assert logs, f"signoff left no log of {bench} at {corner}:\n{output}"
    return "\n".join(log.read_text() for log in logs), output


def printed(logs, names):
    return {name: value for name, value in spice.figures(logs).items() if name in names}


def end_state(logs, output):
    state = END_STATE.search(logs)
    assert state, f"the tran bench printed no end state:\n{output}"
    return dict(zip(("vbg", "vref", "m1_ua", "a2out", "vbg_pp_mv"), map(float, state.groups())))


@pytest.mark.parametrize("patch", sorted(CASES.glob("*.patch")), ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().lower().startswith("# deliberate test bug")


def test_stall_without_startup(tmp_path):
    logs, output = simulate(tmp_path, "tc_startup_removed", "tc", "ss_cold")
    stall = STALL.search(logs)
    assert stall, f"the tc bench printed no stall line:\n{output}"

    # a false solution hundreds of volts away is not a stall
    assert 0.0 <= float(stall.group(1)) < 1.0, stall.group(0)
    assert printed(logs, TC_FIGURES) == {}, stall.group(0)


def test_startup_clears_the_offset(tmp_path):
    logs, output = simulate(tmp_path, "tc_startup_offset", "tc", "ss_cold")
    figures = printed(logs, TC_FIGURES)
    assert set(figures) == TC_FIGURES, f"the tc bench withheld figures:\n{output}"
    assert not STALL.search(logs)
    assert figures["vref_min"] > 1.0, figures


def test_swapped_inputs_withhold_loop_figures(tmp_path):
    logs, output = simulate(tmp_path, "loop_inputs_swapped", "loop", "tt")

    # the guard line shows that ngspice ran to the end, so a crash cannot pass here
    assert LOOP_GUARD in logs, f"the loop bench did not reach its guard:\n{output}"
    assert printed(logs, LOOP_FIGURES) == {}, output


@pytest.mark.parametrize("bench", sorted(AC_FIGURES))
def test_stalled_core_withholds_ac_figures(tmp_path, bench):
    logs, output = simulate(tmp_path, "r2_stalled_ac", bench, "ss_cold")
    guard = f"{bench}: the operating point is not a running core, so no figure is printed"
    assert guard in logs, f"the {bench} bench did not reach its guard:\n{output}"

    # the stall, not a false solution far outside the rails
    point = re.search(rf"^{bench}: operating point VBG (\S+) V", logs, re.MULTILINE)
    assert point, f"the {bench} bench printed no operating point:\n{output}"
    assert 0.0 <= float(point.group(1)) < 1.0, point.group(0)
    assert printed(logs, AC_FIGURES[bench]) == {}, output


@pytest.mark.parametrize("corner", CORNERS)
def test_tran_withholds_settling_of_a_ringing_loop(tmp_path, corner):
    logs, output = simulate(tmp_path, "tran_oscillation", "tran", corner)
    assert TRAN_GUARD in logs, f"the tran bench did not reach its guard:\n{output}"

    # still ringing at the end of the run
    state = end_state(logs, output)
    assert state["vbg_pp_mv"] >= 1.0, state
    assert printed(logs, TRAN_FIGURES) == {}, output


# A positive phase margin does not rule out a ring from power-up (design review, D-9):
# with the dominant-pole capacitors off the gate bus and 2.5 pF at Y, the loop bench
# prints a positive margin at every corner, and the core still rings at both cold corners.
@pytest.mark.parametrize("corner", CORNERS)
def test_small_margin_copy_has_a_positive_phase_margin(tmp_path, corner):
    logs, output = simulate(tmp_path, "tran_small_margin", "loop", corner)
    figures = printed(logs, {"pm_deg"})
    assert "pm_deg" in figures, f"the loop bench printed no phase margin:\n{output}"
    assert 0 < figures["pm_deg"] < 45, figures


# A listed miss: with the lvt mirror the copy no longer rings at ff_cold. It overshoots
# VREF by about 0.41 V and then settles, so tran prints its figure there.
@pytest.mark.parametrize("corner", ("ss_cold", pytest.param("ff_cold", marks=pytest.mark.xfail(
    strict=True, reason="the small-margin copy of the lvt mirror settles at ff_cold"))))
def test_tran_withholds_settling_of_a_ring_with_a_positive_margin(tmp_path, corner):
    logs, output = simulate(tmp_path, "tran_small_margin", "tran", corner)
    assert TRAN_GUARD in logs, f"the tran bench did not reach its guard:\n{output}"
    state = end_state(logs, output)
    assert state["vbg_pp_mv"] >= 1.0, state
    assert printed(logs, TRAN_FIGURES) == {}, output


@pytest.mark.parametrize("corner", CORNERS)
def test_tran_withholds_settling_of_a_stalled_core(tmp_path, corner):
    logs, output = simulate(tmp_path, "tran_startup_removed", "tran", corner)
    assert TRAN_GUARD in logs, f"the tran bench did not reach its guard:\n{output}"

    # the stall, a few mV above VSS, not a false solution far outside the rails
    state = end_state(logs, output)
    assert -0.05 <= state["vbg"] < 1.0, state
    assert printed(logs, TRAN_FIGURES) == {}, output


def test_gate_sweep_finds_one_operating_point():
    done, output = run(["signoff", "sim", "signoff/bandgap.toml", "gate", "--schematic"], ROOT)
    lines = [line for line in output.splitlines() if line.startswith("gate ")]
    # the locked five corners and the project's seven
    assert len(lines) == 12, output
    for line in lines:
        assert "stable_points=1," in line and "unstable_points=0" in line, line


# A listed miss: with the mirror units of the noise study (20/16, M2 a half unit) the
# core no longer latches without the limiter at any corner, so the planted copy shows
# one stable point where the case expects the latch as a second one.
@pytest.mark.xfail(strict=True, reason="the core of the noise study's sizes does not latch without the limiter")
def test_gate_sweep_finds_the_latch_without_the_limiter(tmp_path):
    logs, output = simulate(tmp_path, "gate_limiter_shorted", "gate", "tt")
    figures = printed(logs, {"stable_points", "unstable_points"})
    assert figures == {"stable_points": 2, "unstable_points": 1}, output
    latch = re.search(r"^gate_stable_v\s*=\s*(\S+)", logs, re.MULTILINE)
    assert latch and float(latch.group(1)) < 0.3, output
