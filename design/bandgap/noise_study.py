"""Noise study of the bandgap: A1, the core current and the filter against the supply current.

Each sizing is a set of overrides of sizes.py. For each one the script copies the
project into its own folder, writes the overrides into the copy's sizes.py, rebuilds
the schematics and bench netlists there with make, and runs the benches tc, psrr,
noise and loop at the five corners with the kit's models in decks built as signoff
builds them. It also splits the block's noise by device group at ff_hot and
ss_cold, runs A1 alone as a unity-gain follower, and checks the thermal noise of Rc
against 4kTR. doc/noise_study_tables.rst is written from the results.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/bandgap.toml"
PARTS = ("design", "zebkit", "signoff", "Makefile")
BENCHES = ("tc", "psrr", "noise", "loop")
GROUP_CORNERS = ("ff_hot", "ss_cold")
DENSITY = "Noise Spectral Density Curves"
INTEGRATED = "Integrated Noise"
A1_FREQUENCIES = (100.0, 10e3)
# the corner where the filter gives least at 10 kHz
SPLIT_CORNER = "ff_hot"
# M2, whose VDD branch feeds A1's tail mirror
TAIL_REFERENCE = "xmir.XM2"
# the benches' guard for a running core, and how far the open loop may move VBG
RUNNING_VBG = 1.0
SPLIT_TOLERANCE = 1e-3
FOLLOWER_TOLERANCE = 5e-3
SPLIT_ROWS = (
    ("M1's output conductance gds (uS)", "gds_m1_us"),
    ("M1's transconductance gm (uS)", "gm_m1_us"),
    ("gds / gm, the gate excess that cancels gds (ppm)", "required_ppm"),
    ("Gate excess in the closed loop, mag(v(gate) / v(vdd)) - 1 (ppm)", "gate_excess_ppm"),
    ("Open loop, gates exactly on VDD, -20 log10 of VBG / VDD (dB)", "open_db"),
    ("Loop, 20 log10 of mag(1 + T) (dB)", "loop_10k_db"),
    ("Open loop and loop together (dB)", "product_db"),
    ("Closed loop at VBG (dB)", "closed_db"),
    ("Filter, -20 log10 of VREF / VBG (dB)", "filter_db"),
    ("PSRR at VREF (dB)", "psrr_db"),
)
# Rc's noise at VREF at 100 Hz, far below the filter pole, against 4kTR
HAND_CHECK_TOLERANCE = 0.05
# The quad's noise in the block against A1 alone times G + 1 + R4/R1. The hand gain
# leaves out the change of VEB with the branch currents, about 10 % low.
GAIN_TOLERANCE = 0.15
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# figures of the tables: (bench, figure, worst is the largest)
FIGURES = (("noise", "vn_uv", True), ("noise", "vn_hf_uv", True), ("psrr", "psrr_db", False),
           ("tc", "idd_max_ua", True), ("tc", "tc_ppm", True), ("loop", "pm_deg", False),
           ("loop", "ugf_khz", False))

GROUPS = (
    (r"xquad\.xm[ab]\d", "A1 input quad"),
    (r"xmir\.xml[12]\.", "A1 load"),
    (r"xquad\.xm(t\d|lim)", "A1 tail"),
    (r"xmir\.xm1_", "M1"),
    (r"xmir\.x(m[234]|mc_)", "M2 to M4, gate capacitor"),
    (r"xres\.xr1_", "R1"),
    (r"xres\.xr2_", "R2"),
    (r"xres\.xr3_", "R3"),
    (r"xres\.xr4_", "R4"),
    (r"xcore\.", "PNPs"),
    (r"xfilt\.xrc_", "Rc"),
    (r"xton\.xm(r\d|s\d|pd)", "start-up"),
    (r"xton\.", "A2 and turn-on"),
    (r"xmir\.x(ml[34]|md)\.", "A2 and turn-on"),
)


@dataclass
class Sizing:
    name: str
    about: str
    changes: dict = field(default_factory=dict)
    # A1's tail reference from an ideal source (uA, the same at every temperature), a
    # lever that has no drawn circuit
    ideal_tail_ua: float = None
    chosen: bool = False

    @property
    def overrides(self):
        return dict(ISSUE6, **self.changes)


def unit(w, l):
    return {"w": w, "l": l}


# the sizes of the transistor-level schematic before this study, which every sizing starts from
ISSUE6 = {"MIRROR_UNIT": unit(20.0, 4.0), "QUARTER_UNIT": unit(5.0, 4.0), "TAIL_REFERENCE": unit(20.0, 4.0),
          "A1_TAIL_UNITS": 4, "A1_LOAD": unit(20.0, 8.0), "A1_INPUT": unit(40.0, 8.0), "RC_UNITS": 6,
          "R_UNITS": {"R1": 28, "R2": 112, "R3": 26, "R4": 3},
          "RES_UNIT": {"model": "res_high_po_1p41", "w": 1.41, "l": 7.5}, "M1_UNITS": 8}
MIRROR16 = {"MIRROR_UNIT": unit(20.0, 16.0), "QUARTER_UNIT": unit(5.0, 16.0), "TAIL_REFERENCE": unit(20.0, 16.0)}
HALF_REFERENCE = dict(MIRROR16, TAIL_REFERENCE=unit(10.0, 16.0), A1_TAIL_UNITS=14)
CHOSEN = dict(HALF_REFERENCE, A1_LOAD=unit(35.0, 8.0), A1_INPUT=unit(60.0, 8.0), RC_UNITS=8)

SIZINGS = [
    Sizing("issue6", "sizes before this study"),
    Sizing("mirror8", "mirror units 20/8", {"MIRROR_UNIT": unit(20.0, 8.0), "QUARTER_UNIT": unit(5.0, 8.0),
                                            "TAIL_REFERENCE": unit(20.0, 8.0)}),
    Sizing("mirror16", "mirror units 20/16, so that M1 runs near the current density of A1's load", MIRROR16),
    Sizing("core125", "core current 1.25 times (core resistor units 6 um long)",
           {"RES_UNIT": {"model": "res_high_po_1p41", "w": 1.41, "l": 6.0}}),
    Sizing("tail6", "A1 tail mirror 1 : 6", {"A1_TAIL_UNITS": 6}),
    Sizing("m16_tail6", "mirror16 with A1 tail 1 : 6", dict(MIRROR16, A1_TAIL_UNITS=6)),
    Sizing("m16_tail6_load30", "mirror16, tail 1 : 6, load 30/8",
           dict(MIRROR16, A1_TAIL_UNITS=6, A1_LOAD=unit(30.0, 8.0))),
    Sizing("m16_tail7_load35", "mirror16, tail 1 : 7, load 35/8",
           dict(MIRROR16, A1_TAIL_UNITS=7, A1_LOAD=unit(35.0, 8.0))),
    Sizing("m16_tail6_in80", "mirror16, tail 1 : 6, load 30/8, input 80/8",
           dict(MIRROR16, A1_TAIL_UNITS=6, A1_LOAD=unit(30.0, 8.0), A1_INPUT=unit(80.0, 8.0))),
    Sizing("half_ref", "mirror16, M2 10/16, tail 1 : 14, load 35/8, input 80/8",
           dict(HALF_REFERENCE, A1_LOAD=unit(35.0, 8.0), A1_INPUT=unit(80.0, 8.0))),
    Sizing("half_ref_tail16", "half_ref with tail 1 : 16 and load 40/8",
           dict(HALF_REFERENCE, A1_TAIL_UNITS=16, A1_LOAD=unit(40.0, 8.0), A1_INPUT=unit(80.0, 8.0))),
    Sizing("half_ref_rc7", "half_ref with Rc of 7 units",
           dict(HALF_REFERENCE, A1_LOAD=unit(35.0, 8.0), A1_INPUT=unit(80.0, 8.0), RC_UNITS=7)),
    Sizing("half_ref_rc7_load28", "half_ref_rc7 with load 28/8",
           dict(HALF_REFERENCE, A1_LOAD=unit(28.0, 8.0), A1_INPUT=unit(80.0, 8.0), RC_UNITS=7)),
    Sizing("chosen", "half_ref with input 60/8 and Rc of 8 units", CHOSEN, chosen=True),
    Sizing("chosen_load16", "chosen with load 35/16", dict(CHOSEN, A1_LOAD=unit(35.0, 16.0))),
    Sizing("chosen_r2r1_2", "chosen with R2/R1 = 2 (R1 to R4 of 32, 64, 12 and 3 units)",
           dict(CHOSEN, R_UNITS={"R1": 32, "R2": 64, "R3": 12, "R4": 3})),
    # 0.875 uA is M2's current in the chosen sizing at ff_hot, so that corner keeps its tail
    Sizing("chosen_flat_tail", "chosen with A1's tail reference from an ideal source of 0.875 uA, flat in "
           "temperature and process", CHOSEN, ideal_tail_ua=0.875),
]


class StudyError(RuntimeError):
    pass


# raw files

def read_raw(path, plot=None):
    """Vectors of an ASCII ngspice raw file, real values only, by name."""
    text = Path(path).read_text()
    head, _, values = text.partition("Values:")
    if plot and not re.search(rf"^Plotname: {plot}$", head, re.MULTILINE):
        raise StudyError(f"{path} does not hold the plot {plot}")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name)
             for name in re.findall(r"^\t\d+\t(\S+)\t\S+", head, re.MULTILINE)]
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    if not names or not points or "Flags: real" not in head:
        raise StudyError(f"{path} is not a real ASCII raw file")
    points = int(points.group(1))
    tokens = values.split()
    if len(tokens) != points * (len(names) + 1):
        raise StudyError(f"{path} holds {len(tokens)} numbers, not {points * (len(names) + 1)}")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * (len(names) + 1) + 1:(point + 1) * (len(names) + 1)]
        for name, value in zip(names, row):
            try:
                vectors[name].append(float(value))
            except ValueError:
                raise StudyError(f"{path}: {name} holds {value!r}, not a number") from None
    return vectors


def device_totals(vectors, prefix):
    """Per device, the vector under PREFIX.device, without the generators below it."""
    found = {name[len(prefix) + 1:]: value for name, value in vectors.items()
             if name.startswith(prefix) and len(name) > len(prefix)
             and name[len(prefix) + 1:] not in ("spectrum", "total")}
    devices = {}
    for name, value in found.items():
        if not any(name.startswith(other) and name[len(other)] in "._"
                   for other in found if len(other) < len(name)):
            devices[name] = value
    return devices


def group_of(device):
    path = device.split(".", 2)[-1] if device.count(".") >= 2 else device
    path = path.removeprefix("xdut.")
    for pattern, group in GROUPS:
        if re.match(pattern, path):
            return group
    raise StudyError(f"device {device} belongs to no group")


def groups(vectors):
    """Integrated output noise power by device group, and the total, in V^2."""
    total = vectors["onoise_total"][0] ** 2
    power = {}
    for device, value in device_totals(vectors, "onoise_total").items():
        group = group_of(device)
        power[group] = power.get(group, 0.0) + value[0] ** 2
    if not math.isclose(sum(power.values()), total, rel_tol=1e-3):
        raise StudyError(f"the groups add up to {sum(power.values()):.4g} V^2, not {total:.4g}")
    return power, total


def a1_group(device):
    if re.search(r"\.xquad\.xm[ab]\d", device):
        return "pair"
    if re.search(r"\.xml\d", device):
        return "load"
    if re.search(r"\.xquad\.xm(t\d|lim)", device):
        return "tail"
    raise StudyError(f"device {device} is not part of A1")


# decks

def noise_groups_deck(bench_text, raw_name):
    """The noise bench with its full-band run summed per device and written to a raw file."""
    full = "noise v(vref) vdd dec 20 100 10meg"
    if bench_text.count(full) != 1:
        raise StudyError("the noise bench has no single full-band noise run")
    summary = (f"{full} 1\n  let vn_uv = onoise_total * 1e6\n  set filetype=ascii\n"
               f"  write {raw_name}.integrated.raw\n  setplot noise1\n  write {raw_name}.density.raw\n"
               "  setplot noise2")
    return bench_text.replace(full, summary)


def rc_deck(netlist_text, header_text):
    """Rc alone at DC: 1 V across it gives its resistance."""
    return (f"* resistance of Rc\n{header_text}{netlist_text}\n"
            "xfilt VBG VREF 0 rc_filter\nVbg VBG 0 dc 1\nVref VREF 0 dc 0\n"
            ".control\nop\nlet rc_ohm = -1 / i(vbg)\necho \"rc_ohm = $&rc_ohm\"\n.endc\n.end\n")


def check_follower(gate_v, y):
    """A1 alone must follow its input, or its noise is not A1's input noise."""
    if abs(gate_v - y) > FOLLOWER_TOLERANCE:
        raise StudyError(f"A1 alone sits at {gate_v:.4f} V, not on its input at {y:.4f} V")


def check_split(closed, opened):
    """Both halves of the PSRR split must sit at one running core."""
    if closed["vbg_v"] <= RUNNING_VBG:
        raise StudyError(f"the closed loop sits at VBG {closed['vbg_v']:.4f} V, not a running core")
    if abs(opened["vbg_v"] - closed["vbg_v"]) > SPLIT_TOLERANCE:
        raise StudyError(f"the open loop sits at VBG {opened['vbg_v']:.4f} V, "
                         f"not at the closed loop's {closed['vbg_v']:.4f} V")


def a1_point(point, ideal_tail_ua):
    """Input level and tail reference of the follower, from the block's point of make branches."""
    # an ideal tail reference leaves M2 without current, so the follower takes the source's
    tail = point.device(TAIL_REFERENCE) if ideal_tail_ua is None else ideal_tail_ua
    return {"y": point.figures["y"], "i_tailref_ua": tail}


def a1_deck(netlist_text, header_text, sizes, point):
    """A1 alone as a unity-gain follower: X tied to its output, Y at the core's input level."""
    load = sizes["A1_LOAD"]
    devices = "\n".join(
        f"XML{i} {drain} LD VDD VDD sky130_fd_pr__pfet_01v8_lvt L={load['l']} W={load['w']} nf=1 "
        f"ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' "
        f"nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1" for i, drain in ((1, "LD"), (2, "GATE")))
    return (f"* A1 alone, unity-gain follower\n{header_text}{netlist_text}\n"
            f"xquad GATE Y LD GATE TREF TAIL VDD 0 input_quad\n{devices}\n"
            f"Vdd VDD 0 dc {{vdd}}\nVy Y 0 dc {point['y']:.6g} ac 1\n"
            f"Itref VDD TREF dc {point['i_tailref_ua'] * 1e-6:.6g}\n"
            ".control\nop\nlet gate_v = v(gate)\necho \"gate_v = $&gate_v\"\n"
            "noise v(gate) vy dec 20 100 1meg 1\nset filetype=ascii\nsetplot noise1\n"
            "write a1.density.raw\n.endc\n.end\n")


def closed_split_deck(netlist_text, header_text, m1_units):
    """The closed loop at 10 kHz: VDD to VBG, the filter, and M1's output conductance."""
    gds, gm = (" + ".join(f"(@m.xdut.xmir.xm1_{i}.msky130_fd_pr__pfet_01v8_lvt[{p}])" for i in range(1, m1_units + 1))
               for p in ("gds", "gm"))
    return (f"* PSRR split, closed loop\n{header_text}{netlist_text}\n"
            "xdut VDD 0 VREF bandgap\nVdd VDD 0 dc {vdd} ac 1\nCl VREF 0 1p\n"
            ".nodeset v(xdut.vbg)=1.2 v(vref)=1.2\n.control\noptran 1 1 1 0 10u 0\nop\n"
            f"let gate_v = v(xdut.gate)\nlet vbg_v = v(xdut.vbg)\nlet gds_m1_us = ({gds}) * 1e6\n"
            f"let gm_m1_us = ({gm}) * 1e6\necho \"gm_m1_us = $&gm_m1_us\"\n"
            "echo \"gate_v = $&gate_v\"\necho \"vbg_v = $&vbg_v\"\necho \"gds_m1_us = $&gds_m1_us\"\n"
            "ac lin 1 10k 10k\nlet closed_db = -db(v(xdut.vbg))\nlet filter_db = -db(v(vref) / v(xdut.vbg))\n"
            "let psrr_db = -db(v(vref))\nlet gate_excess_ppm = (mag(v(xdut.gate)) - 1) * 1e6\n"
            "echo \"gate_excess_ppm = $&gate_excess_ppm\"\n"
            "echo \"closed_db = $&closed_db\"\necho \"filter_db = $&filter_db\"\necho \"psrr_db = $&psrr_db\"\n"
            ".endc\n.end\n")


def open_split_deck(split_text, header_text, gate_v):
    """The loop broken at the mirror gates, which follow VDD exactly at their closed-loop bias."""
    return (f"* PSRR split, mirror gates on VDD\n{header_text}{split_text}\n"
            "xdut VDD 0 VREF GATE GATE_B bandgap_split\nVdd VDD 0 dc {vdd} ac 1\n"
            f"Vg VDD GATE_B dc {{vdd - {gate_v:.9g}}}\nCl VREF 0 1p\n"
            ".nodeset v(xdut.vbg)=1.2 v(vref)=1.2\n.control\noptran 1 1 1 0 10u 0\nop\n"
            "let vbg_v = v(xdut.vbg)\necho \"vbg_v = $&vbg_v\"\n"
            "ac lin 1 10k 10k\nlet open_db = -db(v(xdut.vbg))\necho \"open_db = $&open_db\"\n"
            ".endc\n.end\n")


# one sizing, run inside its own copy of the project

def run_deck(folder, deck, timeout):
    from zebkit.linear_sim import SimError, parse_figures, run_ngspice

    try:
        return parse_figures(run_ngspice(folder, deck, timeout))
    except SimError as error:
        raise StudyError(f"{folder}: {error}") from None


def worker(name, jobs, timeout):
    sys.path.insert(0, str(Path.cwd()))
    sys.path.insert(0, str(Path.cwd() / "design" / "bandgap"))
    from zebkit import linear_sim as sim
    import branches

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    corners, _, benches, library = sim.read_config(CONFIG)
    corner = {c.name: c for c in corners}
    sizes = {}
    exec(Path("design/bandgap/sizes.py").read_text(), sizes)
    out = Path("runs")
    result = {"figures": {}, "groups": {}, "a1": {}, "rc": {}, "split": {}}

    # every bench at every corner
    runs = [sim.Run(bench, c) for bench in BENCHES for c in corners]

    def bench_run(run):
        return sim.execute(run, benches, library, pdk_root, out, timeout)

    # the block's noise by device group, the A1 follower and Rc's resistance
    netlist = Path(library["schematic"].format(cell="bandgap")).read_text()
    quad = Path(library["schematic"].format(cell="input_quad")).read_text()
    filter_text = Path(library["schematic"].format(cell="rc_filter")).read_text()
    noise_text = Path(benches["noise"]["deck"]).read_text()

    # the block's operating point at the group corners, for A1 alone
    points = {}

    def extra_run(item):
        kind, corner_name = item
        c = corner[corner_name]
        head = sim.header(c, pdk_root, 0, library.get("kit", "sky130"))
        folder = out / kind / corner_name
        if kind == "groups":
            deck = sim.bench_deck(noise_groups_deck(noise_text, "block"), head, "cells.spice", netlist)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(netlist)
            figures = run_deck(folder, deck, timeout)
            if "vn_uv" not in figures:
                raise StudyError(f"{folder}: the noise bench printed no figure")
            power, total = groups(read_raw(folder / "block.integrated.raw", INTEGRATED))
            density = read_raw(folder / "block.density.raw", DENSITY)
            devices = device_totals(density, "onoise")
            rc_density = math.sqrt(sum(v[0] ** 2 for d, v in devices.items() if group_of(d) == "Rc"))
            quad_density = math.sqrt(sum(v[0] ** 2 for d, v in devices.items()
                                         if group_of(d) == "A1 input quad"))
            return kind, corner_name, {"power": power, "total": total, "frequency": density["frequency"][0],
                                       "rc_density": rc_density, "quad_density": quad_density}
        if kind == "split":
            from zebkit.loop import LoopError, split_netlist

            closed = run_deck(folder / "closed", closed_split_deck(netlist, head, sizes["M1_UNITS"]), timeout)
            try:
                split_text, _ = split_netlist(netlist, "bandgap", "GATE")
            except LoopError as error:
                raise StudyError(str(error)) from None
            opened = run_deck(folder / "open", open_split_deck(split_text, head, closed["gate_v"][0]), timeout)
            check_split({k: v[0] for k, v in closed.items()}, {k: v[0] for k, v in opened.items()})
            entry = {k: v[0] for k, v in closed.items()}
            entry["open_db"] = opened["open_db"][0]
            return kind, corner_name, entry
        if kind == "rc":
            figures = run_deck(folder, rc_deck(filter_text, head), timeout)
            return kind, corner_name, figures["rc_ohm"][0]
        op = points[corner_name]
        point = a1_point(op, SIZINGS_BY_NAME[name].ideal_tail_ua)
        figures = run_deck(folder, a1_deck(quad, head, sizes, point), timeout)
        check_follower(figures["gate_v"][0], point["y"])
        density = read_raw(folder / "a1.density.raw", DENSITY)
        frequencies = density["frequency"]
        entry = {"gate_v": figures["gate_v"][0], "density": {}, "shares": {},
                 "gain": noise_gain(op.figures["vbg"], op.figures["x"], corner[corner_name].temp,
                                    sizes["R_UNITS"])}
        for wanted in A1_FREQUENCIES:
            index = min(range(len(frequencies)), key=lambda i: abs(math.log(frequencies[i] / wanted)))
            total = density["onoise_spectrum"][index] ** 2
            entry["density"][str(wanted)] = math.sqrt(total)
            power = {}
            for device, value in device_totals(density, "onoise").items():
                group = a1_group(device)
                power[group] = power.get(group, 0.0) + value[index] ** 2
            if not math.isclose(sum(power.values()), total, rel_tol=1e-3):
                raise StudyError(f"{folder}: A1's groups do not add up to its noise")
            entry["shares"][str(wanted)] = {g: p / total for g, p in power.items()}
            entry.setdefault("pair_density", {})[str(wanted)] = math.sqrt(power.get("pair", 0.0))
        return kind, corner_name, entry

    def point_run(corner_name):
        try:
            found, errors = branches.measure([corner[corner_name]], op_text, netlist, pdk_root,
                                             out / "op_point", 1, timeout)
        except branches.BranchError as error:
            errors = [str(error)]
        if errors:
            raise StudyError(f"op at {corner_name}: {errors[0]}")
        return found[corner_name]

    op_text = Path(benches["op"]["deck"]).read_text()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(bench_run, runs))
        points.update({point.corner: point for point in pool.map(point_run, GROUP_CORNERS)})
        extras = [(kind, n) for kind in ("groups", "rc", "a1") for n in GROUP_CORNERS]
        extras.append(("split", SPLIT_CORNER))
        extra = list(pool.map(extra_run, extras))
        done = list(done)

    for run in done:
        if run.error:
            raise StudyError(f"{run.bench} at {run.corner.name}: {run.error}")
        figures = result["figures"].setdefault(run.bench, {})
        figures[run.corner.name] = {k: v[-1] for k, v in run.figures.items()}
    for kind, corner_name, value in extra:
        result[kind][corner_name] = value
    result["sizes"] = {k: v for k, v in sizes.items() if k.isupper()}
    return result


# the study

def prepare(sizing, folder):
    """A copy of the project with the sizing's overrides, its netlists built."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for part in PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / part)
    sizes = folder / "design/bandgap/sizes.py"
    text = sizes.read_text()
    unknown = [k for k in sizing.overrides if not re.search(rf"^{k} = ", text, re.MULTILINE)]
    if unknown:
        raise StudyError(f"{sizing.name}: sizes.py has no {unknown[0]}")
    lines = [f"\n# overrides of the noise study, sizing {sizing.name}"]
    lines += [f"{k} = {v!r}" for k, v in sizing.overrides.items()]
    sizes.write_text(text + "\n".join(lines) + "\n")

    done = subprocess.run(["make", "drawn", "PYTHON=python3"], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise StudyError(f"{sizing.name}: make drawn failed\n{done.stdout}{done.stderr}")
    if sizing.ideal_tail_ua is not None:
        ideal_tail(folder / "design/bandgap/pmos_mirror.sch", sizing.ideal_tail_ua)
    done = subprocess.run(["make", "schematics", "benches", "PYTHON=python3"], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode:
        raise StudyError(f"{sizing.name}: make failed\n{done.stdout}{done.stderr}")


def ideal_tail(schematic, current_ua):
    """Feed A1's tail reference from an ideal source, with M2's drain moved onto VDD."""
    text = schematic.read_text()
    drain = "{name=l_M2_D sig_type=std_logic lab=TREF}"
    if text.count(drain) != 1:
        raise StudyError("pmos_mirror.sch no longer draws M2's drain on TREF")
    text = text.replace(drain, "{name=l_M2_D sig_type=std_logic lab=VDD}")
    text += (f"C {{isource.sym}} -400 0 0 0 {{name=Itail value=\"dc {current_ua}u\"}}\n"
             "C {lab_pin.sym} -400 -30 0 0 {name=l_Itail_P sig_type=std_logic lab=VDD}\n"
             "C {lab_pin.sym} -400 30 0 0 {name=l_Itail_M sig_type=std_logic lab=TREF}\n")
    schematic.write_text(text)


def run_sizing(sizing, base, jobs, timeout):
    """The sizing's results, or its error where its netlists or runs fail."""
    folder = base / sizing.name
    try:
        prepare(sizing, folder)
        done = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--worker", sizing.name,
                               "--jobs", str(jobs), "--timeout", str(timeout)],
                              cwd=folder, capture_output=True, text=True)
        if done.returncode:
            lines = (done.stdout + done.stderr).strip().splitlines()
            raise StudyError(lines[-1].removeprefix("error: ") if lines else "the worker failed silently")
        result = json.loads((folder / "result.json").read_text())
    except StudyError as error:
        result = {"error": str(error)}
    result["about"] = sizing.about
    return result


def worst(result, bench, figure, largest):
    """(value, corner) of the worst corner; None where a corner prints no such figure."""
    values = [(f[figure], corner) for corner, f in result["figures"][bench].items() if figure in f]
    if len(values) != len(result["figures"][bench]):
        return None
    return (max if largest else min)(values)


def hand_check(result, corners):
    """Rc's noise density at VREF at 100 Hz against sqrt(4kTR) of its DC resistance, per corner."""
    rows = []
    for corner_name, entry in result["groups"].items():
        if entry["frequency"] != 100.0:
            raise StudyError(f"the block's noise starts at {entry['frequency']} Hz, not 100 Hz")
        resistance = result["rc"][corner_name]
        expected = math.sqrt(4 * BOLTZMANN * (corners[corner_name] + KELVIN) * resistance)
        rows.append((corner_name, resistance, expected, entry["rc_density"]))
    return rows


def noise_gain(vbg, x, temp, units):
    """G + 1 + R4/R1, the gain from a source at A1's input to VBG, by hand from the operating point."""
    thermal = BOLTZMANN * (temp + KELVIN) / CHARGE
    ptat = thermal * math.log(8 * units["R2"] / units["R1"])
    return (vbg - x) / ptat + 1 + units["R4"] / units["R1"]


def gain_check(result):
    """The quad's noise at VREF over A1 alone's pair noise at 100 Hz, against the hand gain, per corner."""
    rows = []
    for corner_name, entry in result["groups"].items():
        a1 = result["a1"][corner_name]
        if entry["frequency"] != 100.0:
            raise StudyError(f"the block's noise starts at {entry['frequency']} Hz, not 100 Hz")
        rows.append((corner_name, entry["quad_density"], a1["pair_density"]["100.0"], a1["gain"]))
    return rows


def check_gain(rows):
    for corner, block, alone, gain in rows:
        if abs(block / alone / gain - 1) > GAIN_TOLERANCE:
            raise StudyError(f"at {corner} the quad reaches VREF with {block / alone:.3g} times A1 alone's "
                             f"pair noise, where G + 1 + R4/R1 gives {gain:.3g}")


def check_hand(rows):
    """Rc's noise must give 4kTR within the tolerance at every corner."""
    for corner, _, expected, simulated in rows:
        if abs(simulated / expected - 1) > HAND_CHECK_TOLERANCE:
            raise StudyError(f"Rc's noise at {corner} is {simulated:.4g} V/rtHz, "
                             f"where 4kTR gives {expected:.4g}")


def number(value, digits=3):
    return "n/a" if value is None else f"{value:.{digits}g}"


def rst_table(caption, headings, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def tables(results, revision):
    """The study's tables as reStructuredText."""
    source = f" of {revision}" if revision else ""
    text = [".. Written by design/bandgap/noise_study.py from the runs named in each caption; do not edit.", ""]

    headings = ["Sizing"] + [f"{figure} (worst corner)" for _, figure, _ in FIGURES]
    rows = []
    for name, result in results.items():
        if "error" in result:
            rows.append([name, f"no figures: {result['error']}"] + [""] * (len(FIGURES) - 1))
            continue
        cells = []
        for bench, figure, largest in FIGURES:
            found = worst(result, bench, figure, largest)
            cells.append("a corner prints none" if found is None else f"{number(found[0])} ({found[1]})")
        rows.append([name] + cells)
    text += rst_table(f"Worst corner of each sizing, study run{source}", headings, rows)

    group_names = list(dict.fromkeys(group for _, group in GROUPS))
    for name, result in results.items():
        if "error" in result or not SIZINGS_BY_NAME[name].chosen and name != "issue6":
            continue
        headings = ["Group"] + list(GROUP_CORNERS)
        rows = []
        for group in group_names + ["total"]:
            cells = []
            for corner in GROUP_CORNERS:
                entry = result["groups"][corner]
                if group == "total":
                    cells.append(f"{math.sqrt(entry['total']) * 1e6:.1f} uV")
                else:
                    cells.append(f"{100 * entry['power'].get(group, 0.0) / entry['total']:.1f} %")
            rows.append([group] + cells)
        text += rst_table(f"Share of the noise power from 100 Hz to 10 MHz by device group, sizing {name}, "
                          f"study run{source}", headings, rows)

        headings = ["Corner", "Gate (V)"] + [
            f"{label} at {frequency:g} Hz" for frequency in A1_FREQUENCIES
            for label in ("nV/rtHz", "pair", "load", "tail")]
        rows = []
        for corner in GROUP_CORNERS:
            entry = result["a1"][corner]
            cells = [f"{entry['gate_v']:.3f}"]
            for frequency in A1_FREQUENCIES:
                shares = entry["shares"][str(frequency)]
                cells.append(f"{entry['density'][str(frequency)] * 1e9:.1f}")
                cells += [f"{100 * shares.get(g, 0.0):.0f} %" for g in ("pair", "load", "tail")]
            rows.append([corner] + cells)
        text += rst_table(f"A1 alone as a unity-gain follower, input noise density and its shares, "
                          f"sizing {name}, study run{source}", headings, rows)

        headings = ["Figure at 10 kHz", SPLIT_CORNER]
        entry = dict(result["split"][SPLIT_CORNER])
        entry["loop_10k_db"] = result["figures"]["loop"][SPLIT_CORNER]["loop_10k_db"]
        entry["required_ppm"] = entry["gds_m1_us"] / entry["gm_m1_us"] * 1e6
        entry["product_db"] = entry["open_db"] + entry["loop_10k_db"]
        rows = [[label, f"{entry[key]:.4g}"] for label, key in SPLIT_ROWS]
        text += rst_table(f"Rejection of VDD at {SPLIT_CORNER} split between M1's output conductance, the "
                          f"loop and the filter, sizing {name}, study run{source}", headings, rows)

        headings = ["Corner", "Quad at VREF (nV/rtHz)", "A1 alone, pair (nV/rtHz)", "Ratio",
                    "G + 1 + R4/R1 by hand"]
        rows = [[corner, f"{block * 1e9:.1f}", f"{alone * 1e9:.2f}", f"{block / alone:.2f}", f"{gain:.2f}"]
                for corner, block, alone, gain in result["gain_check"]]
        text += rst_table(f"The quad's noise at VREF at 100 Hz against A1 alone times the noise gain, "
                          f"sizing {name}, study run{source}", headings, rows)

        headings = ["Corner", "Rc (kohm)", "sqrt(4kTR) (nV/rtHz)", "Simulated (nV/rtHz)"]
        rows = [[corner, f"{resistance / 1e3:.1f}", f"{expected * 1e9:.2f}", f"{simulated * 1e9:.2f}"]
                for corner, resistance, expected, simulated in result["hand"]]
        text += rst_table(f"Rc's noise at VREF at 100 Hz against 4kTR, sizing {name}, study run{source}",
                          headings, rows)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise study of the bandgap.")
    parser.add_argument("sizings", nargs="*", help="names of the sizings to run (default: all)")
    parser.add_argument("--out", default="build/noise_study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--timeout", type=int, default=900, help="seconds before a hung run fails")
    parser.add_argument("--worker", help=argparse.SUPPRESS)
    parser.add_argument("--rst", help="write the tables as reStructuredText to this file")
    parser.add_argument("--revision", default="", help="the commit that the tables name")
    args = parser.parse_args(argv)

    if args.worker:
        try:
            result = worker(args.worker, args.jobs, args.timeout)
        except (StudyError, subprocess.TimeoutExpired, KeyError, ValueError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        Path("result.json").write_text(json.dumps(result, indent=1))
        return 0

    missing = set(args.sizings) - set(SIZINGS_BY_NAME)
    if missing:
        print(f"error: no sizing {sorted(missing)[0]}", file=sys.stderr)
        return 1
    chosen = [s for s in SIZINGS if not args.sizings or s.name in args.sizings]
    base, start = ROOT / args.out, time.monotonic()
    results = {}
    sys.path.insert(0, str(ROOT))
    from zebkit.linear_sim import SimError, read_config
    try:
        corners = {c.name: c.temp for c in read_config(ROOT / CONFIG, ROOT)[0]}
    except SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    status = 0
    for sizing in chosen:
        result = run_sizing(sizing, base, args.jobs, args.timeout)
        if "error" not in result:
            try:
                result["hand"] = hand_check(result, corners)
                check_hand(result["hand"])
                result["gain_check"] = gain_check(result)
                check_gain(result["gain_check"])
            except (StudyError, KeyError) as error:
                print(f"error: {sizing.name}: {error}", file=sys.stderr)
                status = 1
        results[sizing.name] = result
        summary(sizing.name, result)
    print(f"{len(chosen)} sizings in {time.monotonic() - start:.0f} s on {args.jobs} cores")
    if not any("error" not in r for r in results.values()):
        print("error: no sizing ran", file=sys.stderr)
        status = 1
    if args.rst and status == 0:
        Path(args.rst).write_text(tables(results, args.revision))
    return status


def summary(name, result):
    if "error" in result:
        print(f"{name}: no figures: {result['error']}")
        return
    cells = []
    for bench, figure, largest in FIGURES:
        found = worst(result, bench, figure, largest)
        cells.append(f"{figure} -" if found is None else f"{figure} {found[0]:.4g} ({found[1]})")
    print(f"{name}: " + ", ".join(cells))
    for corner, entry in result["groups"].items():
        shares = sorted(entry["power"].items(), key=lambda kv: -kv[1])
        text = ", ".join(f"{g} {100 * p / entry['total']:.0f} %" for g, p in shares
                         if p > 0.005 * entry["total"])
        print(f"  {corner} {math.sqrt(entry['total']) * 1e6:.1f} uV: {text}")


SIZINGS_BY_NAME = {s.name: s for s in SIZINGS}

if __name__ == "__main__":
    sys.exit(main())
