"""Count of solver failures of the bandgap's schematic over the five corners and three supplies.

signoff sim runs the op bench with mismatch samples and every other bench once at each corner
and supply, two simulations at a time. The count then reads the log of every run for an ngspice
error line, for figures that the bench withheld and for a node more than 0.5 V outside the
rails, and lists each failed run with its corner, supply and sample.
"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from zebkit.linear_sim import SimError, markdown, read_parts, rst  # noqa: E402

CONFIG = "signoff/bandgap.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SUPPLIES = (1.62, 1.8, 1.98)
MISMATCH_BENCH = "op"
SAMPLES = 100
SEED = 0
MOST_JOBS = 2
RAIL_MARGIN = 0.5
# node voltages that a bench may print; current figures such as idd_ua are left out
NODES = ("vref", "vbg", "va", "x", "y", "gate", "a2out")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small", re.IGNORECASE)
GUARD = re.compile(r"\bno (\w+ )?figures? (is|are) printed\b")
CIRCUIT = re.compile(r"^Circuit:", re.MULTILINE)
# a control section that ran to its end, or a quit in it
FINISHED = re.compile(r"^(Note: Simulation executed from \.control section|ngspice-\d+ done)", re.MULTILINE)
# the counts of a run, by their fields in Run
KINDS = ("errors", "withheld", "outside", "unread")


class CountError(RuntimeError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    supply: float
    sample: int = 0
    errors: list = field(default_factory=list)
    withheld: list = field(default_factory=list)
    outside: list = field(default_factory=list)
    unread: str = ""
    nodes: list = field(default_factory=list)

    def kinds(self):
        return [kind for kind in KINDS if getattr(self, kind)]

    def detail(self):
        parts = []
        if self.unread:
            parts.append(f"unread: {self.unread}")
        if self.errors:
            more = len(self.errors) - 1
            parts.append(f"ngspice error: {self.errors[0]}"
                         + (f" (and {more} more line{'s' if more > 1 else ''})" if more else ""))
        if self.withheld:
            parts.append("withheld: " + "; ".join(self.withheld))
        if self.outside:
            parts.append("outside the rails: " + ", ".join(self.outside))
        return "; ".join(parts)


# configuration

def read_config(path=CONFIG):
    """Corner names, benches as {name: "deck" or "command"} and the figures that the rows read, by bench."""
    try:
        parts = read_parts(ROOT / path, ROOT)
    except SimError as error:
        raise CountError(str(error)) from None
    corners = [entry["name"] for part in parts for entry in part.get("corner", [])]
    benches = {entry["name"]: "command" if "command" in entry else "deck"
               for part in parts for entry in part.get("bench", [])}
    figures = {}
    for part in parts:
        for row in part.get("spec", []):
            bench, _, name = row.get("figure", "").partition(".")
            if bench in benches:
                figures.setdefault(bench, set()).add(name.lower())
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise CountError(f"{path} has no corner {missing[0]}")
    if MISMATCH_BENCH not in benches:
        raise CountError(f"{path} has no bench {MISMATCH_BENCH}")
    return corners, benches, figures


def commands(config, benches, out, jobs):
    """The two signoff sim command lines, mismatch first; they run one after the other."""
    if not 1 <= jobs <= MOST_JOBS:
        raise CountError(f"jobs must lie between 1 and {MOST_JOBS}")
    points = ["--schematic", "--corner", ",".join(CORNERS), "--at", "vdd=" + ",".join(map(str, SUPPLIES)),
              "-j", str(jobs)]
    others = [name for name in benches if name != MISMATCH_BENCH]
    return [["signoff", "sim", config, MISMATCH_BENCH, *points, "--samples", str(SAMPLES), "--seed", str(SEED),
             "--out", str(Path(out) / "mismatch")],
            ["signoff", "sim", config, *others, *points, "--samples", "0", "--out", str(Path(out) / "benches")]]


# one run's log

def read_log(path):
    """The text of an ngspice log that ran to its end; a missing, cut or garbled log fails."""
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise CountError(f"no {Path(path).name}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CountError(f"{Path(path).name} cannot be read: {error}") from None
    if "\0" in text or not CIRCUIT.search(text):
        raise CountError(f"{Path(path).name} is no ngspice log")
    if not FINISHED.search(text):
        raise CountError(f"{Path(path).name} stops before ngspice finished")
    return text


def read_output(path):
    """A bench command's own output, which holds its figures."""
    try:
        return Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise CountError(f"no {Path(path).name}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CountError(f"{Path(path).name} cannot be read: {error}") from None


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def figures(text):
    """Every name = value line as {name: [values]}; a value that is no number stays a string."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = match[2]
        found.setdefault(match[1].lower(), []).append(value)
    return found


def is_number(value):
    return isinstance(value, float) and math.isfinite(value)


def withheld(text, found, expected):
    """Why the bench printed no usable figures: its guard line, no figure at all, or an expected one missing."""
    reasons = [line.strip() for line in text.splitlines() if GUARD.search(line)]
    reasons += [f"no {name}" for name in sorted(expected) if name not in found]
    for name, values in found.items():
        wrong = [value for value in values if not is_number(value)]
        if wrong:
            reasons.append(f"{name} printed as {str(wrong[0])!r}")
    if not found and not reasons:
        reasons.append("no name = value figure")
    return reasons


def outside_rails(found, supply):
    """Each node figure that lies more than RAIL_MARGIN below VSS or above the supply."""
    return [f"{name} = {value:.6g} V" for name in NODES for value in found.get(name, [])
            if is_number(value) and not -RAIL_MARGIN <= value <= supply + RAIL_MARGIN]


def examine(run, folder, kind, expected):
    """Fill in RUN's counts from its folder; KIND is "deck" or "command"."""
    folder = Path(folder)
    try:
        log = read_log(folder / "run.log")
        shown = read_output(folder / "command.log") if kind == "command" else log
    except CountError as error:
        run.unread = str(error)
        if kind == "command" and (folder / "command.log").is_file():
            told = error_lines((folder / "command.log").read_text(errors="replace"))
            if told:
                run.unread += f" ({told[0]})"
        return run
    found = figures(shown)
    run.errors = error_lines(log)
    run.withheld = withheld(log if shown is log else log + "\n" + shown, found, expected)
    run.outside = outside_rails(found, run.supply)
    run.nodes = [name for name in NODES if name in found]
    return run


# every run

def folder_name(corner, supply, sample=0):
    """signoff's folder of one point: the point's text with every other character made _."""
    text = f"{corner} vdd={supply}" + (f" sample {sample}" if sample else "")
    return re.sub(r"[^\w.+-]", "_", text)


def collect(out, benches, figures_read):
    """Every run of both signoff sim runs in OUT, and the folders that belong to no point.

    The op runs of one point are found by their folder names, because signoff numbers the samples.
    A node that some runs of a bench print is expected in every run of it.
    """
    runs, strays = [], []
    for bench, kind in benches.items():
        mismatch = bench == MISMATCH_BENCH
        base = Path(out) / ("mismatch" if mismatch else "benches") / "spec" / bench
        present = {path.name for path in base.iterdir() if path.is_dir()} if base.is_dir() else set()
        expected = figures_read.get(bench, set())
        own = []
        for corner in CORNERS:
            for supply in SUPPLIES:
                if not mismatch:
                    name = folder_name(corner, supply)
                    present.discard(name)
                    own.append(examine(Run(bench, corner, supply), base / name, kind, expected))
                    continue
                pattern = re.compile(re.escape(folder_name(corner, supply)) + r"_sample_(\d+)")
                found = sorted((int(match[1]), name) for name in present if (match := pattern.fullmatch(name)))
                for sample, name in found:
                    present.discard(name)
                    own.append(examine(Run(bench, corner, supply, sample), base / name, kind, expected))
                own += [Run(bench, corner, supply, unread="no folder for this sample")
                        for _ in range(SAMPLES - len(found))]
                if len(found) > SAMPLES:
                    strays.append(f"{bench}/{folder_name(corner, supply)}: {len(found)} samples, not {SAMPLES}")

        printed = {name for run in own for name in run.nodes}
        for run in own:
            if not run.unread and not run.withheld:
                run.withheld = [f"no {name}" for name in NODES if name in printed and name not in run.nodes]
        runs += own
        strays += [f"{bench}/{name}" for name in sorted(present)]
    return runs, strays


# tables

def supply_text(supply):
    return f"{supply:g}"


def sample_text(run):
    if run.bench != MISMATCH_BENCH:
        return "none"
    return str(run.sample) if run.sample else "no folder"


def counted(runs, kind):
    return str(sum(1 for run in runs if getattr(run, kind)))


def totals_table(runs, benches):
    headings = ["Bench", "Runs", "ngspice error", "Figures withheld", "Node outside the rails", "Nodes read",
                "Unread"]
    records = []
    for bench in benches:
        own = [run for run in runs if run.bench == bench]
        nodes = [name for name in NODES if any(name in run.nodes for run in own)]
        records.append([bench, str(len(own)), counted(own, "errors"), counted(own, "withheld"),
                        counted(own, "outside"), ", ".join(nodes) or "none", counted(own, "unread")])
    return headings, records


def mismatch_table(runs):
    headings = ["Corner", "Supply (V)", "Runs", "ngspice error", "Figures withheld", "Node outside the rails",
                "Unread"]
    records = []
    for corner in CORNERS:
        for supply in SUPPLIES:
            own = [run for run in runs if run.bench == MISMATCH_BENCH and run.corner == corner
                   and run.supply == supply]
            records.append([corner, supply_text(supply), str(len(own)), counted(own, "errors"),
                            counted(own, "withheld"), counted(own, "outside"), counted(own, "unread")])
    return headings, records


CELL_NAMES = {"errors": "error", "withheld": "withheld", "outside": "outside the rails", "unread": "unread"}


def bench_table(runs, benches):
    """One run of each other bench at each point: none, or what failed in it."""
    others = [bench for bench in benches if bench != MISMATCH_BENCH]
    headings = ["Corner", "Supply (V)", *others]
    records = []
    for corner in CORNERS:
        for supply in SUPPLIES:
            record = [corner, supply_text(supply)]
            for bench in others:
                kinds = [kind for run in runs if (run.bench, run.corner, run.supply) == (bench, corner, supply)
                         for kind in run.kinds()]
                record.append(", ".join(CELL_NAMES[kind] for kind in dict.fromkeys(kinds)) or "none")
            records.append(record)
    return headings, records


def failure_table(runs):
    """Every failed run; runs that failed alike at one point without a folder share a line."""
    headings = ["Bench", "Corner", "Supply (V)", "Sample", "Failure"]
    lines = {}
    for run in runs:
        if run.kinds():
            key = (run.bench, run.corner, supply_text(run.supply), sample_text(run), run.detail())
            lines[key] = lines.get(key, 0) + 1
    return headings, [[*key[:4], key[4] + (f" ({count} runs)" if count > 1 else "")]
                      for key, count in lines.items()]


# the count

def run_signoff(out, benches, jobs, revision):
    """Both signoff sim runs, one after the other, and the record of the count in OUT/run.json."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.json").unlink(missing_ok=True)
    start = time.monotonic()
    for argv, name in zip(commands(CONFIG, benches, out, jobs), ("mismatch", "benches")):
        print(f"signoff sim: {name}", flush=True)
        log = out / f"{name}.log"
        try:
            with open(log, "w") as stream:
                done = subprocess.run(argv, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream,
                                      stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CountError("signoff is not installed") from None
        # 1 only says that some run failed or some row missed, which the count reads itself
        if done.returncode not in (0, 1):
            raise CountError(f"signoff sim exited with {done.returncode}; see {log}")
    record = {"revision": revision, "seconds": round(time.monotonic() - start), "jobs": jobs}
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_record(out):
    try:
        record = json.loads((out / "run.json").read_text())
        return {"revision": str(record["revision"]), "seconds": int(record["seconds"]), "jobs": int(record["jobs"])}
    except (OSError, ValueError, KeyError, TypeError):
        raise CountError(f"{out / 'run.json'} cannot be read, so no complete run is there") from None


def tables(runs, benches, record):
    at = f" at {record['revision']}" if record["revision"] else ""
    run = (f"make solver-count{at}, {len(runs)} runs, {record['jobs']} at once, "
           f"in {record['seconds'] / 60:.0f} min")
    found = [(f"Solver failures by bench on the schematic, {run}", *totals_table(runs, benches)),
             (f"{MISMATCH_BENCH} with {SAMPLES} mismatch samples at each corner and supply, from the same run",
              *mismatch_table(runs)),
             ("The other benches, one run at each corner and supply without mismatch, from the same run",
              *bench_table(runs, benches))]
    failed = failure_table(runs)
    if failed[1]:
        found.append(("Failed runs, from the same run", *failed))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count of solver failures of the bandgap's schematic.")
    parser.add_argument("--out", default=str(ROOT / "build" / "solver_count"), help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"simulations at once, at most {MOST_JOBS}")
    parser.add_argument("--revision", default="", help="the commit that the captions name")
    parser.add_argument("--rst", help="also write the tables as reStructuredText to this file")
    parser.add_argument("--read", action="store_true",
                        help="count the runs of the last count in --out again, without running signoff")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie between 1 and {MOST_JOBS}")
    out = Path(args.out).resolve()

    try:
        _, benches, figures_read = read_config()
        record = read_record(out) if args.read else run_signoff(out, benches, args.jobs, args.revision)
        runs, strays = collect(out, benches, figures_read)
    except CountError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    found = tables(runs, benches, record)
    for title, headings, records in found:
        print(f"\n{title}\n")
        print("\n".join(markdown(headings, records)))
    (out / "counts.json").write_text(json.dumps([asdict(run) for run in runs], indent=1) + "\n")
    if args.rst:
        text = [".. Written by design/bandgap/solver_count.py (make solver-count) from the run named in the "
                "first caption; do not edit.", ""]
        for title, headings, records in found:
            text += rst(title, headings, records)
        Path(args.rst).write_text("\n".join(text))

    failed = [run for run in runs if run.kinds()]
    print(f"\n{len(runs)} runs, {len(failed)} failed, {sum(1 for run in runs if run.unread)} unread, "
          f"in {record['seconds']} s")
    for stray in strays:
        print(f"error: a run folder of no point: {stray}", file=sys.stderr)
    return 1 if failed or strays else 0


if __name__ == "__main__":
    sys.exit(main())
