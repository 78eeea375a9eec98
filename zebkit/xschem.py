"""Netlists an xschem schematic into a SPICE subcircuit for LVS and the benches."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RCFILE = ROOT / "design" / "xschemrc"
# lvs_netlist makes the top level a real .subckt; the kit's rc would otherwise
# open a listening socket in batch runs.
SETTINGS = "set lvs_netlist 1; set bespice_listen_port {}; set undo_type memory"
# A testbench is netlisted as a plain deck with the simulation format of each device.
BENCH_SETTINGS = "set lvs_netlist 0; set bespice_listen_port {}; set undo_type memory"
PROBLEM = re.compile(r"error|warning|not found|missing", re.IGNORECASE)


class XschemError(RuntimeError):
    pass


def netlist(schematic, output, timeout=120, bench=False):
    """Write the netlist of schematic to output and return its text.

    A cell becomes a .subckt for LVS; a testbench (bench=True) a deck for ngspice.
    """
    schematic, output = Path(schematic), Path(output)
    if not schematic.is_file():
        raise XschemError(f"no schematic {schematic}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    env = dict(os.environ)
    home = Path(env.get("HOME") or tempfile.mkdtemp())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env["HOME"] = str(home)
    # -r keeps stderr open, so that a missing symbol is reported at all
    settings = BENCH_SETTINGS if bench else SETTINGS
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(RCFILE), "--tcl", settings,
               "-o", str(output.parent.resolve()), "-N", output.name, str(schematic.resolve())]
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise XschemError("xschem is not installed") from None
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem did not finish {schematic} within {timeout} s") from None
    problems = [line for line in done.stderr.splitlines() if PROBLEM.search(line)]
    if done.returncode:
        problems.append(f"xschem exited with status {done.returncode}")
    if not output.is_file():
        problems.append(f"xschem wrote no {output}")
    if problems:
        raise XschemError(f"{schematic}: " + "; ".join(problems))
    text = output.read_text()
    if "IS MISSING" in text:
        raise XschemError(f"{schematic}: a symbol is missing in the netlist")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--bench", action="store_true", help="netlist a testbench as a plain deck")
    args = parser.parse_args(argv)
    try:
        netlist(args.schematic, args.output, bench=args.bench)
    except XschemError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
