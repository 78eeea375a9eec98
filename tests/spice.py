"""Runs ngspice decks and the project's benches for the tests, as signoff runs them."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

from zebkit.linear_sim import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.MULTILINE)


def load_script(path):
    """A script of the project, such as design/bandgap/pole.py, loaded as a module by its path."""
    path = ROOT / path
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(output):
    return {name: float(value) for name, value in FIGURE.findall(output)}


def run_deck(text, folder, timeout=300):
    """Run one deck with signoff's start-up file; return (figures, output, exit status)."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder),
                                                    HOME=str(folder)))
    output = done.stdout + done.stderr
    return figures(output), output, done.returncode


def without_subcircuits(deck):
    """The deck with every .subckt block taken out, as signoff drops the deck's copies of cells."""
    return re.sub(r"^\.subckt .*?^\.ends.*?$\n?", "", deck, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)


def bench_with(bench, standin, vdd=1.8, temp=27):
    """A built bench deck with its cells replaced by a stand-in text of subcircuits.

    The supply and temperature are set as signoff's header sets them.
    """
    deck = (ROOT / "build" / "bench" / f"{bench}.spice").read_text()
    title, _, rest = deck.partition("\n")
    return f"{title}\n.temp {temp}\n.param vdd={vdd}\n{standin}\n{without_subcircuits(rest)}"
