"""Cells of the bandgap reference, built from zebkit primitives.

Run as a script to write one cell's Tcl and have Magic turn it into .mag and GDS.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sizes  # noqa: E402
from zebkit import magic, rules  # noqa: E402
from zebkit.mim_array import draw_array, mim_array_spice  # noqa: E402
from zebkit.pnp_array import pnp_array, pnp_array_spice  # noqa: E402
from zebkit.res_string import draw_string, res_string, res_string_spice  # noqa: E402
from zebkit.tcl import Rect, Script, output_script  # noqa: E402

# R1 to R4 of the core, each between its two nets
CORE_STRING = (("R4", "VBG", "VA"), ("R1", "VA", "X"), ("R2", "VA", "Y"), ("R3", "Y", "E2"))
STRING_DUMMIES = 2
FILTER_STRING = [("RC", sizes.RC_UNITS, "VBG", "VREF")]

# rc_filter: C0 to the right of the Rc string's ring, VREF through a via stack
# between them, VSS from the ring's right side up to the C0 sheet
FILTER_GAP = 1500
STACK_PAD = 600
STACK_TO_SHEET = 800
TIE_INSET = 600


def pnp_core():
    return pnp_array("pnp_core", k=4, n=8, unit="W0p68L0p68")


def string_parameters(unit):
    return dict(device=unit["model"].rsplit("_", 1)[0], width=unit["w"], length=unit["l"],
                dummies=STRING_DUMMIES)


def core_resistors():
    return [(r, sizes.R_UNITS[r], start, end) for r, start, end in CORE_STRING]


def core_string(name, unit):
    return res_string(name, core_resistors(), **string_parameters(unit))


def rstring():
    return core_string("rstring", sizes.RES_UNIT)


def rstring_xhigh():
    return core_string("rstring_xhigh", sizes.XHIGH_UNIT)


def rc_filter():
    script = Script("rc_filter")
    string = draw_string(script, FILTER_STRING, **string_parameters(sizes.RC_UNIT))
    ring = string.ring
    vref = string.tracks["VREF"]

    # C0 placed with its sheet level with the bottom of the string's ring, or with its
    # top-plate tab level with the VREF track where the string is the shorter
    probe = draw_array(Script("probe"), *c0_grid(), sizes.C0_UNIT["w"], sizes.C0_UNIT["l"])
    stack_x = ring.x1 + FILTER_GAP + STACK_PAD // 2
    sheet_x0 = stack_x + STACK_PAD // 2 + STACK_TO_SHEET
    dx = sheet_x0 - probe.sheet.x0
    dy = min(ring.y0 - probe.sheet.y0, vref.centre[1] - probe.tab.centre[1])
    with script.moved(dx, dy):
        c0 = draw_array(script, *c0_grid(), sizes.C0_UNIT["w"], sizes.C0_UNIT["l"])
    sheet = c0.sheet.moved(dx, dy)
    tab = c0.tab.moved(dx, dy)

    # VREF: metal2 track out of the ring, up to metal4 and across to the tab
    y = vref.centre[1]
    script.paint("metal2", Rect(vref.x0, vref.y0, stack_x + STACK_PAD // 2, vref.y1))
    pad = Rect.centred(stack_x, y, STACK_PAD)
    for layer in ("metal2", "metal3"):
        script.paint(layer, pad)
    script.paint("via2", Rect.centred(stack_x, y, rules.VIA2_REGION))
    script.paint("via3", Rect.centred(stack_x, y, rules.VIA3_REGION))
    script.paint("metal4", Rect(stack_x - STACK_PAD // 2, min(tab.y0, pad.y0), stack_x + STACK_PAD // 2,
                                max(tab.y1, pad.y1)))
    script.paint("metal4", Rect(stack_x - STACK_PAD // 2, tab.y0, tab.x1, tab.y1))

    # VSS: metal1 from the ring's right side to a via stack under the sheet's margin
    tie_x = sheet.x0 + TIE_INSET
    tie_y = ring.centre[1]
    script.paint("metal1", Rect(ring.x1 - 600, tie_y - STACK_PAD // 2, tie_x + STACK_PAD // 2, tie_y + STACK_PAD // 2))
    script.paint("metal2", Rect.centred(tie_x, tie_y, STACK_PAD))
    script.paint("via1", Rect.centred(tie_x, tie_y, rules.VIA1_REGION))
    script.paint("via2", Rect.centred(tie_x, tie_y, rules.VIA2_REGION))

    script.port("VBG", "metal2", string.pads["VBG"])
    script.port("VREF", "metal2", string.pads["VREF"])
    script.port("VSS", "metal1", Rect(ring.x0, ring.y0, ring.x1, ring.y0 + 600), use="ground")
    return script.cell(devices=string.devices + c0.devices)


def spice(name):
    """The subcircuit that a cell's layout must match, from the primitives' own SPICE writers."""
    if name == "pnp_core":
        return pnp_array_spice("pnp_core", k=4, n=8, unit="W0p68L0p68")
    if name in ("rstring", "rstring_xhigh"):
        unit = sizes.RES_UNIT if name == "rstring" else sizes.XHIGH_UNIT
        return res_string_spice(name, core_resistors(), **string_parameters(unit))
    if name == "rc_filter":
        string = res_string_spice(name, FILTER_STRING, **string_parameters(sizes.RC_UNIT))
        array = mim_array_spice(name, *c0_grid(), sizes.C0_UNIT["w"], sizes.C0_UNIT["l"],
                                ports=("VREF", "VSS"))
        body = [line for line in array.splitlines()[1:-1]]
        lines = string.splitlines()
        return "\n".join(lines[:-1] + body + lines[-1:]) + "\n"
    raise KeyError(name)


def c0_grid():
    """C0's units as a square array."""
    side = round(sizes.C0_UNITS ** 0.5)
    if side * side != sizes.C0_UNITS:
        raise ValueError(f"C0 has {sizes.C0_UNITS} units, which fill no square array")
    return side, side


CELLS = {"pnp_core": pnp_core, "rstring": rstring, "rstring_xhigh": rstring_xhigh,
         "rc_filter": rc_filter}


def build(name, out):
    cell = CELLS[name]()
    out = Path(out)
    tcl = out / "tcl" / f"{name}.tcl"
    mag = out / "mag" / f"{name}.mag"
    gds = out / "gds" / f"{name}.gds"
    for path in (tcl, mag, gds):
        path.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(output_script(cell, mag.parent.resolve(), gds.resolve()))
    magic.run(tcl, [mag, gds], log=out / "magic" / f"{name}.txt")
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build one cell of the bandgap reference.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        build(args.cell, args.out)
    except magic.MagicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
