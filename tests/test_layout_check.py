import os
import random
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "python3")
CHECK = ROOT / "design" / "bandgap" / "layout_check.py"
BUILT = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_cases")
    subprocess.run([PYTHON, str(ROOT / "tests" / "cases" / "layout_cases.py"), str(folder)],
                   check=True, capture_output=True, timeout=120)
    return folder


def check(gds, *expect):
    command = [PYTHON, str(CHECK), str(gds)] + [f"--expect={row}" for row in expect]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def test_closed_ring_passes(cases):
    status, out, _ = check(cases / "ring_closed.gds", "ring_closed=1,4")
    assert status == 0, out
    assert "rings 1 of 1 (1 p-substrate, smallest width 0.600 um); dummies 4 of 4 (4 res_high_po)" in out
    assert "ring: p-substrate on VSS at (-1.600, -1.600) um" in out


def test_ring_open_by_one_grid_step_is_no_ring(cases):
    status, out, _ = check(cases / "ring_gap.gds", "ring_gap=1,4")
    assert status == 1
    assert ("ring_gap: tap loop around 5 devices is open by 0.005 um, so no guard ring "
            "at (-1.300, 5.632) um") in out
    assert "ring_gap: 0 guard rings where the table asks for 1" in out


def test_ring_side_without_licon_is_no_ring(cases):
    status, out, _ = check(cases / "ring_bare_side.gds", "ring_bare_side=1,4")
    assert status == 1
    assert "ring_bare_side: guard ring has no licon on its top side at (6.705, 12.960) um" in out


def test_table_row_is_used_without_expect(cases):
    status, out, _ = check(cases / "rstring.gds")
    assert status == 0, out
    assert "rstring: rings 1 of 1" in out


@pytest.mark.parametrize("case, count", [("dummies_short", 3), ("dummies_over", 5)])
def test_dummy_count_one_off_is_a_finding(cases, case, count):
    status, out, _ = check(cases / f"{case}.gds", f"{case}=1,4")
    assert status == 1
    assert f"{case}: {count} dummies where the table asks for 4" in out


def test_floating_dummy_terminal_is_a_finding(cases):
    status, out, _ = check(cases / "dummy_floating.gds", "dummy_floating=1,4")
    assert status == 1
    assert "dummy_floating: res_high_po head is floating at (0.705, 10.580) um" in out


# A listed miss: nets are named by their labels, so a dummy head on a piece of
# metal of its own that carries a VSS label counts as tied to the rail.
@pytest.mark.xfail(strict=True, reason="listed miss: a stray VSS label makes a rail of its own piece")
def test_rail_split_by_a_stray_label(cases):
    status, out, _ = check(cases / "rail_split.gds", "rail_split=1,4")
    assert status == 1, out


@pytest.mark.parametrize("case, status", [("capm_cross", 1), ("capm_clear", 0)])
def test_capm_edge_over_met1_by_one_grid_step(cases, case, status):
    found, out, _ = check(cases / f"{case}.gds", f"{case}=0,1")
    assert found == status, out
    assert ("capm.10: met1 straddles a capm edge at (0.000, 2.000) um" in out) == bool(status)
    assert "dummies 1 of 1 (1 mim)" in out


@pytest.mark.parametrize("case, status", [("capm_over_nwell", 0), ("capm_over_met1_island", 1)])
def test_capm_over_a_whole_shape_as_the_kit_deck_reads_it(cases, case, status):
    found, out, _ = check(cases / f"{case}.gds", f"{case}=0,1")
    assert found == status, out
    assert ("capm.10: met1 lies under capm" in out) == bool(status)


@pytest.mark.parametrize("case", ["widths_wide_first", "widths_narrow_first"])
def test_smallest_width_is_the_smaller_in_either_order(cases, case):
    status, out, _ = check(cases / f"{case}.gds", f"{case}=2,2")
    assert status == 0, out
    assert out.splitlines()[0].startswith(f"{case}: rings 2 of 2 (2 p-substrate, smallest width 0.595 um)")
    assert "smallest width 0.600 um" in out


def test_mos_with_every_terminal_on_vss_is_a_dummy(cases):
    status, out, _ = check(cases / "mos_dummy.gds", "mos_dummy=0,1")
    assert status == 0, out
    assert "dummies 1 of 1 (1 nmos)" in out


def test_bad_expect_is_refused(cases):
    status, _, err = check(cases / "ring_closed.gds", "ring_closed=1")
    assert status == 2
    assert "CELL=RINGS,DUMMIES" in err


def random_bytes(folder):
    path = folder / "random.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(7).randbytes(4096))
    return path


def truncated(folder):
    path = folder / "truncated.gds"
    path.write_bytes((folder / "ring_closed.gds").read_bytes()[:2000])
    return path


@pytest.mark.parametrize("make, expect, message", [
    (lambda folder: folder / "absent.gds", "absent=1,4", "no such file"),
    (random_bytes, "random=1,4", "not a GDS file"),
    (garbled, "garbled=1,4", "cannot be read"),
    (truncated, "ring_closed=1,4", "cannot be read"),
    (lambda folder: folder / "two_tops.gds", "two_tops=1,4", "2 top cells"),
    (lambda folder: folder / "ring_closed.gds", "other=1,4", "no row in the table"),
    (lambda folder: folder / "no_tap.gds", "no_tap=1,4", "no tap shapes"),
])
def test_unreadable_file_exits_2(cases, make, expect, message):
    status, out, err = check(make(cases), expect)
    assert status == 2
    assert out == ""
    assert err.startswith("error: ") and message in err
    assert len(err.strip().splitlines()) == 1


# make test builds the cells first, so a missing GDS fails here as the check itself would
@pytest.mark.parametrize("cell, dummies", [("pnp_core", "28 of 28 (28 pnp)"),
                                           ("rstring", "4 of 4 (4 res_high_po)"),
                                           ("rstring_xhigh", "4 of 4 (4 res_xhigh_po)"),
                                           ("rc_filter", "4 of 4 (4 res_high_po)")])
def test_built_cell_passes(cell, dummies):
    status, out, err = check(BUILT / f"{cell}.gds")
    assert status == 0, out + err
    assert out.startswith(f"{cell}: rings 1 of 1 (1 p-substrate, smallest width 0.600 um); "
                          f"dummies {dummies}")
