"""Tabulates the bandgap's devices and the bench figures of its signoff runs for the design page.

tc, loop, psrr, noise and tran come from the whole run (signoff run, build/signoff/bandgap), op and
gate from one `signoff sim` per corner, because the whole run simulates op only
for the mismatch row and gate for no row. Run `make figures`.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zebkit.linear_sim import SimError, read_corners, read_parts  # noqa: E402

CONFIG = "signoff/bandgap.toml"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SOURCES = {
    "tc": ("build/signoff/bandgap/spec/tc/{corner}/run.log", "signoff run"),
    "loop": ("build/signoff/bandgap/spec/loop/{corner}/command.log", "signoff run"),
    "psrr": ("build/signoff/bandgap/spec/psrr/{corner}/run.log", "signoff run"),
    "noise": ("build/signoff/bandgap/spec/noise/{corner}/run.log", "signoff run"),
    "tran": ("build/signoff/bandgap/spec/tran/{corner}/run.log", "signoff run"),
    "op": ("build/signoff/bandgap.sim.op/spec/op/{corner}/run.log", "signoff sim op"),
    "gate": ("build/signoff/bandgap.sim.gate/spec/gate/{corner}/run.log", "signoff sim gate"),
}
TABLES = {
    "tc": ["vref_min", "vref_max", "tc_ppm", "idd_max_ua"],
    "loop": ["pm_deg", "ugf_khz", "gain_lf_db", "loop_10k_db"],
    "psrr": ["psrr_db", "psrr_vbg_db", "gate_follow"],
    "noise": ["vn_uv", "vn_hf_uv"],
    "tran": ["t_settle_us", "overshoot_mv", "gap_mv", "t_core_us", "t_release_us"],
    "op": ["vref", "idd_ua", "vbg", "va", "x", "y", "gate", "a2out"],
    "gate": ["stable_points", "unstable_points", "gate_stable_v"],
}


class FigureError(RuntimeError):
    pass


def read_figures(text, names, where):
    """The named figures of one log; every name must appear with a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FigureError(f"{where}: unreadable figure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{where}: no figure {', '.join(missing)}")
    return found


def corner_names(root):
    """The corners of the configuration, those of its included limits file first."""
    try:
        corners, _ = read_corners(Path(root) / CONFIG, root)
        included = [entry["name"] for part in read_parts(Path(root) / CONFIG, root)[1:]
                    for entry in part.get("corner", [])]
    except (SimError, KeyError) as error:
        raise FigureError(str(error)) from None
    if not corners:
        raise FigureError(f"{CONFIG} names no corner")
    names = [corner.name for corner in corners]
    return [name for name in names if name in included] + [name for name in names if name not in included]


def collect(root):
    tables = {}
    for bench, (pattern, _) in SOURCES.items():
        tables[bench] = {}
        for corner in corner_names(root):
            path = Path(root) / pattern.format(corner=corner)
            if not path.is_file():
                raise FigureError(f"no log {path}")
            tables[bench][corner] = read_figures(path.read_text(), TABLES[bench], path)
    return tables


def rst(tables, revision):
    lines = [".. Written by doc/figures.py from the runs named in each caption; do not edit.", ""]
    for bench, rows in tables.items():
        lines += [f".. list-table:: {bench}, from {SOURCES[bench][1]} on the schematic of {revision}",
                  "   :header-rows: 1", "", "   * - Corner"]
        lines += [f"     - ``{name}``" for name in TABLES[bench]]
        for corner, figures in rows.items():
            lines.append(f"   * - {corner}")
            lines += [f"     - {figures[name]:.4g}" for name in TABLES[bench]]
        lines.append("")
    return "\n".join(lines)


def devices():
    """The device table of the design page, from design/bandgap/sizes.py."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design" / "bandgap"))
    import sizes

    rows = [
        ("pnp_core", "Q1, Q2", "pnp_05v5_W0p68L0p68", "0.68", "0.68", "4 and 32"),
        ("rstring", "R1, R2, R3, R4", sizes.RES_UNIT["model"], sizes.RES_UNIT["w"], sizes.RES_UNIT["l"],
         ", ".join(str(sizes.R_UNITS[r]) for r in ("R1", "R2", "R3", "R4")) + " in series"),
        ("rc_filter", "Rc", sizes.RC_UNIT["model"], sizes.RC_UNIT["w"], sizes.RC_UNIT["l"],
         f"{sizes.RC_UNITS} in series"),
        ("rc_filter", "C0", sizes.C0_UNIT["model"], sizes.C0_UNIT["w"], sizes.C0_UNIT["l"],
         f"{sizes.C0_UNITS} in parallel"),
        ("pmos_mirror", "M1", "pfet_01v8_lvt", sizes.MIRROR_UNIT["w"], sizes.MIRROR_UNIT["l"], sizes.M1_UNITS),
        ("pmos_mirror", "M2 (A1 tail reference)", "pfet_01v8_lvt", sizes.TAIL_REFERENCE["w"],
         sizes.TAIL_REFERENCE["l"], 1),
        ("pmos_mirror", "M3, M4", "pfet_01v8_lvt", sizes.QUARTER_UNIT["w"], sizes.QUARTER_UNIT["l"], "1 each"),
        ("pmos_mirror", "ML1, ML2 (A1 load)", "pfet_01v8_lvt", sizes.A1_LOAD["w"], sizes.A1_LOAD["l"], "1 each"),
        ("pmos_mirror", "ML3, ML4 (A2 load)", "pfet_01v8_lvt", sizes.A2_LOAD["w"], sizes.A2_LOAD["l"], "1 each"),
        ("pmos_mirror", "MD (A2's second stage)", "pfet_01v8_lvt", sizes.A2_DRIVER["w"], sizes.A2_DRIVER["l"], 1),
        ("pmos_mirror", "MC (gate capacitor)", "pfet_01v8_lvt", sizes.CDOM_UNIT["w"], sizes.CDOM_UNIT["l"],
         sizes.CDOM_UNITS),
        ("input_quad", "MA1, MA2 (Y), MB1, MB2 (X)", "nfet_01v8_lvt", sizes.A1_INPUT["w"], sizes.A1_INPUT["l"],
         "4"),
        ("input_quad", f"MT0 (diode), MT1 to MT{sizes.A1_TAIL_UNITS} (tail)", "nfet_01v8", sizes.A1_TAIL_UNIT["w"],
         sizes.A1_TAIL_UNIT["l"], f"1 and {sizes.A1_TAIL_UNITS}"),
        ("input_quad", "MLIM (tail limiter)", "nfet_01v8", sizes.A1_LIMIT["w"], sizes.A1_LIMIT["l"], 1),
        ("turnon", "MP1, MP2 (VREF), MN1, MN2 (VA)", "nfet_01v8", sizes.A2_INPUT["w"], sizes.A2_INPUT["l"], "4"),
        ("turnon", "MB0 (diode), MB1, MB2 (A2 tail)", "nfet_01v8", sizes.A2_TAIL_UNIT["w"],
         sizes.A2_TAIL_UNIT["l"], f"1 and {sizes.A2_TAIL_UNITS}"),
        ("turnon", "MK1 (sink of A2's second stage)", "nfet_01v8", sizes.A2_TAIL_UNIT["w"], sizes.A2_TAIL_UNIT["l"],
         sizes.A2_SINK_UNITS),
        ("turnon", "M10", "pfet_01v8_lvt", sizes.MIRROR_UNIT["w"], sizes.MIRROR_UNIT["l"], sizes.M10_UNITS),
        ("turnon", "M11", "pfet_01v8", sizes.M11["w"], sizes.M11["l"], 1),
        ("turnon", "MS0 (diode), MS1 to MS4 (sense)", "nfet_01v8", sizes.SENSE_UNIT["w"], sizes.SENSE_UNIT["l"],
         f"1 and {sizes.SENSE_COPIES}"),
        ("turnon", "MR1 to MR3 (reference)", "pfet_01v8", sizes.STARTUP_REFERENCE["w"],
         sizes.STARTUP_REFERENCE["l"], f"{sizes.STARTUP_REFERENCE_UNITS} in series"),
        ("turnon", "MPD (pull-down)", "nfet_01v8", sizes.PULL_DOWN["w"], sizes.PULL_DOWN["l"], 1),
    ]
    lines = [".. list-table:: Devices, from design/bandgap/sizes.py", "   :header-rows: 1", "",
             "   * - Cell", "     - Device", "     - Kit device", "     - W (um)", "     - L (um)", "     - Units"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output")
    parser.add_argument("--revision", required=True, help="the commit whose sources the runs built")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        text = rst(collect(args.root), args.revision) + "\n" + devices()
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
