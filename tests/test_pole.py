"""The filter pole of design/bandgap/pole.py against AC runs of the rc_filter cell and hand calculations."""

import math
import os
import re
from pathlib import Path

import pytest

from spice import load_script

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
# Well inside 5 %: tc1 taken per corner moves the pole by about 1.9 % at ff_hot, and the
# MiM's width extension by 1.2 to 2 %, so a looser limit would let either error pass.
TOLERANCE = 0.005


pole = load_script("design/bandgap/pole.py")
CORNERS, KIT = pole.corners()


def agrees(computed, measured, tolerance=TOLERANCE):
    return abs(computed - measured) <= tolerance * measured


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pole")
    found = {}

    def run(corner, cell=pole.CELL):
        key = corner, cell
        if key not in found:
            found[key] = pole.ac_pole(corner, folder / f"{cell.parent.name}_{corner}", cell)
        return found[key]
    return run


# computed against AC

@pytest.mark.parametrize("corner", list(CORNERS))
def test_pole_matches_the_ac_run(measured, corner):
    computed = pole.filter_pole(corner).frequency
    ac = measured(corner)
    assert agrees(computed, ac), f"{computed:.1f} Hz computed, {ac:.1f} Hz in the AC run"


@pytest.mark.parametrize("direction", [1, -1])
def test_comparison_fails_just_past_the_limit(measured, direction):
    ac = measured("tt")
    assert agrees(ac * (1 + direction * (TOLERANCE - 0.0001)), ac)
    assert not agrees(ac * (1 + direction * (TOLERANCE + 0.0001)), ac)
    assert not agrees(ac * (1 + direction * 0.051), ac)


# the extracted cell, Magic's wiring from VREF to VSS beside C0

@pytest.mark.parametrize("corner", list(CORNERS))
def test_extracted_pole_matches_the_ac_run(measured, corner):
    computed = pole.filter_pole(corner, cw=pole.wiring()).frequency
    ac = measured(corner, pole.EXTRACTED)
    assert agrees(computed, ac), f"{computed:.1f} Hz computed, {ac:.1f} Hz in the AC run"


def test_extracted_pole_without_the_wiring_fails(measured):
    assert not agrees(pole.filter_pole("tt").frequency, measured("tt", pole.EXTRACTED))


def test_wiring_sums_the_caps_from_vref_to_vss(tmp_path):
    cell = tmp_path / "rc_filter.spice"
    cell.write_text(".subckt rc_filter VBG VREF VSS\n"
                    "X0 VREF VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25\n"
                    "Cw0 VREF VSS 2e-12\n"
                    "Cw1 vss vref 1.5p\n"
                    "Cw2 VREF net_1 3e-13\n"
                    ".ends rc_filter\n")
    assert pole.wiring(cell) == pytest.approx(3.5e-12)
    cell.write_text(".subckt rc_filter VBG VREF VSS\n.ends\n")
    assert pole.wiring(cell) == 0


# failures

@pytest.mark.parametrize("text, error", [
    (".subckt rc_filter VBG VREF VSS\nCw0 VREF VSS 2.8e-12*\n.ends\n", "is not a capacitor"),
    (".subckt rc_filter VBG VREF VSS\nCw0 VREF VSS\n.ends\n", "is not a capacitor"),
    (".subckt other VBG VREF VSS\nCw0 VREF VSS 2e-12\n.ends\n", "holds no rc_filter"),
])
def test_unread_extracted_netlist_fails(tmp_path, text, error):
    cell = tmp_path / "rc_filter.spice"
    cell.write_text(text)
    with pytest.raises(pole.PoleError, match=error):
        pole.wiring(cell)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(pole.PoleError, match="no netlist"):
        pole.wiring(tmp_path / "rc_filter.spice")


def test_unparsed_ac_output_fails():
    with pytest.raises(pole.PoleError, match="no -3 dB frequency"):
        pole.parse_ac("pole = \n")
    with pytest.raises(pole.PoleError):
        pole.parse_ac("Error: measure  f3db  when(WHEN) : out of interval\n")


def test_ac_run_that_stops_with_an_error_fails(tmp_path):
    cell = tmp_path / "rc_filter.spice"
    cell.write_text(".subckt rc_filter vbg vref vss\nxbroken vbg vref no_such_subcircuit\n.ends\n")
    with pytest.raises(pole.PoleError, match="the AC run at tt: exit status"):
        pole.ac_pole("tt", tmp_path / "run", cell=cell)


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(pole.PoleError, match="no netlist"):
        pole.ac_pole("tt", tmp_path, cell=tmp_path / "rc_filter.spice")


def test_missing_model_file_fails(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(pole.PoleError, match="parameters_fet_tt.spice does not exist"):
        pole.filter_pole("tt", pdk_root=tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(pole.PoleError, match="no corner tt_hot"):
        pole.filter_pole("tt_hot")


def test_unknown_kit_fails():
    with pytest.raises(pole.PoleError, match="kit nokit is unknown"):
        pole.filter_pole("tt", kit="nokit")


# corners of the configuration and its include

OWN = """\
[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
"""
LOCKED = """\
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
"""


@pytest.fixture
def config(tmp_path):
    """A configuration and its include, which signoff names from the project's root; here the
    include's path is absolute, so the project's root leaves it where it is."""
    (tmp_path / "limits.toml").write_text(LOCKED)
    path = tmp_path / "bandgap.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n' + OWN)
    return path


def test_corners_of_both_files(config):
    known, kit = pole.corners(config)
    assert list(known) == ["ss_cold_low", "tt"] and kit == "sky130"
    assert (known["ss_cold_low"].vdd, known["ss_cold_low"].res) == (1.62, "low")
    assert pole.filter_pole("ss_cold_low", config=config).rc < pole.filter_pole("tt", config=config).rc


def test_corners_of_the_project_include_the_locked_five():
    assert {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"} <= set(CORNERS) and KIT == "sky130"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("limits.toml", "none.toml"), "none.toml"),
    (lambda text: text.replace("ss_cold_low", "tt"), "corner tt is named twice"),
    (lambda text: text.replace("temp = -40\n", ""), "KeyError('temp')"),
    (lambda text: text + "params = {vddio = 3.0}\n", "corner ss_cold_low sets params")])
def test_corners_that_cannot_be_read_fail(config, change, message):
    config.write_text(change(config.read_text()))
    with pytest.raises(pole.PoleError, match=re.escape(message)):
        pole.filter_pole("tt", config=config)


# Rc in res_high_po, whose head and body are resistors of the sheet form rsh l / w

HIGH_PO = {"model": "res_high_po_1p41", "w": 1.41, "l": 50.0}
CONTINUOUS = Path(PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous")


def sheet(res, name):
    """The sheet resistance of the kit's parameters_res file at corner_factor = 1."""
    text = (CONTINUOUS / f"parameters_res_{res}.spice").read_text()
    base, spread = re.search(rf"^\.param {name} = \{{([\d.]+)\+corner_factor\*(-?[\d.]+)\}}", text,
                             re.MULTILINE).groups()
    return float(base) + float(spread)


@pytest.fixture
def high_po(monkeypatch):
    monkeypatch.setattr(pole.sizes, "RC_UNIT", HIGH_PO)


@pytest.mark.parametrize("corner, res, polycd", [("tt", "nom", 0.0), ("ss_hot", "high", 5.5e-9),
                                                  ("ff_cold", "low", -5.5e-9)])
def test_high_po_pole_by_hand(high_po, corner, res, polycd):
    # the kit's res_high_po: body rsh over (l + 0.247) / weff squares, weff = w - 0.001 +
    # 2e6 x sw_polycd + 2 sw_polycd, with tc1 = 0.514e-3 and tc2 = 1.22e-6 from 30 C; one head
    # of 345.8312 ohm/sq times sw_poly_head_res over 1 / (weff + 0.1558) squares, without
    # coefficients
    body_sheet = sheet(res, "sw_sky130_fd_pr__res_high_po_rs")
    head_factor = sheet(res, "sw_poly_head_res")
    assert (body_sheet, head_factor) == {"nom": (325.0, 1.0), "high": (370.0, 1.125), "low": (277.0, 0.875)}[res]
    temp = CORNERS[corner].temp
    weff = 1.41 - 0.001 + 2e6 * polycd + 2 * polycd
    step = temp - 30
    body = body_sheet * 50.247 / weff * (1 + 0.514e-3 * step + 1.22e-6 * step * step)
    head = 345.8312 * head_factor / (weff + 0.1558)
    rc = pole.sizes.RC_UNITS * (body + head)

    found = pole.filter_pole(corner)
    assert found.rc == pytest.approx(rc, rel=1e-9)
    assert [part.name for part in found.parts] == ["rhead", "rbody"]
    assert found.frequency == pytest.approx(1 / (2 * math.pi * rc * found.c0), rel=1e-9)


def high_po_filter(folder):
    """rc_filter as the schematic writer draws it, with Rc in HIGH_PO units."""
    nodes = ["VBG"] + [f"NRC_{i}" for i in range(1, pole.sizes.RC_UNITS)] + ["VREF"]
    lines = [".subckt rc_filter VBG VREF VSS"]
    lines += [f"XRC_{i} {nodes[i]} {nodes[i - 1]} VSS sky130_fd_pr__{HIGH_PO['model']} L={HIGH_PO['l']:g} mult=1 m=1"
              for i in range(1, pole.sizes.RC_UNITS + 1)]
    lines += [f"XC0_{i} VREF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=1" for i in range(1, pole.sizes.C0_UNITS + 1)]
    cell = folder / "rc_filter.spice"
    cell.write_text("\n".join(lines + [".ends", ""]))
    return cell


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_high_po_pole_matches_the_ac_run(high_po, tmp_path, corner):
    assert pole.sizes.C0_UNIT == {"model": "cap_mim_m3_1", "w": 25.0, "l": 25.0}
    computed = pole.filter_pole(corner).frequency
    ac = pole.ac_pole(corner, tmp_path / "run", high_po_filter(tmp_path))
    assert agrees(computed, ac), f"{computed:.1f} Hz computed, {ac:.1f} Hz in the AC run"


@pytest.mark.parametrize("old, new, message", [
    ("tc2 = {tc2sky130_fd_pr__res_generic_pobody}", "tc2 = {tc2sky130_fd_pr__res_generic_pobody*}",
     "rbody_model.tc2"),
    ("rbody rb r1 rbody_model w = {weff} l = {leff}", "rbody rb r1 rbody_model l = {leff}",
     "resistor rbody has no r= value, nor w= and l="),
    ("tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2", "tc1 = {tc1sky130_fd_pr__res_generic_pobody} dw = 0.1 tc2",
     "model rbody_model sets dw, which the pole code does not read"),
    ("rbody rb r1 rbody_model w = {weff}", "rbody rb r1 rbody_model dtemp = 5 w = {weff}",
     "resistor rbody sets dtemp, which the pole code does not read")])
def test_garbled_kit_model_fails(high_po, tmp_path, old, new, message):
    kit = tmp_path / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    source = CONTINUOUS.parent
    for entry in source.iterdir():
        if entry.name != "continuous":
            (kit / entry.name).symlink_to(entry)
    (kit / "continuous").mkdir()
    for entry in CONTINUOUS.iterdir():
        (kit / "continuous" / entry.name).symlink_to(entry)
    resistors = kit / "continuous" / "models_resistors.spice"
    text = resistors.read_text()
    assert text.count(old) == 1
    resistors.unlink()
    resistors.write_text(text.replace(old, new))
    with pytest.raises(pole.PoleError, match=re.escape(message)):
        pole.filter_pole("ss_hot", pdk_root=tmp_path)
