"""The power-up bench tb_tran on behavioural stand-ins of the core and on the schematic."""

import math
import re
import shutil
import subprocess
from array import array
from pathlib import Path

import pytest

from spice import bench_with, run_deck

ROOT = Path(__file__).resolve().parents[1]
GUARD = "tran: the run does not end in a running, steady core, so no settling figure is printed"
SETTLING = {"t_settle_us", "overshoot_mv", "gap_mv", "t_core_us", "t_release_us"}

# R4's nominal 6.0 kohm in the bench turns this gap into 9 uA of M1 current
GAP = 0.054
TAU = 20e-6


def standin(vref=None, vbg="1.2", gap=GAP, a2out="1.78"):
    """A core whose labelled nets follow expressions of time from 0 V.

    VBG ramps up within 1 us and VREF rises with TAU unless given. A VREF given
    as a level is ramped over 10 us with ramped(), so that it passes VA once.
    """
    vref = vref or f"1.2 * (1 - exp(-time / {TAU}))"
    return f""".subckt bandgap VDD VSS VREF
bvbg VBG 0 V=({vbg}) * min(time / 1e-6, 1)
bva VA 0 V=v(VBG) - {gap} * min(time / 1e-6, 1)
ba2 A2OUT 0 V={a2out}
bvref VREF 0 V={vref}
.ends
"""


def ramped(level):
    return f"({level}) * min(time / 10e-6, 1)"


def run_tran(folder, **parts):
    figures, output, status = run_deck(bench_with("tb_tran", standin(**parts)), folder)
    assert status == 0, output
    return figures, output


# figures against hand calculation

def test_settling_of_one_pole_by_hand(tmp_path):
    figures, output = run_tran(tmp_path)

    # the end value is 1.2 V within exp(-20); 1 % of it is left after tau ln(100)
    assert figures["t_settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, rel=2e-3), output
    assert figures["t_settle_us"] == pytest.approx(92.1, abs=0.1)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gap_mv"] == pytest.approx(54.0, rel=1e-6)


def test_release_is_where_vref_passes_va(tmp_path):
    figures, output = run_tran(tmp_path)

    # 1.2 (1 - exp(-t / tau)) = 1.2 - 0.054 at t = tau ln(1.2 / 0.054)
    assert figures["t_release_us"] == pytest.approx(TAU * math.log(1.2 / GAP) * 1e6, rel=2e-3), output


def test_core_time_is_where_vbg_reaches_99_percent(tmp_path):
    figures, output = run_tran(tmp_path, vbg="1.2 * (1 - exp(-time / 2e-6))")

    # 1 % of the end value is left after 2 us ln(100)
    assert figures["t_core_us"] == pytest.approx(2 * math.log(100), rel=2e-3), output


# last excursion and highest peak, each placed early and late

BUMP = "({level}) * u(time - {start}) * u({stop} - time)"


@pytest.mark.parametrize("first, second, last", [((50e-6, 60e-6), (120e-6, 130e-6), 130.0),
                                                 ((120e-6, 130e-6), (50e-6, 60e-6), 130.0)],
                         ids=["late second", "late first"])
def test_settling_is_the_last_time_outside_the_band(first, second, last, tmp_path):
    # VREF sits at 1.2 V from 10 us on, with two steps of 20 mV out of the 12 mV band
    vref = ramped("1.2 + " + BUMP.format(level="0.02", start=first[0], stop=first[1])
                  + " - " + BUMP.format(level="0.02", start=second[0], stop=second[1]))
    figures, output = run_tran(tmp_path, vref=vref)
    assert figures["t_settle_us"] == pytest.approx(last, abs=0.05), output


@pytest.mark.parametrize("early, late, peak", [(0.005, 0.003, 5.0), (0.003, 0.005, 5.0)],
                         ids=["early higher", "late higher"])
def test_overshoot_is_the_highest_peak(early, late, peak, tmp_path):
    vref = ramped("1.2 + " + BUMP.format(level=early, start=30e-6, stop=40e-6)
                  + " + " + BUMP.format(level=late, start=100e-6, stop=110e-6))
    figures, output = run_tran(tmp_path, vref=vref)
    assert figures["overshoot_mv"] == pytest.approx(peak, abs=1e-3), output


# the guard, just past each of its limits

RIPPLE = "1.2 + {half} * sin(2 * 3.14159265 * 100e3 * time)"


@pytest.mark.parametrize("parts, printed", [
    ({"vbg": "0.999", "vref": ramped(0.999)}, False), ({"vbg": "1.001", "vref": ramped(1.001)}, True),
    ({"gap": 0.005994}, False), ({"gap": 0.006006}, True),
    ({"a2out": "1.699"}, False), ({"a2out": "1.701"}, True),
    ({"vref": ramped("1.2 + 2.002e-3")}, False), ({"vref": ramped("1.2 + 1.998e-3")}, True),
    ({"vref": ramped("1.2 - 2.002e-3")}, False), ({"vref": ramped("1.2 - 1.998e-3")}, True),
    ({"vbg": RIPPLE.format(half=0.5005e-3), "vref": ramped(1.2)}, False),
    ({"vbg": RIPPLE.format(half=0.4995e-3), "vref": ramped(1.2)}, True),
    ({"vbg": "2.301", "vref": ramped(2.301), "a2out": "1.8"}, False),
], ids=["vbg 0.999", "vbg 1.001", "m1 0.999 uA", "m1 1.001 uA", "a2out 1.699", "a2out 1.701",
        "vref 2.002 mV above", "vref 1.998 mV above", "vref 2.002 mV below", "vref 1.998 mV below",
        "ripple 1.001 mV", "ripple 0.999 mV", "vbg above the rail"])
def test_guard_needs_a_running_steady_core(parts, printed, tmp_path):
    figures, output = run_tran(tmp_path, **parts)
    if printed:
        assert SETTLING <= set(figures), output
        assert GUARD not in output
    else:
        assert not SETTLING & set(figures), output
        assert GUARD in output


def test_ripple_before_the_last_50_us_is_not_read(tmp_path):
    vbg = "1.2 + (time < 349e-6) * 5e-3 * sin(2 * 3.14159265 * 100e3 * time)"
    figures, output = run_tran(tmp_path, vbg=vbg, vref=ramped(1.2))
    assert SETTLING <= set(figures), output


def test_failed_transient_prints_no_figure(tmp_path):
    deck = bench_with("tb_tran", standin().replace(".ends\n", "mdd VDD VDD VSS VSS no_such_model\n.ends\n"))
    figures, output, status = run_deck(deck, tmp_path)
    assert figures == {} and status != 0, output
    assert re.search(r"^Error", output, re.MULTILINE), output


# the bench's figures against the waveform of the schematic

def raw_waveforms(path):
    head, _, data = path.read_bytes().partition(b"Binary:\n")
    lines = head.decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    values = array("d")
    values.frombytes(data[:8 * count * points])
    assert len(values) == count * points, f"{path} holds {len(values)} of {count * points} values"
    return {name: values[i::count] for i, name in enumerate(names)}


def test_settling_of_the_schematic_matches_its_waveform(tmp_path):
    assert shutil.which("signoff"), "signoff is not installed"
    out = tmp_path / "runs"
    done = subprocess.run(["signoff", "sim", "signoff/bandgap.toml", "tran", "--schematic",
                           "--corner", "tt", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = out / "spec" / "tran" / "tt"
    printed = re.search(r"^t_settle_us = (\S+)", (folder / "run.log").read_text(), re.MULTILINE)
    assert printed, done.stdout

    # the same deck again, writing VREF's waveform
    deck = (folder / "run.sp").read_text().replace(
        "tran 20n 400u 0 20n uic\n", "tran 20n 400u 0 20n uic\nwrite tran.raw v(vref)\n")
    assert "write tran.raw" in deck
    _, output, status = run_deck(deck, folder)
    assert status == 0, output
    wave = raw_waveforms(folder / "tran.raw")
    time, vref = wave["time"], wave["v(vref)"]

    # last sample outside 1 % of the end value, and the band's crossing after it
    error = [abs(v - vref[-1]) - 0.01 * vref[-1] for v in vref]
    last = max(i for i, e in enumerate(error) if e > 0)
    crossing = time[last] + (time[last + 1] - time[last]) * error[last] / (error[last] - error[last + 1])
    assert float(printed.group(1)) == pytest.approx(crossing * 1e6, abs=0.01)
