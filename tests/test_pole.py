"""The filter pole of design/bandgap/pole.py against AC runs of the rc_filter cell."""

import re
from pathlib import Path

import pytest

from spice import load_script

ROOT = Path(__file__).resolve().parents[1]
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

    def run(corner, simulation, cell=pole.CELL):
        key = corner, simulation, cell
        if key not in found:
            found[key] = pole.ac_pole(corner, simulation,
                                      folder / f"{cell.parent.name}_{simulation}_{corner}", cell)
        return found[key]
    return run


# computed against AC, each simulation against its own run

@pytest.mark.parametrize("simulation", list(pole.SIMULATIONS))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_pole_matches_the_ac_run(measured, corner, simulation):
    computed = pole.filter_pole(corner, simulation).frequency
    ac = measured(corner, simulation)
    assert agrees(computed, ac), f"{computed:.1f} Hz computed, {ac:.1f} Hz in the AC run"


@pytest.mark.parametrize("direction", [1, -1])
def test_comparison_fails_just_past_the_limit(measured, direction):
    ac = measured("tt", "signoff")
    assert agrees(ac * (1 + direction * (TOLERANCE - 0.0001)), ac)
    assert not agrees(ac * (1 + direction * (TOLERANCE + 0.0001)), ac)
    assert not agrees(ac * (1 + direction * 0.051), ac)


# the extracted cell, Magic's wiring from VREF to VSS beside C0

@pytest.mark.parametrize("simulation", list(pole.SIMULATIONS))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_extracted_pole_matches_the_ac_run(measured, corner, simulation):
    computed = pole.filter_pole(corner, simulation, cw=pole.wiring()).frequency
    ac = measured(corner, simulation, pole.EXTRACTED)
    assert agrees(computed, ac), f"{computed:.1f} Hz computed, {ac:.1f} Hz in the AC run"


def test_extracted_pole_without_the_wiring_fails(measured):
    assert not agrees(pole.filter_pole("tt", "signoff").frequency,
                      measured("tt", "signoff", pole.EXTRACTED))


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
        pole.ac_pole("tt", "signoff", tmp_path / "run", cell=cell)


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(pole.PoleError, match="no netlist"):
        pole.ac_pole("tt", "signoff", tmp_path, cell=tmp_path / "rc_filter.spice")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(pole.PoleError, match="absent.spice does not exist"):
        pole.filter_pole("tt", "second", copy=tmp_path / "absent.spice")
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(pole.PoleError, match="parameters_fet_tt.spice does not exist"):
        pole.filter_pole("tt", "signoff", pdk_root=tmp_path)


def test_garbled_model_line_fails(tmp_path):
    text = pole.COPY.read_text()
    assert "tc2=2.7e-6" in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("tc2=2.7e-6", "tc2=2.7e-6*", 1))
    with pytest.raises(pole.PoleError, match=re.escape("resbody.tc2")):
        pole.filter_pole("ss_hot", "second", copy=garbled)


def test_unknown_corner_fails():
    with pytest.raises(pole.PoleError, match="no corner tt_hot"):
        pole.filter_pole("tt_hot", "signoff")


def test_unknown_kit_fails():
    with pytest.raises(pole.PoleError, match="kit nokit is unknown"):
        pole.filter_pole("tt", "signoff", kit="nokit")
