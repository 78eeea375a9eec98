import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spice import bench_with, run_deck

ROOT = Path(__file__).resolve().parents[1]
BANDGAP = ROOT / "design" / "bandgap"
NETLIST = ROOT / "build" / "schematic" / "bandgap.spice"
TEMPERATURES = range(-40, 126, 5)
FIGURES = {"vref_min", "vref_max", "tc_ppm", "idd_max_ua"}


def standin(vref="1.2", vbg="1.2", idd="10e-6", extra=""):
    lines = [".subckt bandgap VDD VSS VREF", f"bvbg VBG 0 V={vbg}", f"bdd VDD VSS I={idd}"]
    if vref is not None:
        lines.append(f"bvref VREF 0 V={vref}")
    return "\n".join(lines) + f"\n{extra}.ends\n"


def run_tc(folder, **parts):
    return run_deck(bench_with("tb_tc", standin(**parts)), folder)


def sweep(expression):
    """An expression of temper at each sweep point; ngspice and the test read the same text."""
    return [eval(expression, {"abs": abs}, {"temper": t}) for t in TEMPERATURES]


# tc bench on behavioural stand-ins

# VREF, and where in the sweep its lowest or highest point lies
SHAPES = {
    "rising": ("1.2 + 1e-4*(temper - 27)", min, 0),
    "falling": ("1.25 - 3e-4*(temper + 40)", min, 33),
    "valley": ("1.2 + 2e-4*abs(temper - 60)", min, 20),
    "bow": ("1.23 - 2e-6*(temper - 40)*(temper - 40)", max, 16),
}


@pytest.mark.parametrize("shape", SHAPES)
def test_tc_figures_follow_the_box_method(shape, tmp_path):
    expression, extreme, index = SHAPES[shape]
    figures, output, _ = run_tc(tmp_path, vref=expression)
    values = sweep(expression)
    assert len(values) == 34 and values.index(extreme(values)) == index
    mean = sum(values) / len(values)
    assert figures["vref_min"] == pytest.approx(min(values), rel=1e-5), output
    assert figures["vref_max"] == pytest.approx(max(values), rel=1e-5)
    assert figures["tc_ppm"] == pytest.approx((max(values) - min(values)) / (mean * 165) * 1e6, rel=1e-5)


def test_tc_by_hand(tmp_path):
    figures, output, _ = run_tc(tmp_path, vref=SHAPES["rising"][0])

    # lowest at -40 C, highest at 125 C, mean at the middle of the range, 42.5 C
    lowest = 1.2 + 1e-4 * (-40 - 27)
    highest = 1.2 + 1e-4 * (125 - 27)
    mean = 1.2 + 1e-4 * (42.5 - 27)
    assert (lowest, highest, mean) == pytest.approx((1.1933, 1.2098, 1.20155))

    # 0.0165 V over 1.20155 V and 165 C
    assert figures["tc_ppm"] == pytest.approx(0.0165 / (1.20155 * 165) * 1e6, rel=1e-5), output
    assert figures["tc_ppm"] == pytest.approx(83.2258, abs=1e-4)


@pytest.mark.parametrize("idd, largest", [("10e-6 - 2e-8*(temper - 27)", 11.34),
                                          ("10e-6 + 2e-8*(temper - 27)", 11.96)],
                         ids=["first", "last"])
def test_idd_max_is_the_largest_supply_current(idd, largest, tmp_path):
    figures, output, _ = run_tc(tmp_path, idd=idd)
    assert figures["idd_max_ua"] == pytest.approx(largest, rel=1e-5), output


@pytest.mark.parametrize("stalled", [-40, 40, 125])
def test_vbg_below_one_volt_at_one_point_prints_no_figure(stalled, tmp_path):
    figures, output, _ = run_tc(tmp_path, vbg=f"(abs(temper - {stalled}) < 1) ? 0.999 : 1.2")
    assert figures == {}, output
    notes = [line for line in output.splitlines() if line.startswith("tc:")]
    assert len(notes) == 1 and "=" not in notes[0] and "0.999" in notes[0]


def test_vbg_just_above_one_volt_prints_every_figure(tmp_path):
    figures, output, _ = run_tc(tmp_path, vbg="1.001")
    assert set(figures) == FIGURES, output


@pytest.mark.parametrize("vbg, vref, printed", [("2.29", "1.2", True), ("2.31", "1.2", False),
                                                ("1.2", "-0.49", True), ("1.2", "-0.51", False)])
def test_point_outside_the_rails_prints_no_figure(vbg, vref, printed, tmp_path):
    # VDD is 1.8 V, so the rails check lies at 2.3 V and -0.5 V
    figures, output, _ = run_tc(tmp_path, vbg=vbg, vref=vref)
    assert set(figures) == (FIGURES if printed else set()), output
    if not printed:
        assert "outside the rails at 34 temperatures" in output


FAILING = {
    "undefined model": {"extra": "mdd VDD VDD VSS VSS no_such_model\n"},
    # a node held by a capacitor alone has no DC path
    "floating VREF": {"vref": None, "extra": "cvref VREF VSS 1p\n"},
    "floating inner node": {"extra": "cfloat FLOAT VSS 1p\nbfloat FLOAT VSS I=1e-6\n"},
}


@pytest.mark.parametrize("fault", FAILING)
def test_failed_operating_point_prints_no_figure(fault, tmp_path):
    figures, output, _ = run_tc(tmp_path, **FAILING[fault])
    assert figures == {}, output
    assert re.search(r"^Error", output, re.MULTILINE), output


def test_failed_operating_point_prints_no_op_figure(tmp_path):
    figures, output, _ = run_deck(bench_with("tb_op", standin(**FAILING["floating inner node"])), tmp_path)
    assert figures == {}, output
    assert "op: the operating point failed" in output


# op bench on the transistor-level schematic

@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not installed"
    out = tmp_path_factory.mktemp("op")
    done = subprocess.run(["signoff", "sim", "signoff/bandgap.toml", "op", "--schematic",
                           "--corner", "tt,ss_cold", "--samples", "0", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    points = {}
    for corner, values in re.findall(r"^op (\w+): (.*)$", done.stdout, re.MULTILINE):
        points[corner] = {name: float(value) for name, value in
                          (pair.split("=") for pair in values.split(", "))}
    assert set(points) == {"tt", "ss_cold"}, done.stdout + done.stderr
    return points


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_branches_add_up_to_the_supply_current(operating_points, corner):
    point = operating_points[corner]
    branches = {name: value for name, value in point.items()
                if re.fullmatch(r"i_\w+_ua", name) and name != "i_branches_ua"}
    assert point["i_branches_ua"] == pytest.approx(point["idd_ua"], rel=1e-3)
    assert sum(branches.values()) == pytest.approx(point["i_branches_ua"], rel=1e-3)

    # M11 is off once the loop has settled, so M10 carries only leakage
    assert abs(branches.pop("i_turnon_ua")) < 1e-3 * point["idd_ua"]
    assert all(value > 0 for value in branches.values()), branches


def test_gate_bus_headroom_over_the_tail_at_ss_cold(operating_points):
    point = operating_points["ss_cold"]
    assert point["gate_v"] - point["tail_v"] >= 0.15, point


# schematics and their netlist

def load_schematics():
    spec = importlib.util.spec_from_file_location("bandgap_schematics", BANDGAP / "schematics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), "no netlist of the top cell; run make schematics"
    return NETLIST.read_text()


def test_committed_schematics_match_the_writer():
    views = load_schematics().views()
    assert sorted(views) == sorted(f"{cell}.{kind}" for kind in ("sch", "sym") for cell in
                                   ("rstring", "rstring_xhigh", "rc_filter", "pmos_mirror",
                                    "input_quad", "turnon", "bandgap"))
    for name, text in views.items():
        assert (BANDGAP / name).read_text() == text, f"{name} differs from schematics.py"


def test_one_unit_off_changes_the_views(monkeypatch):
    schematics = load_schematics()
    committed = schematics.views()
    monkeypatch.setitem(schematics.sizes.R_UNITS, "R3", schematics.sizes.R_UNITS["R3"] + 1)
    assert schematics.views()["rstring.sch"] != committed["rstring.sch"]
    monkeypatch.setattr(schematics.sizes, "A1_TAIL_UNITS", schematics.sizes.A1_TAIL_UNITS - 1)
    assert schematics.views()["input_quad.sch"] != committed["input_quad.sch"]


def test_netlist_holds_the_unit_counts(netlist):
    sizes = load_schematics().sizes
    expected = {rf"R{i}_\d+": sizes.R_UNITS[f"R{i}"] for i in range(1, 5)}
    expected.update({r"RC_\d+": sizes.RC_UNITS, r"C0_\d+": sizes.C0_UNITS,
                     r"M1_\d+": sizes.M1_UNITS, r"M10_\d+": sizes.M10_UNITS,
                     r"MC_\d+": sizes.CDOM_UNITS, r"MT[1-9]\d*": sizes.A1_TAIL_UNITS})
    names = [line.split()[0] for line in netlist.splitlines() if line.startswith("X")]
    for pattern, count in expected.items():
        assert sum(bool(re.fullmatch("X" + pattern, name)) for name in names) == count, pattern


def test_netlist_has_no_multiplier_above_one(netlist):
    assert set(re.findall(r"\b(?:m|mult)=(\S+)", netlist, re.IGNORECASE)) == {"1"}


def test_top_cell_port_order(netlist):
    subcircuits = [line.split() for line in netlist.splitlines() if line.startswith(".subckt")]
    assert subcircuits[0] == [".subckt", "bandgap", "VDD", "VSS", "VREF"]


# the operating-point guard of psrr and noise

AC_FIGURES = {"psrr": {"psrr_db", "psrr_vbg_db", "gate_follow"}, "noise": {"vn_uv", "vn_hf_uv"}}


def running_core(vbg=1.2, m1_ua=8.0, a2out=1.78):
    """A stand-in core whose M1 is eight square-law pfets that carry M1_UA together."""
    # kp/2 * W/L = 1e-5 A/V^2, so each unit's overdrive is sqrt(I / 1e-5)
    overdrive = (m1_ua * 1e-6 / 8 / 1e-5) ** 0.5
    units = "\n".join(f"xm1_{i} VBG GATE VDD VDD sky130_fd_pr__pfet_01v8" for i in range(1, 9))
    return f""".subckt bandgap VDD VSS VREF
bvbg VBG 0 V={vbg} + 10m * (v(VDD) - 1.8)
bvref VREF 0 V=1.2 + 1m * v(VDD)
bgate GATE 0 V=v(VDD) - {0.5 + overdrive!r}
ba2 A2OUT 0 V={a2out}
xmir VDD GATE VBG pmos_mirror
.ends
.subckt pmos_mirror VDD GATE VBG
{units}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b standin_pfet w=1u l=1u
.model standin_pfet pmos level=1 vto=-0.5 kp=2e-5 lambda=0
.ends
"""


@pytest.mark.parametrize("bench", sorted(AC_FIGURES))
@pytest.mark.parametrize("point, printed", [
    ({"vbg": 0.999}, False), ({"vbg": 1.001}, True),
    ({"m1_ua": 0.999}, False), ({"m1_ua": 1.001}, True),
    ({"a2out": 1.699}, False), ({"a2out": 1.701}, True)])
def test_ac_guard_needs_a_running_core(bench, point, printed, tmp_path):
    figures, output, status = run_deck(bench_with(f"tb_{bench}", running_core(**point)), tmp_path)
    assert status == 0, output
    guard = f"{bench}: the operating point is not a running core, so no figure is printed"
    if printed:
        assert AC_FIGURES[bench] <= set(figures), output
        assert guard not in output
    else:
        assert not AC_FIGURES[bench] & set(figures), output
        assert guard in output


def test_ac_guard_reads_m1_current_from_every_unit(tmp_path):
    figures, output, _ = run_deck(bench_with("tb_psrr", running_core(m1_ua=5.0)), tmp_path)
    reported = re.search(r"M1 (\S+) uA", output)
    assert reported and float(reported.group(1)) == pytest.approx(5.0, rel=1e-3), output
    assert figures["psrr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["psrr_vbg_db"] == pytest.approx(40.0, abs=0.01)
