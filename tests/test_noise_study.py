"""Tests of design/bandgap/noise_study.py, mostly on raw files and results built by hand."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from spice import load_script, run_deck
from zebkit import linear_sim

ROOT = Path(__file__).resolve().parents[1]
BANDGAP = ROOT / "design" / "bandgap"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
BOLTZMANN = 1.380649e-23
TYPICAL = linear_sim.Corner("tt", "tt", 1.8, 27)
# the group corners of signoff/bandgap.limits.toml and their temperatures
TEMPERATURES = {"ff_hot": 125.0, "ss_cold": -40.0}


study = load_script("design/bandgap/noise_study.py")
branches = load_script("design/bandgap/branches.py")
pole = load_script("design/bandgap/pole.py")


def block_point(root, corner, folder):
    """The block's point at CORNER from make branches' run, on the netlists built under ROOT."""
    cells = (root / "build" / "schematic" / "bandgap.spice").read_text()
    bench = (root / "build" / "bench" / "tb_op.spice").read_text()
    points, errors = branches.measure([corner], bench, cells, PDK_ROOT, folder, jobs=1, timeout=300)
    assert not errors, errors
    return points[corner.name]


def raises(message):
    return pytest.raises(study.StudyError, match=re.escape(message))


def raw_text(vectors):
    """An ASCII raw file as ngspice writes it, one real vector per name."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * noise study test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines += [f" {point}\t{vectors[name][point]!r}" if index == 0 else f"\t{vectors[name][point]!r}"
                  for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def write_raw(path, vectors):
    path.write_text(raw_text(vectors))
    return path


def sizes_of(text):
    names = {}
    exec(text, names)
    return names


# raw files

SPECTRUM = {"frequency": [100.0, 200.0], "v(onoise_spectrum)": [3e-08, 2e-08]}


def test_read_raw(tmp_path):
    vectors = study.read_raw(write_raw(tmp_path / "good.raw", SPECTRUM))
    assert vectors == {"frequency": [100.0, 200.0], "onoise_spectrum": [3e-08, 2e-08]}


@pytest.mark.parametrize("old, new", [
    pytest.param("\t2e-08\n", "\n", id="value_missing"),
    pytest.param("Flags: real", "Flags: complex", id="complex"),
    pytest.param("Variables:\n\t0\tfrequency\tvoltage\n\t1\tv(onoise_spectrum)\tvoltage\n", "",
                 id="no_variables"),
    pytest.param("No. Points: 2\n", "", id="no_points"),
    pytest.param("\t2e-08\n", "\t2e-08x\n", id="value_not_a_number")])
def test_garbled_raw_file_fails(tmp_path, old, new):
    text = raw_text(SPECTRUM)
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new))
    with pytest.raises(study.StudyError):
        study.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        study.read_raw(tmp_path / "none.raw")


# device groups of the block

# noise power of each device (V^2), and its generators, whose powers add up to the device's
DEVICES = {
    "onoise_total.m.xdut.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt": (4e-12, {".1overf": 3e-12, ".id": 1e-12}),
    "onoise_total_q.xdut.xcore.xq2[1].qsky130_fd_pr__pnp_05v5_w0p68l0p68": (1e-12, {"_ic": 1e-12}),
    "onoise_total_q.xdut.xcore.xq2[10].qsky130_fd_pr__pnp_05v5_w0p68l0p68": (1.5e-12, {"_ic": 1.5e-12}),
    "onoise_total_r.xdut.xfilt.xrc_1.x0.rbody": (2e-12, {"_thermal": 1.8e-12, "_1overf": 0.2e-12}),
    "onoise_total_r.xdut.xfilt.xrc_1.x0.rend1": (0.5e-12, {}),
}
GROUP_POWER = {"A1 input quad": 4e-12, "PNPs": 2.5e-12, "Rc": 2.5e-12}


def integrated(scale=1.0):
    """Integrated noise of a few devices, whose powers add up to SCALE times onoise_total's."""
    total = sum(power for power, _ in DEVICES.values())
    vectors = {"v(inoise_total)": [1e-3], "v(onoise_total)": [math.sqrt(total / scale)]}
    for name, (power, generators) in DEVICES.items():
        vectors[f"v({name})"] = [math.sqrt(power)]
        vectors |= {f"v({name}{suffix})": [math.sqrt(part)] for suffix, part in generators.items()}
    return vectors


def test_device_totals_leave_out_generators(tmp_path):
    vectors = study.read_raw(write_raw(tmp_path / "block.integrated.raw", integrated()))
    devices = study.device_totals(vectors, "onoise_total")
    assert sorted(devices) == sorted(name.removeprefix("onoise_total")[1:] for name in DEVICES)


def test_groups(tmp_path):
    vectors = study.read_raw(write_raw(tmp_path / "block.integrated.raw", integrated()))
    power, total = study.groups(vectors)
    assert power == pytest.approx(GROUP_POWER, rel=1e-12)
    assert total == pytest.approx(9e-12, rel=1e-12)


@pytest.mark.parametrize("scale, fails", [
    (1.0009, False), (0.9991, False), (1.0011, True), (0.9989, True), (1.02, True)])
def test_groups_that_miss_the_total_fail(tmp_path, scale, fails):
    vectors = study.read_raw(write_raw(tmp_path / "block.integrated.raw", integrated(scale)))
    if fails:
        with raises("the groups add up to"):
            study.groups(vectors)
    else:
        assert study.groups(vectors)[1] == pytest.approx(9e-12 / scale, rel=1e-12)


def test_device_of_no_group_fails(tmp_path):
    vectors = integrated()
    vectors["v(onoise_total.m.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8)"] = [1e-6]
    with raises("device m.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8 belongs to no group"):
        study.groups(study.read_raw(write_raw(tmp_path / "block.integrated.raw", vectors)))


def built_devices():
    """Instance paths below xdut of every device of the built bandgap netlist but its MIM capacitors."""
    text = (ROOT / "build" / "schematic" / "bandgap.spice").read_text()
    cells = {match.group(1): match.group(2) for match in
             re.finditer(r"^\.subckt (\S+).*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)}
    paths = []
    for line in cells["bandgap"].splitlines():
        if line.startswith("x"):
            instance, cell = line.split()[0], line.split()[-1]
            paths += [f"{instance}.{device.split()[0].lower()}" for device in cells[cell].splitlines()
                      if device.startswith("X") and "cap_mim" not in device]
    return paths


def test_every_device_of_the_block_has_a_group():
    found = {study.group_of(f"m.xdut.{path}.msky130_fd_pr__pfet_01v8") for path in built_devices()}

    # a group without a device means that a renamed device fell into another group
    assert found == {group for _, group in study.GROUPS}


@pytest.mark.parametrize("device, group", [
    ("m.xdut.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt", "A1 input quad"),
    ("m.xdut.xquad.xmlim.msky130_fd_pr__nfet_01v8", "A1 tail"),
    ("m.xdut.xquad.xmt14.msky130_fd_pr__nfet_01v8", "A1 tail"),
    ("m.xdut.xmir.xml2.msky130_fd_pr__pfet_01v8", "A1 load"),
    ("m.xdut.xmir.xml3.msky130_fd_pr__pfet_01v8", "A2 and turn-on"),
    ("m.xdut.xmir.xm1_8.msky130_fd_pr__pfet_01v8", "M1"),
    ("m.xdut.xmir.xm2.msky130_fd_pr__pfet_01v8", "M2 to M4, gate capacitor"),
    ("m.xdut.xmir.xmc_32.msky130_fd_pr__pfet_01v8", "M2 to M4, gate capacitor"),
    ("r.xdut.xres.xr2_112.x0.rbody", "R2"),
    ("r.xdut.xfilt.xrc_7.x0.rend2", "Rc"),
    ("m.xdut.xton.xmr3.msky130_fd_pr__pfet_01v8", "start-up"),
    ("m.xdut.xton.xmpd.msky130_fd_pr__nfet_01v8", "start-up"),
    ("m.xdut.xton.xm10_1.msky130_fd_pr__pfet_01v8", "A2 and turn-on"),
    ("m.xdut.xmir.xmd.msky130_fd_pr__pfet_01v8_lvt", "A2 and turn-on"),
    ("m.xdut.xton.xmk1.msky130_fd_pr__nfet_01v8", "A2 and turn-on")])
def test_group_of(device, group):
    assert study.group_of(device) == group


# A1 alone

@pytest.mark.parametrize("device, group", [
    ("m.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt", "pair"), ("m.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt", "pair"),
    ("m.xml1.msky130_fd_pr__pfet_01v8", "load"), ("m.xml2.msky130_fd_pr__pfet_01v8", "load"),
    ("m.xquad.xmt0.msky130_fd_pr__nfet_01v8", "tail"), ("m.xquad.xmt14.msky130_fd_pr__nfet_01v8", "tail"),
    ("m.xquad.xmlim.msky130_fd_pr__nfet_01v8", "tail")])
def test_a1_group(device, group):
    assert study.a1_group(device) == group


def test_device_outside_a1_fails():
    with raises("device m.xspare.msky130_fd_pr__nfet_01v8 is not part of A1"):
        study.a1_group("m.xspare.msky130_fd_pr__nfet_01v8")


# worst corner

@pytest.mark.parametrize("bench, figure, largest, values, found", [
    ("noise", "vn_uv", True, (30.0, 35.0), (35.0, "ss_cold")),
    ("noise", "vn_uv", True, (35.0, 30.0), (35.0, "ff_hot")),
    ("psrr", "psrr_db", False, (60.0, 55.0), (55.0, "ss_cold")),
    ("psrr", "psrr_db", False, (55.0, 60.0), (55.0, "ff_hot"))])
def test_worst(bench, figure, largest, values, found):
    corners = {corner: {figure: value} for corner, value in zip(("ff_hot", "ss_cold"), values)}
    result = {"figures": {bench: corners}}
    assert study.worst(result, bench, figure, largest) == found


def test_worst_of_a_corner_without_the_figure():
    result = {"figures": {"psrr": {"ff_hot": {"psrr_db": 60.0}, "ss_cold": {"psrr_vbg_db": 58.0}}}}
    assert study.worst(result, "psrr", "psrr_db", False) is None


def test_worst_follows_the_limits(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = linear_sim.read_config("signoff/bandgap.toml")[1]
    limits = {(row.bench, row.figure): row.most is not None for row in rows}
    assert [figure for bench, figure, _ in study.FIGURES if (bench, figure) not in limits] == ["ugf_khz"]
    for bench, figure, largest in study.FIGURES:
        if (bench, figure) in limits:
            assert largest == limits[(bench, figure)], figure


def test_group_corners_are_corners_of_signoff(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = linear_sim.read_config("signoff/bandgap.toml")[0]
    assert {c.name: c.temp for c in corners if c.name in study.GROUP_CORNERS} == TEMPERATURES


# Rc against 4kTR

RC_OHM = {"ff_hot": 430e3, "ss_cold": 520e3}


def thermal(corner):
    return math.sqrt(4 * BOLTZMANN * (TEMPERATURES[corner] + 273.15) * RC_OHM[corner])


def block_result(density=None, frequency=100.0):
    """Group runs and Rc at the group corners, with Rc's noise on 4kTR unless DENSITY gives it."""
    density = density or {}
    return {"groups": {corner: {"frequency": frequency, "rc_density": density.get(corner, thermal(corner))}
                       for corner in TEMPERATURES},
            "rc": dict(RC_OHM)}


def test_hand_check_rows():
    rows = study.hand_check(block_result(), TEMPERATURES)
    assert [corner for corner, *_ in rows] == list(TEMPERATURES)
    for corner, resistance, expected, simulated in rows:
        assert resistance == RC_OHM[corner]
        assert expected == pytest.approx(thermal(corner), rel=1e-9)
        assert simulated == thermal(corner)


@pytest.mark.parametrize("corner, factor, fails", [
    ("ss_cold", 1.049, False), ("ss_cold", 0.951, False),
    ("ss_cold", 1.051, True), ("ss_cold", 0.949, True),
    ("ff_hot", 1.051, True), ("ff_hot", 0.949, True),
    ("ff_hot", 0.05, True)])
def test_check_hand(corner, factor, fails):
    rows = study.hand_check(block_result({corner: factor * thermal(corner)}), TEMPERATURES)
    if fails:
        with raises(f"Rc's noise at {corner} is"):
            study.check_hand(rows)
    else:
        study.check_hand(rows)


def test_block_run_that_does_not_start_at_100_hz_fails():
    with raises("the block's noise starts at 1000.0 Hz, not 100 Hz"):
        study.hand_check(block_result(frequency=1000.0), TEMPERATURES)


def test_raw_file_of_another_plot_fails(tmp_path):
    path = write_raw(tmp_path / "density.raw", SPECTRUM)
    assert study.read_raw(path, study.DENSITY)["frequency"] == [100.0, 200.0]
    with raises("does not hold the plot Integrated Noise"):
        study.read_raw(path, study.INTEGRATED)


def test_noise_gain_by_hand():
    # VT ln(32) at 125 C is 0.11891 V, so 0.6 V over it is 5.0458, plus 1 and 3/28
    units = {"R1": 28, "R2": 112, "R3": 26, "R4": 3}
    thermal_voltage = BOLTZMANN * 398.15 / 1.602176634e-19
    expected = 0.6 / (thermal_voltage * math.log(32)) + 1 + 3 / 28
    assert study.noise_gain(1.2, 0.6, 125.0, units) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(6.153, abs=1e-3)

    # R2/R1 = 2 lowers the PTAT voltage and raises the gain
    assert study.noise_gain(1.2, 0.6, 125.0, dict(units, R1=56)) > expected


def gain_result(ratios, frequency=100.0):
    """Group runs whose quad noise is RATIO times A1 alone's pair noise, with a hand gain of 7."""
    return {"groups": {corner: {"frequency": frequency, "quad_density": ratio * 50e-9}
                       for corner, ratio in ratios.items()},
            "a1": {corner: {"pair_density": {"100.0": 50e-9}, "gain": 7.0} for corner in ratios}}


@pytest.mark.parametrize("ratio, fails", [(7 * 1.149, False), (7 * 0.851, False),
                                          (7 * 1.151, True), (7 * 0.849, True), (3.5, True), (14, True)])
def test_check_gain(ratio, fails):
    rows = study.gain_check(gain_result({"ff_hot": ratio, "ss_cold": 7.0}))
    assert [row[0] for row in rows] == ["ff_hot", "ss_cold"]
    if fails:
        with raises("at ff_hot the quad reaches VREF with"):
            study.check_gain(rows)
    else:
        study.check_gain(rows)


def test_gain_check_takes_the_corner_that_misses():
    # the passing corner first and the missing one second, then the other way round
    for ratios in ({"ff_hot": 7.0, "ss_cold": 9.0}, {"ss_cold": 9.0, "ff_hot": 7.0}):
        with raises("at ss_cold the quad reaches VREF with 9 times"):
            study.check_gain(study.gain_check(gain_result(ratios)))


def test_gain_check_needs_100_hz():
    with raises("the block's noise starts at 1000.0 Hz, not 100 Hz"):
        study.gain_check(gain_result({"ff_hot": 7.0}, frequency=1000.0))


@pytest.mark.parametrize("offset, fails", [(4.9e-3, False), (-4.9e-3, False), (5.1e-3, True), (-5.1e-3, True)])
def test_check_follower(offset, fails):
    if fails:
        with raises("A1 alone sits at"):
            study.check_follower(0.6 + offset, 0.6)
    else:
        study.check_follower(0.6 + offset, 0.6)


@pytest.mark.parametrize("closed, opened, message", [
    (1.001, 1.001, None), (0.999, 0.999, "not a running core"),
    (1.2, 1.2009, None), (1.2, 1.1991, None),
    (1.2, 1.2011, "not at the closed loop's"), (1.2, 1.1989, "not at the closed loop's")])
def test_check_split(closed, opened, message):
    if message:
        with raises(message):
            study.check_split({"vbg_v": closed}, {"vbg_v": opened})
    else:
        study.check_split({"vbg_v": closed}, {"vbg_v": opened})


# decks

FULL_BAND = "noise v(vref) vdd dec 20 100 10meg"
HIGH_BAND = "noise v(vref) vdd dec 20 100k 10meg"


def test_noise_groups_deck():
    bench = (ROOT / "build" / "bench" / "tb_noise.spice").read_text()
    deck = study.noise_groups_deck(bench, "block")
    steps = [f"{FULL_BAND} 1\n", "set filetype=ascii\n", "write block.integrated.raw\n", "setplot noise1\n",
             "write block.density.raw\n", "setplot noise2\n", f"{HIGH_BAND}\n"]
    assert [deck.count(step) for step in steps] == [1] * len(steps)
    assert [deck.index(step) for step in steps] == sorted(deck.index(step) for step in steps)


@pytest.mark.parametrize("runs", [(), (FULL_BAND, FULL_BAND), (HIGH_BAND,)])
def test_bench_without_one_full_band_run_fails(runs):
    bench = "* tb_noise\n.control\nop\n" + "".join(f"{run}\nlet vn_uv = onoise_total * 1e6\n" for run in runs)
    with raises("the noise bench has no single full-band noise run"):
        study.noise_groups_deck(bench + ".endc\n.end\n", "block")


@pytest.fixture(scope="module")
def rc_ohm(tmp_path_factory):
    """Rc of the built netlist at tt."""
    folder = tmp_path_factory.mktemp("rc")
    head = linear_sim.header(TYPICAL, PDK_ROOT)
    deck = study.rc_deck((ROOT / "build" / "schematic" / "rc_filter.spice").read_text(), head)
    figures, output, status = run_deck(deck, folder)
    assert status == 0 and "rc_ohm" in figures, output
    return figures["rc_ohm"]


def test_rc_deck(rc_ohm):
    # make pole's Rc at tt, which its own tests hold to AC runs and to the kit's sheet resistance
    assert rc_ohm == pytest.approx(pole.filter_pole("tt").rc, rel=1e-3)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The noise bench at tt with the study's summary per device, and its figures."""
    folder = tmp_path_factory.mktemp("groups")
    netlist = (ROOT / "build" / "schematic" / "bandgap.spice").read_text()
    (folder / "cells.spice").write_text(netlist)
    bench = study.noise_groups_deck((ROOT / "build" / "bench" / "tb_noise.spice").read_text(), "block")
    head = linear_sim.header(TYPICAL, PDK_ROOT)
    figures, output, status = run_deck(linear_sim.bench_deck(bench, head, "cells.spice", netlist), folder)
    assert status == 0 and "vn_uv" in figures, output
    return folder, figures


def test_block_noise_by_group_at_tt(block):
    # the groups hold every device of the block and add up to its total
    folder, figures = block
    power, total = study.groups(study.read_raw(folder / "block.integrated.raw"))
    assert math.sqrt(total) * 1e6 == pytest.approx(figures["vn_uv"], rel=1e-4)
    assert power["Rc"] > 0 and power["A1 input quad"] > 0


def test_rc_noise_at_tt_is_4ktr(block, rc_ohm):
    # Rc at VREF at 100 Hz, held to 4kTR as the study holds it
    folder, _ = block
    density = study.read_raw(folder / "block.density.raw")
    rc = study.device_totals(density, "onoise")
    rc_density = math.sqrt(sum(value[0] ** 2 for device, value in rc.items() if study.group_of(device) == "Rc"))
    result = {"groups": {"tt": {"frequency": density["frequency"][0], "rc_density": rc_density}},
              "rc": {"tt": rc_ohm}}
    rows = study.hand_check(result, {"tt": TYPICAL.temp})
    assert rows[0][2] == pytest.approx(math.sqrt(4 * BOLTZMANN * (TYPICAL.temp + 273.15) * rc_ohm), rel=1e-9)
    study.check_hand(rows)


def test_a1_deck_at_tt(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, _, _, _ = linear_sim.read_config("signoff/bandgap.toml")
    corner = next(c for c in corners if c.name == "tt")
    point = study.a1_point(block_point(ROOT, corner, tmp_path / "op"), None)

    head = linear_sim.header(corner, PDK_ROOT)
    quad = (ROOT / "build" / "schematic" / "input_quad.spice").read_text()
    sizes = sizes_of((BANDGAP / "sizes.py").read_text())
    folder = tmp_path / "a1"
    figures, output, status = run_deck(study.a1_deck(quad, head, sizes, point), folder)
    assert status == 0 and "gate_v" in figures, output

    # a follower: the gate sits on Y, and the groups add up to the output noise
    assert figures["gate_v"] == pytest.approx(point["y"], abs=5e-3)
    density = study.read_raw(folder / "a1.density.raw")
    assert density["frequency"][0] == 100.0
    power = {}
    for device, value in study.device_totals(density, "onoise").items():
        group = study.a1_group(device)
        power[group] = power.get(group, 0.0) + value[0] ** 2
    assert sorted(power) == ["load", "pair", "tail"]
    assert sum(power.values()) == pytest.approx(density["onoise_spectrum"][0] ** 2, rel=1e-3)


# sizings

def test_sizing_names_are_unique_and_one_is_chosen():
    names = [sizing.name for sizing in study.SIZINGS]
    assert len(names) == len(set(names))
    assert [sizing.name for sizing in study.SIZINGS if sizing.chosen] == ["chosen"]


def test_every_override_names_a_size():
    sizes = sizes_of((BANDGAP / "sizes.py").read_text())
    for sizing in study.SIZINGS:
        assert set(sizing.overrides) <= set(sizes), sizing.name


def test_chosen_sizing_is_the_design():
    sizes = sizes_of((BANDGAP / "sizes.py").read_text())
    chosen = study.SIZINGS_BY_NAME["chosen"]
    assert chosen.ideal_tail_ua is None
    for name, value in chosen.overrides.items():
        assert sizes[name] == value, name


def test_override_of_an_unknown_name_fails(tmp_path):
    sizing = study.Sizing("unknown", "a size that sizes.py lacks", {"RC_LENGTH": 46.0})
    with raises("unknown: sizes.py has no RC_LENGTH"):
        study.prepare(sizing, tmp_path / "unknown")


def test_prepare_writes_every_override(tmp_path, monkeypatch):
    # make is left out here, and the next test builds one sizing in full
    monkeypatch.setattr(study.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 0))
    for sizing in study.SIZINGS:
        study.prepare(sizing, tmp_path / sizing.name)
        sizes = sizes_of((tmp_path / sizing.name / "design" / "bandgap" / "sizes.py").read_text())
        assert {name: sizes[name] for name in sizing.overrides} == sizing.overrides, sizing.name


def netlists(folder):
    """Built cell netlists by name, without the comment lines that name their source paths."""
    return {path.name: [line for line in path.read_text().splitlines() if not line.startswith("**")]
            for path in sorted((folder / "build" / "schematic").glob("*.spice"))}


def test_prepared_chosen_sizing_builds_the_design(tmp_path):
    study.prepare(study.SIZINGS_BY_NAME["chosen"], tmp_path / "chosen")
    sizes = sizes_of((tmp_path / "chosen" / "design" / "bandgap" / "sizes.py").read_text())
    design = sizes_of((BANDGAP / "sizes.py").read_text())
    names = [name for name in design if name.isupper()]
    assert {name: sizes[name] for name in names} == {name: design[name] for name in names}
    assert netlists(tmp_path / "chosen") == netlists(ROOT)


@pytest.fixture(scope="module")
def flat_tail(tmp_path_factory):
    """A copy prepared for chosen_flat_tail, and its branch run at tt as the worker runs it for A1 alone."""
    sizing = study.SIZINGS_BY_NAME["chosen_flat_tail"]
    folder = tmp_path_factory.mktemp("study") / sizing.name
    study.prepare(sizing, folder)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        corners, _, _, _ = linear_sim.read_config("signoff/bandgap.toml")
    corner = next(c for c in corners if c.name == "tt")
    point = block_point(folder, corner, folder.parent / "op")
    return sizing, (folder / "build" / "schematic" / "pmos_mirror.spice").read_text(), point


def test_flat_tail_sizing_draws_an_ideal_source(flat_tail):
    sizing, netlist, point = flat_tail
    assert f"Itail VDD TREF dc {sizing.ideal_tail_ua}u\n" in netlist
    assert re.search(r"^XM2 VDD GATE VDD VDD ", netlist, re.MULTILINE)

    # the ideal source is a VDD branch of its own, and the branches still add up
    assert point.device("xmir.Itail") == pytest.approx(sizing.ideal_tail_ua, rel=1e-6)
    assert branches.check(point) == []


def test_flat_tail_sizing_gives_a1_alone_its_tail_current(flat_tail):
    sizing, _, block = flat_tail
    assert block.device(study.TAIL_REFERENCE) == pytest.approx(0.0, abs=1e-3)
    point = study.a1_point(block, sizing.ideal_tail_ua)
    assert point["i_tailref_ua"] == sizing.ideal_tail_ua


def test_drawn_tail_reference_feeds_a1_alone():
    block = branches.Point("tt", {"y": 0.75}, {"xmir.XM2": 0.9, "xmir.XM1_1": 2.0})
    point = study.a1_point(block, None)
    assert point == {"y": 0.75, "i_tailref_ua": 0.9}


def test_unknown_sizing_fails(capsys):
    assert study.main(["no_such_sizing"]) == 1
    assert "error: no sizing no_such_sizing" in capsys.readouterr().err


# one run of the study

def test_run_deck_gives_the_printed_figures(tmp_path):
    deck = "* one resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"found = 42\"\n.endc\n.end\n"
    assert study.run_deck(tmp_path, deck, 60) == {"found": [42.0]}


def test_run_deck_that_stops_with_an_error_fails(tmp_path):
    with raises(f"{tmp_path}: exit status 1"):
        study.run_deck(tmp_path, "* stops\nV1 a 0 1\nR1 a 0 1k\n.control\nquit 1\n.endc\n.end\n", 60)


def test_run_deck_with_an_error_line_fails(tmp_path):
    deck = "* error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"Error: planted\"\n.endc\n.end\n"
    with pytest.raises(study.StudyError, match="planted"):
        study.run_deck(tmp_path, deck, 60)
