import re
import subprocess
from pathlib import Path

import pytest

from zebkit import magic
from zebkit.mim_array import mim_array
from zebkit.res_string import res_string
from zebkit.tcl import Rect, Script, output_script

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setenv("ZEBKIT_CASE_OUT", str(tmp_path))
    return tmp_path


def test_good_script_passes(out):
    magic.run(CASES / "magic_good.tcl", [out / "good.mag"])
    assert (out / "good.mag").is_file()


def test_error_line_fails(out):
    with pytest.raises(magic.MagicError, match="nolayer|Unrecognized"):
        magic.run(CASES / "magic_error.tcl", [out / "good.mag"])


def test_script_that_stops_fails(out):
    with pytest.raises(magic.MagicError, match="no_such_command|stopped before the end"):
        magic.run(CASES / "magic_stops.tcl", [out / "good.mag"])


def test_missing_output_fails(out):
    with pytest.raises(magic.MagicError, match="wrote no"):
        magic.run(CASES / "magic_no_output.tcl", [out / "unsaved.mag"])


def test_stale_output_is_not_taken_for_new(out):
    (out / "unsaved.mag").write_text("left from an earlier run\n")
    with pytest.raises(magic.MagicError, match="wrote no"):
        magic.run(CASES / "magic_no_output.tcl", [out / "unsaved.mag"])


def test_missing_script_fails(out):
    with pytest.raises(magic.MagicError, match="no Tcl file"):
        magic.run(CASES / "absent.tcl", [out / "good.mag"])


def test_missing_magic_fails(out):
    with pytest.raises(magic.MagicError, match="not installed"):
        magic.run(CASES / "magic_good.tcl", [out / "good.mag"], magic="magic-absent")


def test_time_out_fails(out):
    with pytest.raises(magic.MagicError, match="did not finish"):
        magic.run(CASES / "magic_good.tcl", [out / "good.mag"], timeout=0.01)


def test_missing_kit_fails(out, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.run(CASES / "magic_good.tcl", [out / "good.mag"])
    with pytest.raises(magic.MagicError, match="nokit"):
        monkeypatch.setenv("PDK_ROOT", str(out))
        magic.run(CASES / "magic_good.tcl", [out / "good.mag"], kit="nokit")


@pytest.mark.parametrize("line", ["Error parsing \"x.tcl\": invalid command name \"foo\"",
                                  "Unrecognized layer: nolayer",
                                  "File x.mag couldn't be read"])
def test_error_lines_are_found(line):
    assert magic.error_lines(f"Loading sky130A Device Generator Menu ...\n{line}\n") == [line]


def test_start_up_lines_are_not_errors():
    text = ("Processing system .magicrc file\n"
            "The following types are not handled by extraction and will be treated as non-electrical types:\n"
            "    ubm \n")
    assert magic.error_lines(text) == []


def test_cell_box_covers_the_written_gds(tmp_path):
    from zebkit.pnp_array import pnp_array
    from zebkit.tcl import output_script

    cell = pnp_array("pnp_probe", 1, 8)
    script = tmp_path / "pnp_probe.tcl"
    gds = tmp_path / "pnp_probe.gds"
    script.write_text(output_script(cell, tmp_path, gds))
    magic.run(script, [gds])
    done = subprocess.run(["klayout", "-b", "-r", str(CASES / "gds_bbox.py"), "-rd", f"gds={gds}"],
                          capture_output=True, text=True, check=True)
    line = [text for text in done.stdout.splitlines() if text.startswith("bbox = ")]
    assert len(line) == 1, done.stdout + done.stderr
    box = cell.bbox
    assert [int(v) for v in line[0].split()[2:]] == [box.x0, box.y0, box.x1, box.y1]


# Magic's full rules on primitives that no signed-off cell uses yet

def drc_count(cell, folder):
    """Violations that Magic's full rules find in a cell, counted after a full check."""
    script = folder / f"{cell.name}.tcl"
    text = output_script(cell, folder, folder / f"{cell.name}.gds")
    script.write_text(text.replace('puts "zebkit: script finished"',
                                   'drc on\ndrc check\ndrc catchup\n'
                                   'puts "drc count = [drc list count total]"\n'
                                   'puts "zebkit: script finished"'))
    output = magic.run(script, [folder / f"{cell.name}.gds"])
    counts = re.findall(r"^drc count = (\d+)$", output, re.MULTILINE)
    assert len(counts) == 1, output[-2000:]
    return int(counts[0])


def test_mim_array_with_dummies_is_clean(tmp_path):
    assert drc_count(mim_array("probe", 2, 3, 5.0, 4.0, dummies=True), tmp_path) == 0


def test_smallest_xhigh_po_string_is_clean(tmp_path):
    cell = res_string("probe", [("A", 3, "P", "Q"), ("B", 4, "Q", "R")], "res_xhigh_po", 0.35, 0.51,
                      dummies=1)
    assert drc_count(cell, tmp_path) == 0


def test_drc_count_sees_a_violation(tmp_path):
    # a metal1 sliver under the rule width, so the count above can tell clean from not
    script = Script("probe")
    script.paint("metal1", Rect(0, 0, 100, 1000))
    assert drc_count(script.cell(), tmp_path) > 0
