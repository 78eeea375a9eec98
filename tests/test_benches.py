import importlib.util
import os
import re
from pathlib import Path

import pytest

from spice import bench_with, run_deck
from zebkit import linear_sim

ROOT = Path(__file__).resolve().parents[1]
BANDGAP = ROOT / "design" / "bandgap"
NETLIST = ROOT / "build" / "schematic" / "bandgap.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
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


# the operating-point guards of op, psrr and noise

AC_FIGURES = {"psrr": {"psrr_db", "psrr_vbg_db", "gate_follow"}, "noise": {"vn_uv", "vn_hf_uv"}}
OP_FIGURES = {"vref", "idd_ua", "vbg", "va", "x", "y", "gate", "a2out"}
# R4's nominal value in the benches, whose guards read M1's current across it
R4_OHM = 6.0e3
VDD = 1.8
LEVELS = {"vbg": 1.2, "va": 1.152, "x": 0.75, "y": 0.75, "gate": 0.6, "a2out": 1.78, "vref": 1.2}
RAILS = "{bench}: a node lies more than 0.5 V outside the rails, so no figure is printed"
STALLED = "{bench}: the operating point is not a running core, so no figure is printed"


def core(m1_ua=8.0, **levels):
    """A stand-in core that holds every labelled net and VREF at a level, and draws 10 uA.

    VA lies M1_UA across R4 under VBG unless given. VBG moves by 10 mV and VREF by 1 mV for
    each volt on VDD, so the stand-in's PSRR is 40 dB at VBG and 60 dB at VREF.
    """
    level = dict(LEVELS, **levels)
    if "va" not in levels:
        level["va"] = level["vbg"] - m1_ua * 1e-6 * R4_OHM
    return f""".subckt bandgap VDD VSS VREF
bvbg VBG 0 V={level["vbg"]!r} + 10m * (v(VDD) - {VDD})
bva VA 0 V={level["va"]!r}
bx X 0 V={level["x"]!r}
by Y 0 V={level["y"]!r}
bgate GATE 0 V={level["gate"]!r}
ba2 A2OUT 0 V={level["a2out"]!r}
bvref VREF 0 V={level["vref"]!r} + 1m * (v(VDD) - {VDD})
bdd VDD VSS I=10e-6
.ends
"""


def run_bench(bench, folder, **parts):
    figures, output, status = run_deck(bench_with(f"tb_{bench}", core(**parts)), folder)
    assert not re.search(r"^Error", output, re.MULTILINE), output
    return figures, output, status


def running(level):
    """The benches' running core: VBG above 1.0 V, M1 above 1 uA and A2's output within 0.1 V of VDD."""
    return level["vbg"] > 1.0 and (level["vbg"] - level["va"]) / R4_OHM > 1e-6 and level["a2out"] > VDD - 0.1


def test_op_prints_every_labelled_net(tmp_path):
    levels = {"vbg": 1.21, "va": 1.16, "x": 0.71, "y": 0.72, "gate": 0.55, "a2out": 1.77, "vref": 1.22}
    figures, output, status = run_bench("op", tmp_path, **levels)
    assert status == 0 and set(figures) == OP_FIGURES, output
    assert figures == pytest.approx(dict(levels, idd_ua=10.0), rel=1e-9)


@pytest.mark.parametrize("bench", ["op", "psrr", "noise"])
@pytest.mark.parametrize("node", sorted(LEVELS))
@pytest.mark.parametrize("level, outside", [(-0.501, True), (-0.499, False), (VDD + 0.499, False),
                                            (VDD + 0.501, True)],
                         ids=["0.501 V below", "0.499 V below", "0.499 V above", "0.501 V above"])
def test_node_outside_the_rails_withholds_every_figure(bench, node, level, outside, tmp_path):
    # VA stays put when VBG moves, so that only one node leaves its level
    figures, output, status = run_bench(bench, tmp_path, **{"va": LEVELS["va"], node: level})
    assert status == 0, output
    names = OP_FIGURES if bench == "op" else AC_FIGURES[bench]
    if outside:
        assert RAILS.format(bench=bench) in output
        assert figures == {}, output
        return
    assert RAILS.format(bench=bench) not in output

    # inside the rails the other guard decides
    if bench == "op" or running(dict(LEVELS, **{node: level})):
        assert set(figures) == names, output
    else:
        assert STALLED.format(bench=bench) in output and figures == {}, output


@pytest.mark.parametrize("bench", sorted(AC_FIGURES))
def test_failed_operating_point_withholds_ac_figures(bench, tmp_path):
    standin_core = standin(**FAILING["floating inner node"])
    figures, output, status = run_deck(bench_with(f"tb_{bench}", standin_core), tmp_path)
    assert status != 0 and figures == {}, output
    assert f"{bench}: the operating point failed, so no figure is printed" in output


@pytest.mark.parametrize("bench", sorted(AC_FIGURES))
@pytest.mark.parametrize("point, printed", [
    ({"vbg": 0.999}, False), ({"vbg": 1.001}, True),
    ({"m1_ua": 0.999}, False), ({"m1_ua": 1.001}, True),
    ({"a2out": VDD - 0.101}, False), ({"a2out": VDD - 0.099}, True)],
    ids=["vbg 0.999", "vbg 1.001", "m1 0.999 uA", "m1 1.001 uA", "a2out 0.101 under", "a2out 0.099 under"])
def test_ac_guard_needs_a_running_core(bench, point, printed, tmp_path):
    figures, output, status = run_bench(bench, tmp_path, **point)
    assert status == 0, output
    if printed:
        assert AC_FIGURES[bench] <= set(figures), output
        assert STALLED.format(bench=bench) not in output
    else:
        assert not AC_FIGURES[bench] & set(figures), output
        assert STALLED.format(bench=bench) in output


@pytest.mark.parametrize("bench", sorted(AC_FIGURES))
@pytest.mark.parametrize("vbg, m1_ua", [(1.2, 5.0), (1.25, 2.5)])
def test_ac_guard_reads_m1_current_across_r4(bench, vbg, m1_ua, tmp_path):
    figures, output, _ = run_bench(bench, tmp_path, vbg=vbg, m1_ua=m1_ua)
    reported = re.search(rf"^{bench}: operating point VBG (\S+) V, M1 (\S+) uA", output, re.MULTILINE)
    assert reported, output
    assert float(reported.group(1)) == pytest.approx(vbg, rel=1e-9)
    assert float(reported.group(2)) == pytest.approx(m1_ua, rel=1e-6)
    if bench == "psrr":
        assert figures["psrr_db"] == pytest.approx(60.0, abs=0.01)
        assert figures["psrr_vbg_db"] == pytest.approx(40.0, abs=0.01)


# R4's nominal value in the benches against the kit

R4_VALUE = re.compile(r"^let r4_ohm = (\S+)$", re.MULTILINE)
R4_TEXT = re.compile(r"R4's nominal (\S+) kohm")


def unit_deck(unit, head, volts=0.018):
    """One resistor unit of sizes.py across a source, at about its drop in the core."""
    return (f"* one {unit['model']} unit\n{head}"
            f"xunit a 0 0 sky130_fd_pr__{unit['model']} l={unit['l']} mult=1\n"
            f"vunit a 0 dc {volts}\n.control\nop\nlet unit_ohm = {volts} / -i(vunit)\n"
            'echo "unit_ohm = $&unit_ohm"\n.endc\n.end\n')


@pytest.fixture(scope="module")
def unit_ohm(tmp_path_factory):
    """One unit of the core's resistors at tt and 27 C, in an ngspice run with the kit's models."""
    sizes = load_schematics().sizes
    head = linear_sim.header(linear_sim.Corner("tt", "tt", 1.8, 27), PDK_ROOT)
    figures, output, status = run_deck(unit_deck(sizes.RES_UNIT, head), tmp_path_factory.mktemp("unit"))
    assert status == 0 and "unit_ohm" in figures, output
    return figures["unit_ohm"]


def r4_values():
    """Each nominal value of R4 that a bench writes, in ohm, by bench."""
    found = {}
    for path in sorted(BANDGAP.glob("tb_*.sch")):
        text = path.read_text()
        values = [float(v) for v in R4_VALUE.findall(text)] + [float(v) * 1e3 for v in R4_TEXT.findall(text)]
        if values:
            found[path.stem] = values
    return found


def r4_misses(values, units, unit_ohm, tolerance=0.02):
    expected = units * unit_ohm
    return [f"{bench}: {value:g} ohm" for bench, found in values.items() for value in found
            if abs(value - expected) > tolerance * expected]


def test_r4_of_every_bench_agrees_with_its_units(unit_ohm):
    sizes = load_schematics().sizes
    values = r4_values()
    assert {"tb_psrr", "tb_noise", "tb_tran"} <= set(values), values
    assert r4_misses(values, sizes.R_UNITS["R4"], unit_ohm) == []

    # the stand-ins of the guard tests sit on the benches' own value
    assert {value for found in values.values() for value in found} == {R4_OHM}


def test_r4_check_shows_a_change_of_units(unit_ohm):
    values = r4_values()
    units = load_schematics().sizes.R_UNITS["R4"]
    assert r4_misses(values, units + 1, unit_ohm)
    assert r4_misses(values, units - 1, unit_ohm)


@pytest.mark.parametrize("value, missed", [(1.0195, False), (1.0205, True), (0.9805, False), (0.9795, True)])
def test_r4_check_just_past_two_percent(value, missed):
    assert bool(r4_misses({"tb_x": [3 * 2000.0 * value]}, 3, 2000.0)) == missed


# every bench reads labelled nets only, so that one deck runs on the extracted netlist

DEVICE_READ = re.compile(r"@\w|savecurrents", re.IGNORECASE)


def test_device_read_is_found():
    assert DEVICE_READ.search("let i = @m.xdut.xmir.xm1_1.msky130_fd_pr__pfet_01v8_lvt[id]")
    assert DEVICE_READ.search(".option savecurrents")
    assert not DEVICE_READ.search("let i_m1 = (v(xdut.vbg) - v(xdut.va)) / r4_ohm")


@pytest.mark.parametrize("bench", sorted(path.stem for path in BANDGAP.glob("tb_*.sch")))
def test_bench_reads_no_device(bench):
    text = (BANDGAP / f"{bench}.sch").read_text()
    assert not DEVICE_READ.search(text), f"{bench} reads a device: {DEVICE_READ.search(text).group(0)}"
