"""Runs Magic in batch on a Tcl file with the kit's magicrc.

A run fails on any error line in Magic's output, on a script that stops before
its last line, on a time-out and on a missing output file.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FINISHED = "zebkit: script finished"
ERROR_LINE = re.compile(r"(^|\W)(error|unrecognized|unknown|invalid|not found|can't|cannot|couldn't)\b",
                        re.IGNORECASE)
# Magic prints these on every start with the sky130A magicrc
BENIGN = (
    "The following types are not handled by extraction",
)


class MagicError(RuntimeError):
    pass


def magicrc(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise MagicError(f"no magicrc for kit {kit} under PDK_ROOT")
    return path


def error_lines(output):
    return [line for line in output.splitlines()
            if ERROR_LINE.search(line) and not line.startswith(BENIGN)]


def run(script, outputs, log=None, kit="sky130A", timeout=600, magic="magic"):
    """Run Magic on script and return its output; raise MagicError on any failure."""
    script = Path(script)
    if not script.is_file():
        raise MagicError(f"no Tcl file {script}")
    for path in outputs:
        Path(path).unlink(missing_ok=True)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), str(script)]
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise MagicError(f"{magic} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish {script} within {timeout} s") from None
    output = done.stdout + done.stderr
    if log:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        Path(log).write_text(output)

    problems = error_lines(output)
    if done.returncode:
        problems.append(f"Magic exited with status {done.returncode}")
    if FINISHED not in output:
        problems.append(f"Magic stopped before the end of {script}")
    problems += [f"Magic wrote no {path}" for path in outputs if not Path(path).is_file()]
    if problems:
        raise MagicError(f"{script}: " + "; ".join(problems))
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("script")
    parser.add_argument("--output", action="append", default=[], help="a file the script must write")
    parser.add_argument("--log")
    args = parser.parse_args(argv)
    try:
        run(args.script, args.output, args.log)
    except MagicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
