"""Short tests of zebkit.loop and the tb_loop bench."""

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spice import ROOT, SPICEINIT, bench_with, run_deck
from zebkit.loop import LoopError, figures, flatten, split_netlist, subcircuits

HIERARCHY = """\
* two levels of subcircuits below the cell
.subckt stage IN OUT VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2
R1 OUT tail 10k
C1 tail VSS 1p
.ends
.subckt pair IN OUT VSS
xa IN mid VSS stage
xb mid OUT VSS stage
.ends
.subckt top VDD VSS OUT
XMP GATE GATE VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4
xp GATE OUT VSS pair
RL OUT VDD 100k
.ends
"""

EXTRACTED = """\
* NGSPICE file created from bandgap.ext - technology: sky130A

.subckt bandgap VDD VSS VREF
X0 a_120_44# GATE VDD VDD sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6
+ w=4 l=1
X1 GATE a_120_44# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=1
X2 VREF GATE VDD VDD sky130_fd_pr__pfet_01v8
+ ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=1
C0 GATE VSS 2.31f
C1 GATE VDD 0.87f
C2 VREF VSS 1.05f
.ends
"""

SMALL = """\
.subckt cell VDD VSS
XM1 DRAIN BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
R1 VDD DRAIN 10k
R2 VDD BIAS 100k
R3 BIAS VSS 100k
.ends
"""

KIT = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
       "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
       "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
       "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
       "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
       "rescap/res_typical__cap_typical__lin.spice"]
FIGURES = ["gain_lf_db", "loop_10k_db", "pm_deg", "ugf_khz"]


def test_hierarchy_flattens_with_inner_nets_renamed():
    leaves = flatten(subcircuits(HIERARCHY), "top")
    assert {name: nodes for name, nodes, _, _ in leaves} == {
        "XMP": ["GATE", "GATE", "VDD", "VDD"],
        "Xxp_xa_M1": ["xp_mid", "GATE", "VSS", "VSS"],
        "Rxp_xa_1": ["xp_mid", "xp_xa_tail"],
        "Cxp_xa_1": ["xp_xa_tail", "VSS"],
        "Xxp_xb_M1": ["OUT", "xp_mid", "VSS", "VSS"],
        "Rxp_xb_1": ["OUT", "xp_xb_tail"],
        "Cxp_xb_1": ["xp_xb_tail", "VSS"],
        "RL": ["OUT", "VDD"]}
    assert leaves[1][2:] == ("sky130_fd_pr__nfet_01v8", ["L=1", "W=2"])


def test_split_moves_a_gate_and_keeps_the_drain():
    text, moved = split_netlist(HIERARCHY, "top", "GATE")
    lines = text.splitlines()
    assert moved == 2
    assert lines[1] == ".subckt top_split VDD VSS OUT GATE GATE_B"
    assert "XMP GATE GATE_B VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4" in lines
    assert "Xxp_xa_M1 xp_mid GATE_B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2" in lines
    assert lines[-1] == ".ends top_split"


def test_split_leaves_a_gate_on_another_net():
    text, _ = split_netlist(HIERARCHY, "top", "GATE")
    assert "Xxp_xb_M1 OUT xp_mid VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2" in text.splitlines()


def test_extracted_netlist_splits_and_keeps_capacitors_on_gate():
    text, moved = split_netlist(EXTRACTED, "bandgap", "GATE")
    lines = text.splitlines()
    assert moved == 2
    assert lines[1] == ".subckt bandgap_split VDD VSS VREF GATE GATE_B"
    assert lines[2:-1] == [
        "X0 a_120_44# GATE_B VDD VDD sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=1",
        "X1 GATE a_120_44# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=1",
        "X2 VREF GATE_B VDD VDD sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=1",
        "C0 GATE VSS 2.31f",
        "C1 GATE VDD 0.87f",
        "C2 VREF VSS 1.05f"]


@pytest.mark.parametrize("text, cell, net, message", [
    (SMALL, "cell", "ABSENT", "no element of the block is on net ABSENT"),
    (SMALL, "cell", "DRAIN", "no MOS gate is on net DRAIN"),
    (SMALL, "cell", "VDD", "VDD is a port of cell"),
    (".subckt cell A\nR1 A N 1k\n", "cell", "N", "subcircuit cell is not closed"),
    (".subckt cell A\nR1 A N 1k\n.subckt leaf B\n.ends\n", "cell", "N", "not closed before leaf"),
    ("+ w=1\n" + SMALL, "cell", "BIAS", "continuation line opens"),
    (".subckt cell A\nQ1 N N A npn\n.ends\n", "cell", "N", "Q1 is of a kind"),
    (".subckt cell A\nM1 N N A A nmos\n.ends\n", "cell", "N", "M1 is of a kind"),
    (".subckt leaf A B\nR1 A B 1k\n.ends\n.subckt cell A\nx1 A N A leaf\n.ends\n", "cell", "N",
     "x1 gives 3 nodes to leaf, which has 2"),
    (SMALL, "other", "BIAS", "no subcircuit other"),
], ids=["net_absent", "no_gate", "port", "unclosed", "nested", "continuation_first", "q_element",
        "m_element", "node_count", "cell_absent"])
def test_split_refuses(text, cell, net, message):
    with pytest.raises(LoopError, match=message):
        split_netlist(text, cell, net)


def test_figures_reads_only_the_printed_lines():
    output = "ugf                 =  8.729110e+04\npm_deg = 61.3327\nugf_khz = 87.2911\nNote: done\n"
    assert figures(output) == ["pm_deg = 61.3327", "ugf_khz = 87.2911"]


def test_figures_fails_on_an_error_line():
    with pytest.raises(LoopError, match="no such vector"):
        figures("Error: no such vector ugf\npm_deg = 61.3327\n")


def test_figures_fails_on_a_garbled_value():
    with pytest.raises(LoopError, match="unreadable figure: pm_deg = abc"):
        figures("pm_deg = abc\n")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_figures_fails_on_a_value_that_is_no_number(value):
    with pytest.raises(LoopError, match="not a number"):
        figures(f"pm_deg = {value}\n")


def two_pole(gain, f1, f2, sign=1):
    """Stand-in with T(f) = sign * gain / ((1 + jf/f1)(1 + jf/f2)), built from 1 kohm stages."""
    capacitance = 1 / (2 * math.pi * 1e3 * f2)
    output = "VSS GATE" if sign > 0 else "GATE VSS"
    # Half of the second pole's capacitance sits on GATE_B, where Tv alone would miss it.
    return f"""\
.subckt bandgap_split VDD VSS VREF GATE GATE_B
Rref VREF VSS 1k
G1 N VSS GATE_B VSS 1m
R1 N VSS 1k
C1 N VSS {1 / (2 * math.pi * 1e3 * f1)}
G2 {output} N VSS {gain * 1e-3}
R2 GATE VSS 1k
C2 GATE VSS {capacitance / 2}
Cg GATE_B VSS {capacitance / 2}
.ends
"""


def unity_gain(loop):
    """Frequency where |loop(f)| falls through 1, by bisection between 1 Hz and 100 MHz."""
    low, high = 1.0, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low


def measure(standin, folder):
    found, output, status = run_deck(bench_with("tb_loop", standin), folder)
    assert status == 0, output
    assert not [line for line in output.splitlines() if line.lower().startswith("error")], output
    return found, output


def test_two_pole_loop_matches_hand_calculation(tmp_path):
    gain, f1, f2 = 1000, 100, 150e3
    found, _ = measure(two_pole(gain, f1, f2), tmp_path)
    unity = unity_gain(lambda f: gain / abs((1 + 1j * f / f1) * (1 + 1j * f / f2)))
    margin = 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))
    assert found["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert found["gain_lf_db"] == pytest.approx(60, abs=0.01)


def test_miller_loop_with_loaded_break_matches_hand_calculation(tmp_path):
    g1, r1, c1 = 60e-6, 1.67e6, 0.5e-12
    g2, r2, c2 = 1e-3, 100e3, 20e-12
    load, miller = 100e3, 5e-12
    standin = f"""\
.subckt bandgap_split VDD VSS VREF GATE GATE_B
Rref VREF VSS 1k
G1 VSS N GATE_B VSS {g1}
R1 N VSS {r1}
C1 N VSS {c1}
Cm N GATE {miller}
G2 GATE VSS N VSS {g2}
R2 GATE VSS {r2}
C2 GATE VSS {c2}
Rload GATE_B VSS {load}
.ends
"""
    found, _ = measure(standin, tmp_path)

    # return ratio of G1 with GATE and GATE_B joined
    def loop(f):
        s = 2j * math.pi * f
        first, second = 1 / r1 + s * c1, 1 / r2 + 1 / load + s * c2
        return g1 * (g2 - s * miller) / (first * second + s * miller * (first + second + g2))

    unity = unity_gain(loop)
    assert found["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 + math.degrees(cmath.phase(loop(unity))), abs=0.5)
    assert found["gain_lf_db"] == pytest.approx(20 * math.log10(abs(loop(1))), abs=0.01)
    assert found["loop_10k_db"] == pytest.approx(20 * math.log10(abs(1 + loop(10e3))), abs=0.05)


@pytest.mark.parametrize("gain_db, printed", [(19.9, False), (20.1, True)])
def test_guard_needs_20_db_at_1_hz(tmp_path, gain_db, printed):
    found, output = measure(two_pole(10 ** (gain_db / 20), 10e3, 10e6), tmp_path)
    assert sorted(found) == (FIGURES if printed else [])
    if printed:
        assert found["gain_lf_db"] == pytest.approx(gain_db, abs=0.01)
    else:
        assert "no figure is printed" in output


def test_guard_refuses_the_wrong_polarity(tmp_path):
    found, output = measure(two_pole(1000, 100, 150e3, sign=-1), tmp_path)
    assert found == {}
    assert "no figure is printed" in output


@pytest.mark.parametrize("phase_deg, printed", [(5.1, False), (4.9, True)])
def test_guard_needs_t_real_within_5_degrees(tmp_path, phase_deg, printed):
    # The second pole at 10 MHz adds 6e-6 degrees at 1 Hz.
    found, _ = measure(two_pole(1000, 1 / math.tan(math.radians(phase_deg)), 10e6), tmp_path)
    assert sorted(found) == (FIGURES if printed else [])


def run_command(environment):
    return subprocess.run([sys.executable, "-m", "zebkit.loop", "build/bench/tb_loop.spice",
                           "--cell", "bandgap", "--net", "GATE"], cwd=ROOT, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)


def test_command_needs_signoff_variables():
    done = run_command({k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
    assert done.returncode == 1
    assert "not run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST unset" in done.stderr


def test_command_measures_the_bandgap_at_tt(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not installed"
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    assert combined.is_dir(), f"no {combined}"

    # header and start-up file as signoff writes them
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
                                 ".param corner_factor=1", ".param process_mc_factor=1",
                                 ".param mismatch_factor=1",
                                 *(f".include {combined / name}" for name in KIT),
                                 ".temp 27", ".param vdd=1.8"]) + "\n")
    (tmp_path / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    done = run_command(dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                            SIGNOFF_NETLIST=str(ROOT / "build" / "schematic" / "bandgap.spice"),
                            SPICE_USERINIT_DIR=str(tmp_path), HOME=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert "Compatibility modes selected: hs a" in (tmp_path / "run.log").read_text()
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert sorted(found) == FIGURES
    assert 45 < float(found["pm_deg"]) < 90
