"""Studies of the bandgap's turn-on path and start-up, on the schematic in signoff's simulation.

Every run is built as signoff builds it, from the cell netlist of the top cell and, for a
power-up, the tran bench, and the study puts its own sources and measures into that text:
a zero-volt source in M11's drain for its off-state current, 1 mV in series with A1's Y
input, and measures of M11's channel current while A2 lets go. The runs go into folders of
their own, at most four at once with one ngspice thread each, and each study turns their
figures into a table with a verdict per row.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design" / "bandgap"))

from zebkit import linear_sim as sim  # noqa: E402
import pole  # noqa: E402

CONFIG = "signoff/bandgap.toml"
TRAN = "tran"
MOST_JOBS = 4

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLD_CORNERS = ("ss_cold", "ff_cold")
SLEW_CORNER = "ff_cold"
LEAKAGE_CORNER = "ff_hot"
LEAKAGE_SUPPLIES = (1.8, 1.98)
DECISION_CORNER = "ss_cold"
SAMPLES = range(1, 31)
OFFSET = 1e-3

# limits
MARGIN_MV = 10.0
# under the plan's 0.2 nA; with Rc at 547 kohm (high passives at 125 C) it keeps leakage x Rc
# under 0.1 mV
LEAKAGE_LIMIT = 0.17e-9
SETTLE_LIMIT_US = 100.0
HIGH_LEVEL = 0.1
SLEW_TOLERANCE = 0.10
SHIFT_TOLERANCE = 0.10

# M11 counts as off below this fraction of its current at the crossing
TURN_OFF = 0.1
# half the window of the centred difference of VREF, two and a half time steps
SLOPE_STEP = 50e-9
# the benches' 1 pF on VREF
LOAD = 1e-12
DECISION_SPAN = 0.05
DECISION_CLOSE = 0.01
# VREF is swept a little past the span, because meas cannot find a point on the sweep's ends
DECISION_SWEEP = 0.06
DECISION_STEP = 0.5e-3
# a running core: VBG above 1.0 V and M1 above 1 uA, 6 mV across R4's nominal 6.0 kohm
RUNNING_VBG = 1.0
RUNNING_GAP = 6e-3

GUARD_LINE = re.compile(r"no settling figure")
END_STATE = ("turnon_vbg_end", "turnon_vref_end", "turnon_va_end", "turnon_a2out_end", "turnon_vdd_end")
OVERSHOOT_FIGURES = ("turnon_cross_us", "turnon_off_us", "turnon_td_us", "turnon_rise_mv", "turnon_ion_ua",
                     "turnon_half_ua", "turnon_gap_mv", "turnon_lag_mv", "turnon_slope_mv_us")
LEAKAGE_FIGURES = ("leak_pa", "leak_channel_pa", "shift_uv", "vbg", "va", "a2out", "vdd")
DECISION_FIGURES = ("va", "vbg", "vdd", "trip", "trip_last", "offset_mv", "a2_below", "a2_close_below",
                    "a2_close_above", "a2_above", "off_over_va_mv", "gap_mv")


class StudyError(RuntimeError):
    pass


# netlist text

def find_device(lines, subckt, device):
    """The index of DEVICE's line in SUBCKT; there must be exactly one."""
    inside, found = False, []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword == device.lower():
            found.append(index)
    if len(found) != 1:
        raise StudyError(f"subcircuit {subckt} holds {len(found)} devices {device}, not one")
    return found[0]


def terminals(words):
    """Node and model words of an instance line: every word before the first parameter."""
    return next((i for i, word in enumerate(words) if "=" in word), len(words))


def with_source(text, subckt, device, net, name, value):
    """The netlist with a source in series with the terminal of DEVICE that sits on NET.

    That terminal moves onto a node of its own, and the source NAME runs from there to NET,
    so that the node lies VALUE volts above NET and i(NAME) is the current into NET.
    """
    lines = text.splitlines()
    index = find_device(lines, subckt, device)
    words = lines[index].split()
    nodes = [i for i in range(1, terminals(words) - 1) if words[i].lower() == net.lower()]
    if len(nodes) != 1:
        raise StudyError(f"{device} in {subckt} has {len(nodes)} terminals on {net}, not one")
    node = f"{net}_{name}".upper()
    words[nodes[0]] = node
    lines[index] = " ".join(words)
    after = index + 1
    while after < len(lines) and lines[after].lstrip().startswith("+"):
        after += 1
    lines.insert(after, f"{name} {node} {net} dc {value:g}")
    return "\n".join(lines) + "\n"


def with_ammeter(cells):
    """The cells with a zero-volt source in M11's drain, i(v.xdut.xton.vturnon) into VREF."""
    return with_source(cells, "turnon", "XM11", "VREF", "VTURNON", 0)


def with_offset(cells, offset):
    """The cells with OFFSET volts in series with A1's Y input; positive holds the gates up."""
    return with_source(cells, "bandgap", "xquad", "Y", "VOS", offset)


def channel_current(cells):
    """ngspice's vector of M11's channel current, named after the model that the netlist gives it."""
    lines = cells.splitlines()
    words = lines[find_device(lines, "turnon", "XM11")].split()
    model = words[terminals(words) - 1].lower()
    return f"@m.xdut.xton.xm11.m{model}[id]"


def with_block(bench, block, saved=""):
    """The bench deck with BLOCK run at the end of its control section, and SAVED kept with every node."""
    lines = bench.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1:
        raise StudyError(f"the bench has {len(starts)} .control and {len(ends)} .endc lines, not one each")
    save = [f".save all {saved}"] if saved else []
    return "\n".join(lines[:starts[0]] + save + lines[starts[0]:ends[0]] + block.strip("\n").splitlines()
                     + lines[ends[0]:]) + "\n"


def echoes(names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


END_BLOCK = f"""
* end state, read by the turn-on study
let turnon_last = length(time) - 1
let turnon_vbg_end = v(xdut.vbg)[turnon_last]
let turnon_vref_end = v(vref)[turnon_last]
let turnon_va_end = v(xdut.va)[turnon_last]
let turnon_a2out_end = v(xdut.a2out)[turnon_last]
let turnon_vdd_end = v(vdd)[turnon_last]
{echoes(END_STATE)}
"""

OVERSHOOT_BLOCK = f"""
* the last rise of VREF through VA, and M11 letting go after it
let turnon_over_va = v(vref) - v(xdut.va)
* the channel current, because the drain terminal's current rings from step to step under
* trapezoidal integration, by about 0.1 uA at tt
let turnon_m11 = {{current}}
meas tran turnon_cross when turnon_over_va=0 rise=last
meas tran turnon_ion find turnon_m11 at=$&turnon_cross
let turnon_floor = {TURN_OFF} * turnon_ion
meas tran turnon_off when turnon_m11=turnon_floor fall=last

* VREF's rise in between, measured from the crossing so that meas's seven digits do not round it
meas tran turnon_vref_cross find v(vref) at=$&turnon_cross
let turnon_from_cross = v(vref) - turnon_vref_cross
meas tran turnon_rise find turnon_from_cross at=$&turnon_off
let turnon_vbg_over_vref = v(xdut.vbg) - v(vref)
meas tran turnon_lag find turnon_vbg_over_vref at=$&turnon_cross

* slope of VREF at the crossing
let turnon_early = turnon_cross - {SLOPE_STEP:g}
let turnon_late = turnon_cross + {SLOPE_STEP:g}
meas tran turnon_before find turnon_from_cross at=$&turnon_early
meas tran turnon_after find turnon_from_cross at=$&turnon_late

* M11's current halfway through the charge
let turnon_halfway = 0.5 * turnon_va_end
meas tran turnon_half when v(vref)=turnon_halfway rise=1
meas tran turnon_half_current find turnon_m11 at=$&turnon_half

let turnon_cross_us = turnon_cross * 1e6
let turnon_off_us = turnon_off * 1e6
let turnon_td_us = (turnon_off - turnon_cross) * 1e6
let turnon_rise_mv = turnon_rise * 1e3
let turnon_ion_ua = turnon_ion * 1e6
let turnon_half_ua = turnon_half_current * 1e6
let turnon_gap_mv = (turnon_vbg_end - turnon_va_end) * 1e3
let turnon_lag_mv = turnon_lag * 1e3
let turnon_slope_mv_us = (turnon_after - turnon_before) / {2 * SLOPE_STEP:g} * 1e-3
{echoes(OVERSHOOT_FIGURES)}
"""


def power_up_deck(bench, head, cells, overshoot=False):
    """The tran bench with the study's end state, and with the overshoot measures if asked."""
    if not overshoot:
        return sim.bench_deck(with_block(bench, END_BLOCK), head, "cells.spice", cells)
    current = channel_current(cells)
    block = END_BLOCK + OVERSHOOT_BLOCK.replace("{current}", current)
    return sim.bench_deck(with_block(bench, block, current), head, "cells.spice", cells)


def leakage_deck(head, current):
    """The working core's operating point, with M11's drain current and VREF's shift over VBG.

    The cells must carry the ammeter of with_ammeter(); CURRENT is M11's channel current.
    """
    return f"""* off-state current of M10 and M11 into VREF
{head}.include cells.spice
xdut VDD 0 VREF bandgap
Vdd VDD 0 dc {{vdd}}
Cl VREF 0 1p
* Newton starts from VBG and VREF at 1.2 V, near the working point
.nodeset v(xdut.vbg)=1.2 v(vref)=1.2
.control
* no fallback on a short transient when the operating point fails
optran 1 1 1 0 10u 0
op
if $sim_status > 0
  echo "leakage: the operating point failed"
  quit 1
end
let leak_pa = i(v.xdut.xton.vturnon) * 1e12
let leak_channel_pa = {current} * 1e12
let shift_uv = (v(vref) - v(xdut.vbg)) * 1e6
let vbg = v(xdut.vbg)
let va = v(xdut.va)
let a2out = v(xdut.a2out)
let vdd = v(vdd)
{echoes(LEAKAGE_FIGURES)}
.endc
.end
"""


def decision_deck(head):
    """A2 at the working point with VREF forced by a source and swept across VA."""
    return f"""* A2's decision with VREF forced across VA
{head}.include cells.spice
xdut VDD 0 VREF bandgap
Vdd VDD 0 dc {{vdd}}
Vforce VREF 0 dc 1.2
* Newton starts from VBG at 1.2 V, near the working point
.nodeset v(xdut.vbg)=1.2
.control
optran 1 1 1 0 10u 0
op
if $sim_status > 0
  echo "decision: the operating point failed"
  quit 1
end
let va = v(xdut.va)
let vbg = v(xdut.vbg)
let vdd = v(vdd)
let gap_mv = (vbg - va) * 1e3
{echoes(("va", "vbg", "vdd", "gap_mv"))}

* the sweep's plot cannot see the vectors of the operating point, so its levels go into variables
let start = va - {DECISION_SWEEP:g}
let stop = va + {DECISION_SWEEP:g}
let below = va - {DECISION_SPAN:g}
let above = va + {DECISION_SPAN:g}
let close_below = va - {DECISION_CLOSE:g}
let close_above = va + {DECISION_CLOSE:g}
let middle = 0.5 * vdd
let high = vdd - {HIGH_LEVEL:g}
set start = "$&start"
set stop = "$&stop"
set below = "$&below"
set above = "$&above"
set close_below = "$&close_below"
set close_above = "$&close_above"
set middle = "$&middle"
set high = "$&high"
dc vforce $start $stop {DECISION_STEP:g}
if $sim_status > 0
  echo "decision: the sweep failed"
  quit 1
end
meas dc trip when v(xdut.a2out)=$middle cross=1
meas dc trip_last when v(xdut.a2out)=$middle cross=last
meas dc va_trip find v(xdut.va) at=$&trip
meas dc a2_below find v(xdut.a2out) at=$below
meas dc a2_close_below find v(xdut.a2out) at=$close_below
meas dc a2_close_above find v(xdut.a2out) at=$close_above
meas dc a2_above find v(xdut.a2out) at=$above
meas dc off_at when v(xdut.a2out)=$high cross=last
let offset_mv = (trip - va_trip) * 1e3
let off_over_va_mv = (off_at - va_trip) * 1e3
{echoes(("offset_mv", "off_over_va_mv"))}
.endc
.end
"""


# output

def figures_of(output, names):
    """The named figures of a run's output; an ngspice error, a garbled or a missing figure fails."""
    try:
        found = sim.parse_figures(output)
    except sim.SimError as error:
        raise StudyError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"the run prints no {missing[0]}")
    return {name: values[-1] for name, values in found.items()}


def running(vbg, va):
    return vbg > RUNNING_VBG and vbg - va > RUNNING_GAP


def overshoot(figures, capacitance, resistance):
    """Figures of one corner's power-up: the rise after VREF crosses VA against the gap."""
    if figures["turnon_ion_ua"] <= 0:
        raise StudyError(f"M11 carries {figures['turnon_ion_ua']:.4g} uA where VREF crosses VA")
    margin = figures["turnon_gap_mv"] - figures["turnon_rise_mv"]
    ion = figures["turnon_ion_ua"] * 1e-6
    resistor = figures["turnon_lag_mv"] * 1e-3 / resistance
    return {"ion_ua": figures["turnon_ion_ua"], "half_ua": figures["turnon_half_ua"],
            "c_pf": capacitance * 1e12, "slew": ion / capacitance * 1e-3,
            "hand_slew": (ion + resistor) / capacitance * 1e-3, "rc_ua": resistor * 1e6,
            "slope": figures["turnon_slope_mv_us"], "cross_us": figures["turnon_cross_us"],
            "off_us": figures["turnon_off_us"], "td_us": figures["turnon_td_us"],
            "rise_mv": figures["turnon_rise_mv"], "gap_mv": figures["turnon_gap_mv"], "margin_mv": margin,
            "met": margin >= MARGIN_MV}


def least_margin(rows):
    """The corner whose rise comes closest to its gap."""
    if not rows:
        raise StudyError("no corner ran")
    return min(rows, key=lambda corner: rows[corner]["margin_mv"])


def slew_check(hand, simulated):
    """The hand slew over the simulated one, and whether it is within the tolerance."""
    if simulated <= 0:
        raise StudyError(f"VREF falls at the crossing ({simulated:.4g} mV/us)")
    ratio = hand / simulated
    return ratio, abs(ratio - 1) <= SLEW_TOLERANCE


def leakage(figures, resistance):
    """Leakage into VREF against its limit, and VREF's shift against leakage times Rc's hand formula."""
    if not running(figures["vbg"], figures["va"]) or figures["a2out"] < figures["vdd"] - HIGH_LEVEL:
        raise StudyError(f"the operating point is no working core (VBG {figures['vbg']:.4f} V, "
                         f"VA {figures['va']:.4f} V, A2 output {figures['a2out']:.4f} V)")
    amps = figures["leak_pa"] * 1e-12
    hand_uv = amps * resistance * 1e6
    if figures["shift_uv"] == 0:
        raise StudyError("VREF sits exactly on VBG, so the shift cannot be compared")
    ratio = hand_uv / figures["shift_uv"]
    return {"leak_pa": figures["leak_pa"], "channel_pa": figures["leak_channel_pa"],
            "shift_uv": figures["shift_uv"], "rc_kohm": resistance * 1e-3, "hand_uv": hand_uv, "ratio": ratio,
            "hand_met": abs(ratio - 1) <= SHIFT_TOLERANCE, "met": amps <= LEAKAGE_LIMIT}


def most_leakage(rows):
    if not rows:
        raise StudyError("no leakage point ran")
    return max(rows, key=lambda label: rows[label]["leak_pa"])


def decision(figures):
    """A2 low below VA, within HIGH_LEVEL of VDD above it, and one trip point in between."""
    if not running(figures["vbg"], figures["va"]):
        raise StudyError(f"the operating point is no working core (VBG {figures['vbg']:.4f} V, "
                         f"VA {figures['va']:.4f} V)")
    middle, high = 0.5 * figures["vdd"], figures["vdd"] - HIGH_LEVEL
    failures = []
    if figures["a2_below"] >= middle:
        failures.append(f"A2's output is {figures['a2_below']:.3f} V at VA - {DECISION_SPAN * 1e3:g} mV, not low")
    if figures["a2_above"] < high:
        failures.append(f"A2's output is {figures['a2_above']:.3f} V at VA + {DECISION_SPAN * 1e3:g} mV, "
                        f"more than {HIGH_LEVEL:g} V under VDD")
    if figures["trip"] != figures["trip_last"]:
        failures.append(f"A2's output passes VDD / 2 more than once, at {figures['trip']:.5f} and "
                        f"{figures['trip_last']:.5f} V")
    return failures


def startup(figures, output):
    """The end state of a power-up and its settling time, or None where it ends in no running core."""
    end = {name: figures[name] for name in END_STATE}
    if "t_settle_us" in figures:
        settle = figures["t_settle_us"]
        if not math.isfinite(settle) or settle < 0:
            raise StudyError(f"the settling time reads {settle}")
        return dict(end, t_settle_us=settle, met=settle <= SETTLE_LIMIT_US)
    if not GUARD_LINE.search(output):
        raise StudyError("the run prints neither a settling time nor the bench's guard line")
    return dict(end, t_settle_us=None, met=False)


def samples_summary(results):
    """Fastest and slowest settled samples, the worst sample, and the seeds that failed.

    A sample that ends in no running core counts as worse than any settled one.
    """
    if not results:
        raise StudyError("no sample ran")
    settled = {seed: r for seed, r in results.items() if r["t_settle_us"] is not None}
    failed = sorted(seed for seed, r in results.items() if not r["met"])
    fastest = min(settled, key=lambda seed: settled[seed]["t_settle_us"]) if settled else None
    slowest = max(settled, key=lambda seed: settled[seed]["t_settle_us"]) if settled else None
    stalled = sorted(seed for seed, r in results.items() if r["t_settle_us"] is None)
    worst = stalled[0] if stalled else slowest
    return {"fastest": fastest, "slowest": slowest, "worst": worst, "failed": failed,
            "settled": len(settled), "count": len(results)}


# runs

@dataclasses.dataclass
class Job:
    study: str
    label: str
    deck: str
    cells: str
    names: tuple = ()
    # the supply, offset or seed of the run
    key: float = None
    figures: dict = None
    output: str = ""
    error: str = ""


def execute(job, out, timeout):
    folder = Path(out) / job.study / job.label
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(job.cells)
        job.output = sim.run_ngspice(folder, job.deck, timeout)
        job.figures = figures_of(job.output, job.names)
    except (StudyError, sim.SimError, OSError) as error:
        job.error = str(error)
    return job


def plan(corners, bench, cells, pdk_root):
    """Every run of the five studies."""
    metered = with_ammeter(cells)
    jobs = []
    for name in CORNERS:
        head = sim.header(corners[name], pdk_root)
        jobs.append(Job("overshoot", name, power_up_deck(bench, head, cells, overshoot=True), cells,
                        END_STATE + OVERSHOOT_FIGURES))

    for vdd in LEAKAGE_SUPPLIES:
        head = sim.header(dataclasses.replace(corners[LEAKAGE_CORNER], vdd=vdd), pdk_root)
        jobs.append(Job("leakage", f"{LEAKAGE_CORNER}_{vdd:g}v", leakage_deck(head, channel_current(cells)), metered,
                        LEAKAGE_FIGURES, vdd))

    head = sim.header(corners[DECISION_CORNER], pdk_root)
    jobs.append(Job("decision", DECISION_CORNER, decision_deck(head), cells, DECISION_FIGURES))

    for name in COLD_CORNERS:
        head = sim.header(corners[name], pdk_root)
        for offset in (OFFSET, -OFFSET):
            shifted = with_offset(cells, offset)
            label = f"{name}_{'plus' if offset > 0 else 'minus'}"
            jobs.append(Job("offset", label, power_up_deck(bench, head, shifted), shifted, END_STATE, offset))
    for name in COLD_CORNERS:
        for seed in SAMPLES:
            head = sim.header(corners[name], pdk_root, sample=seed)
            jobs.append(Job("mismatch", f"{name}_sample_{seed}", power_up_deck(bench, head, cells), cells,
                            END_STATE, seed))
    return jobs


# tables

def number(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def verdict(met):
    return "met" if met else "missed"


def overshoot_table(rows):
    headings = ["Corner", "I_on (uA)", "C0 + load (pF)", "I_on / C (mV/us)", "M11 at VA/2 (uA)",
                "VREF crosses VA (us)", "M11 under 10 % (us)", "td (us)", "Rise in td (mV)", "Gap VBG - VA (mV)",
                f"Gap - rise (mV), at least {MARGIN_MV:g}", "Verdict"]
    records = [[corner, number(r["ion_ua"]), number(r["c_pf"]), number(r["slew"]), number(r["half_ua"]),
                number(r["cross_us"]), number(r["off_us"]), number(r["td_us"], 3), number(r["rise_mv"], 3),
                number(r["gap_mv"]), number(r["margin_mv"]), verdict(r["met"])] for corner, r in rows.items()]
    return headings, records


def slew_table(corner, row, ratio, met):
    headings = ["Corner", "I_on (uA)", "Rc's current, lag / Rc (uA)", "C0 + load (pF)",
                "I_on / C (mV/us)", "(I_on + Rc's) / C (mV/us)", "dV/dt of VREF, simulated (mV/us)",
                "Formula over simulated", "Verdict"]
    return headings, [[corner, number(row["ion_ua"]), number(row["rc_ua"], 3), number(row["c_pf"]),
                       number(row["slew"]), number(row["hand_slew"]), number(row["slope"]), f"{ratio:.3f}",
                       f"{verdict(met)} within {SLEW_TOLERANCE:.0%}"]]


def leakage_table(rows):
    headings = ["Point", "Into VREF (pA)", "M11's channel (pA)", "Limit (pA)", "Verdict",
                "VREF - VBG, simulated (uV)", "Rc, make pole (kohm)", "Leakage x Rc (uV)", "Formula over simulated",
                "Hand check"]
    records = [[label, number(r["leak_pa"]), number(r["channel_pa"], 3), f"{LEAKAGE_LIMIT * 1e12:g}",
                verdict(r["met"]), number(r["shift_uv"]), number(r["rc_kohm"]), number(r["hand_uv"]),
                f"{r['ratio']:.3f}", f"{verdict(r['hand_met'])} within {SHIFT_TOLERANCE:.0%}"]
               for label, r in rows.items()]
    return headings, records


def decision_table(figures, failures):
    span, close = DECISION_SPAN * 1e3, DECISION_CLOSE * 1e3
    records = [["VA at the working point (V)", number(figures["va"], 6)],
               ["Gap VBG - VA (mV)", number(figures["gap_mv"])],
               ["Trip point, VREF where A2's output passes VDD / 2 (V)", number(figures["trip"], 6)],
               ["Input offset, trip point - VA (mV)", number(figures["offset_mv"], 3)],
               [f"A2's output at VA - {span:g} mV (V)", number(figures["a2_below"])],
               [f"A2's output at VA - {close:g} mV (V)", number(figures["a2_close_below"])],
               [f"A2's output at VA + {close:g} mV (V)", number(figures["a2_close_above"])],
               [f"A2's output at VA + {span:g} mV (V)", number(figures["a2_above"])],
               [f"VREF - VA where A2's output comes within {HIGH_LEVEL:g} V of VDD (mV)",
                number(figures["off_over_va_mv"], 3)],
               ["Verdict", "met" if not failures else "missed: " + "; ".join(failures)]]
    return ["Figure", DECISION_CORNER], records


def end_text(r):
    return (f"VBG {r['turnon_vbg_end']:.4f} V, VREF {r['turnon_vref_end']:.4f} V, VA {r['turnon_va_end']:.4f} V, "
            f"A2 {r['turnon_a2out_end']:.3f} V")


def settle_text(r):
    return "no running core at the end" if r["t_settle_us"] is None else number(r["t_settle_us"])


def offset_table(rows):
    headings = ["Corner", "Offset at Y (mV)", "t_settle (us)", "End state", f"Verdict, at most {SETTLE_LIMIT_US:g} us"]
    records = [[corner, f"{offset * 1e3:+g}", settle_text(r), end_text(r), verdict(r["met"])]
               for (corner, offset), r in rows.items()]
    return headings, records


def mismatch_table(summaries, results):
    headings = ["Corner", "Samples settled", "Fastest (us, seed)", "Slowest (us, seed)", "Worst sample",
                "Worst sample's end state", "Failed seeds", f"Verdict, at most {SETTLE_LIMIT_US:g} us"]
    records = []
    for corner, s in summaries.items():
        samples = results[corner]

        def timed(seed):
            return "none" if seed is None else f"{samples[seed]['t_settle_us']:.4g} ({seed})"

        worst = samples[s["worst"]]
        records.append([corner, f"{s['settled']} of {s['count']}", timed(s["fastest"]), timed(s["slowest"]),
                        f"seed {s['worst']}, {settle_text(worst)}", end_text(worst),
                        ", ".join(str(seed) for seed in s["failed"]) or "none", verdict(not s["failed"])])
    return headings, records


def failed_samples_table(results):
    headings = ["Corner", "Seed", "t_settle (us)", "End state"]
    return headings, [[corner, str(seed), settle_text(r), end_text(r)] for corner, samples in results.items()
                      for seed, r in samples.items() if not r["met"]]


# the study

def overshoot_study(jobs, corners, kit):
    rows = {}
    for job in jobs:
        rows[job.label] = overshoot(job.figures, *kit(corners[job.label]))
    tables = [("Rise of VREF while A2 lets go of M11, against the gap VBG - VA", *overshoot_table(rows))]
    failures = [f"overshoot at {c}: the rise comes {r['margin_mv']:.3g} mV under the gap, less than {MARGIN_MV:g} mV"
                for c, r in rows.items() if not r["met"]]
    row = rows[SLEW_CORNER]
    ratio, met = slew_check(row["hand_slew"], row["slope"])
    tables.append((f"Slew of VREF at the crossing, hand formula against the simulation, {SLEW_CORNER}",
                   *slew_table(SLEW_CORNER, row, ratio, met)))
    if not met:
        failures.append(f"the hand slew at {SLEW_CORNER} is {ratio:.3f} of the simulated one")
    worst = least_margin(rows)
    print(f"overshoot: least margin {rows[worst]['margin_mv']:.4g} mV at {worst}")
    return tables, failures, rows


def leakage_study(jobs, corners, kit):
    rows = {}
    for job in jobs:
        rows[f"{LEAKAGE_CORNER}, {job.key:g} V"] = leakage(job.figures, kit(corners[LEAKAGE_CORNER])[1])
    tables = [("Off-state current of M10 and M11 into VREF at the working point", *leakage_table(rows))]
    failures = [f"leakage at {label}: {r['leak_pa']:.4g} pA, over {LEAKAGE_LIMIT * 1e12:g} pA"
                for label, r in rows.items() if not r["met"]]
    failures += [f"leakage at {label}: leakage x Rc is {r['ratio']:.3f} of VREF's shift"
                 for label, r in rows.items() if not r["hand_met"]]
    worst = most_leakage(rows)
    print(f"leakage: most {rows[worst]['leak_pa']:.4g} pA at {worst}")
    return tables, failures, rows


def decision_study(jobs, corners, kit):
    figures = jobs[0].figures
    problems = decision(figures)
    tables = [(f"A2's decision with VREF forced across VA at {DECISION_CORNER}", *decision_table(figures, problems))]
    failures = [f"decision at {DECISION_CORNER}: {problem}" for problem in problems]
    return tables, failures, dict(figures, failures=problems)


def offset_study(jobs, corners, kit):
    rows = {(job.label.rsplit("_", 1)[0], job.key): startup(job.figures, job.output) for job in jobs}
    tables = [("Power-up with 1 mV in series with A1's Y input", *offset_table(rows))]
    failures = [f"offset {o * 1e3:+g} mV at {c}: {settle_text(r)}" for (c, o), r in rows.items() if not r["met"]]
    return tables, failures, {f"{c} {o * 1e3:+g} mV": r for (c, o), r in rows.items()}


def mismatch_study(jobs, corners, kit):
    samples = {}
    for job in jobs:
        corner = job.label.rpartition("_sample_")[0]
        samples.setdefault(corner, {})[job.key] = startup(job.figures, job.output)
    summaries = {corner: samples_summary(found) for corner, found in samples.items()}
    tables = [(f"Mismatch power-up, seeds {SAMPLES[0]} to {SAMPLES[-1]}", *mismatch_table(summaries, samples))]
    failed = failed_samples_table(samples)
    if failed[1]:
        tables.append(("Mismatch samples that do not settle in time or end in no running core", *failed))
    failures = [f"mismatch at {c}: seed {seed} {settle_text(samples[c][seed])}"
                for c, s in summaries.items() for seed in s["failed"]]
    return tables, failures, {c: {str(seed): r for seed, r in found.items()} for c, found in samples.items()}


STUDIES = {"overshoot": overshoot_study, "leakage": leakage_study, "decision": decision_study,
           "offset": offset_study, "mismatch": mismatch_study}


def filter_parts(corner, pdk_root):
    """C0 with the bench's load, and Rc, as make pole computes them."""
    try:
        found = pole.filter_pole(corner.name, pdk_root=pdk_root)
    except pole.PoleError as error:
        raise StudyError(f"the filter at {corner.name}: {error}") from None
    return found.c0 + LOAD, found.rc


def evaluate(jobs, corners, pdk_root, studies=tuple(STUDIES)):
    """Tables, missed limits, errors and results of the studies.

    A run that failed voids its study.
    """
    tables, failures, errors, results = [], [], [], {}

    def kit(corner):
        return filter_parts(corner, pdk_root)

    for study in studies:
        own = [job for job in jobs if job.study == study]
        broken = [f"{study} {job.label}: {job.error}" for job in own if job.error]
        if not own:
            broken.append(f"{study}: no run")
        if broken:
            errors += broken
            continue
        try:
            found, missed, results[study] = STUDIES[study](own, corners, kit)
        except StudyError as error:
            errors.append(f"{study}: {error}")
            continue
        tables += found
        failures += missed
    return tables, failures, errors, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Studies of the bandgap's turn-on path and start-up.")
    parser.add_argument("studies", nargs="*", help=f"studies to run, of {', '.join(STUDIES)} (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "turnon"), help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"runs at once, at most {MOST_JOBS}")
    parser.add_argument("--timeout", type=int, default=900, help="seconds before a hung run fails")
    parser.add_argument("--rst", help="also write the tables as reStructuredText to this file")
    parser.add_argument("--revision", default="", help="the commit that the captions name")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie between 1 and {MOST_JOBS}")
    unknown = [name for name in args.studies if name not in STUDIES]
    if unknown:
        parser.error(f"there is no study {unknown[0]}")
    args.out = Path(args.out).resolve()
    args.rst = args.rst and Path(args.rst).resolve()
    os.chdir(ROOT)
    start = time.monotonic()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise StudyError("PDK_ROOT is not set")
        corners, _, benches, library = sim.read_config(CONFIG)
        corners = {c.name: c for c in corners}
        missing = [name for name in CORNERS if name not in corners]
        if missing:
            raise StudyError(f"{CONFIG} has no corner {missing[0]}")
        if TRAN not in benches or "deck" not in benches[TRAN] or "schematic" not in library:
            raise StudyError(f"{CONFIG} gives no {TRAN} bench deck or no schematic netlist")
        bench = Path(benches[TRAN]["deck"]).read_text()
        cells = Path(library["schematic"].format(cell="bandgap")).read_text()
        studies = args.studies or list(STUDIES)
        jobs = [job for job in plan(corners, bench, cells, pdk_root) if job.study in studies]
    except (StudyError, sim.SimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = list(pool.map(lambda job: execute(job, args.out, args.timeout), jobs))
    run = f"make turnon at {args.revision}" if args.revision else "make turnon"
    found, failures, errors, results = evaluate(jobs, corners, pdk_root, studies)
    tables = [(f"{title}, {run}", headings, records) for title, headings, records in found]
    took = time.monotonic() - start

    for title, headings, records in tables:
        print(f"\n{title}\n")
        print("\n".join(sim.markdown(headings, records)))
    print(f"\n{len(jobs)} runs, {args.jobs} at once, in {took:.0f} s")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "results.json").write_text(json.dumps(results, indent=1))
    # a study that could not run leaves no table, so the file is not written then
    if args.rst and not errors:
        text = [".. Written by design/bandgap/turnon_study.py from the run named in each caption; do not edit.", ""]
        for title, headings, records in tables:
            text += sim.rst(title, headings, records)
        args.rst.write_text("\n".join(text))
    for failure in failures:
        print(f"missed: {failure}", file=sys.stderr)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if failures or errors else 0


if __name__ == "__main__":
    sys.exit(main())
