"""Cells of the bandgap reference, built from zebkit primitives.

Run as a script to write one cell's Tcl and have Magic turn it into .mag and GDS.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from zebkit import magic  # noqa: E402
from zebkit.pnp_array import pnp_array  # noqa: E402
from zebkit.tcl import output_script  # noqa: E402


def pnp_core():
    return pnp_array("pnp_core", k=4, n=8, unit="W0p68L0p68")


CELLS = {"pnp_core": pnp_core}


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
