"""Tests of design/bandgap/solver_count.py on logs written for the tests; no simulation runs."""

import json
from pathlib import Path

import pytest

from spice import load_script

CASES = Path(__file__).resolve().parent / "cases"

count = load_script("design/bandgap/solver_count.py")
OP = (CASES / "solver_count_op.out").read_text()
OP_FAILED = (CASES / "solver_count_op_failed.out").read_text()
OP_CUT = (CASES / "solver_count_op_cut.out").read_text()
PSRR_STALLED = (CASES / "solver_count_psrr_stalled.out").read_text()
LOOP_RUN = (CASES / "solver_count_loop_run.out").read_text()
LOOP_COMMAND = (CASES / "solver_count_loop_command.out").read_text()
BENCHES = {"op": "deck", "psrr": "deck", "loop": "command"}
READ = {"op": {"vref"}, "psrr": {"psrr_db"}, "loop": {"pm_deg"}}


def examined(tmp_path, log, kind="deck", expected=("vref",), supply=1.8, command=None, bench="op"):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    if command is not None:
        (tmp_path / "command.log").write_text(command)
    return count.examine(count.Run(bench, "tt", supply), tmp_path, kind, set(expected))


def with_line(log, old, new):
    assert old in log
    return log.replace(old, new)


# one run

def test_clean_run_counts_zero(tmp_path):
    run = examined(tmp_path, OP)
    assert run.kinds() == []
    assert run.nodes == ["vref", "vbg", "va", "x", "y"]


def test_failed_operating_point_counts_an_error_and_a_withheld_figure(tmp_path):
    run = examined(tmp_path, OP_FAILED, supply=1.62)
    assert run.kinds() == ["errors", "withheld"]
    assert run.errors[0] == "Error: The operating point could not be simulated successfully."
    assert "op simulation(s) aborted" in run.errors
    assert "op: the operating point failed, so no figure is printed" in run.withheld
    assert "no vref" in run.withheld


def test_error_line_alone_counts_an_error(tmp_path):
    log = with_line(OP, "vref = 1.21935\n", "Error: RHS \"v(xdut.gate)\" invalid\nvref = 1.21935\n")
    assert examined(tmp_path, log).kinds() == ["errors"]


def test_figure_named_error_is_no_error_line():
    assert count.error_lines("error = 0\nerror_count = 2\nerrors: none\n") == []


def test_failed_measure_counts_as_an_error_line():
    assert count.error_lines("Error: measure  tx  when(WHEN) : out of interval\n") == [
        "Error: measure  tx  when(WHEN) : out of interval"]


@pytest.mark.parametrize("value, supply, outside", [
    ("-0.5001", 1.8, True),
    ("-0.4999", 1.8, False),
    ("2.3001", 1.8, True),
    ("2.2999", 1.8, False),
    ("2.1201", 1.62, True),
    ("2.1199", 1.62, False),
    ("2.4801", 1.98, True),
    ("2.4799", 1.98, False),
    ("-112345.6", 1.8, True),
])
def test_node_against_the_rails_of_its_supply(tmp_path, value, supply, outside):
    run = examined(tmp_path, with_line(OP, "vbg = 1.21935\n", f"vbg = {value}\n"), supply=supply)
    assert run.kinds() == (["outside"] if outside else [])
    if outside:
        assert run.outside == [f"vbg = {float(value):.6g} V"]


@pytest.mark.parametrize("line", ["vref = 1.21935\n", "x = 0.759357\n"])
def test_every_node_name_is_read(tmp_path, line):
    name = line.split()[0]
    run = examined(tmp_path, with_line(OP, line, f"{name} = 2.31\n"))
    assert run.outside == [f"{name} = 2.31 V"]


def test_current_figures_and_other_names_are_not_held_to_the_rails(tmp_path):
    log = with_line(OP, "idd_ua = 19.3707\n", "idd_ua = 19370.7\n")
    log = with_line(log, "gate_v = 0.603145\n", "gate_v = -3.1\n")
    assert examined(tmp_path, log).kinds() == []


def test_future_node_names_are_read(tmp_path):
    log = with_line(OP, "a2out_v = 1.78135\n", "a2out_v = 1.78135\ngate = 0.603145\na2out = 2.31\n")
    run = examined(tmp_path, log)
    assert run.outside == ["a2out = 2.31 V"]
    assert run.nodes == ["vref", "vbg", "va", "x", "y", "gate", "a2out"]


def test_guard_line_withholds(tmp_path):
    run = examined(tmp_path, PSRR_STALLED, expected=["psrr_db"], supply=1.98, bench="psrr")
    assert run.kinds() == ["withheld"]
    assert run.withheld == ["psrr: the operating point is not a running core, so no figure is printed",
                            "no psrr_db"]


def test_settling_guard_withholds(tmp_path):
    log = with_line(OP, "vref = 1.21935\n",
                    "tran: the run does not end in a running, steady core, so no settling figure is printed\n"
                    "vref = 1.21935\n")
    assert examined(tmp_path, log).kinds() == ["withheld"]


def test_missing_expected_figure_withholds(tmp_path):
    run = examined(tmp_path, with_line(OP, "vref = 1.21935\n", ""))
    assert run.withheld == ["no vref"]


def test_no_figure_at_all_withholds(tmp_path):
    log = "\n".join(line for line in OP.splitlines() if " = " not in line or line.startswith("Doing")) + "\n"
    run = examined(tmp_path, log, expected=())
    assert run.withheld == ["no name = value figure"]


@pytest.mark.parametrize("printed", ["", "nan", "1.2x5"])
def test_figure_without_a_number_withholds(tmp_path, printed):
    run = examined(tmp_path, with_line(OP, "vbg = 1.21935\n", f"vbg = {printed}\n"))
    assert run.withheld == [f"vbg printed as {printed!r}"]
    assert run.outside == []


# logs that cannot be read

def test_missing_log_is_unread(tmp_path):
    run = examined(tmp_path, None)
    assert run.kinds() == ["unread"]
    assert run.unread == "no run.log"


def test_cut_log_is_unread(tmp_path):
    assert examined(tmp_path, OP_CUT).unread == "run.log stops before ngspice finished"


def test_deck_in_place_of_its_log_is_unread(tmp_path):
    deck = "* run at tt, 1.8 v, 27 c\n.include cells.spice\n.control\nop\necho \"vref = 1.2\"\n.endc\n.end\n"
    assert examined(tmp_path, deck).unread == "run.log is no ngspice log"


def test_binary_log_is_unread(tmp_path):
    (tmp_path / "run.log").write_bytes(b"Circuit: \xff\xfe\x00\x01")
    run = count.examine(count.Run("op", "tt", 1.8), tmp_path, "deck", {"vref"})
    assert run.unread.startswith("run.log cannot be read")


def test_empty_log_is_unread(tmp_path):
    assert examined(tmp_path, "").unread == "run.log is no ngspice log"


# a bench run by a command

def test_command_bench_reads_its_figures_from_its_own_output(tmp_path):
    run = examined(tmp_path, LOOP_RUN, "command", ["pm_deg"], command=LOOP_COMMAND, bench="loop")
    assert run.kinds() == []


def test_command_bench_guard_in_the_ngspice_log_withholds(tmp_path):
    log = LOOP_RUN[:LOOP_RUN.index("ugf ")] + (
        "loop: the loop gain at 1 Hz is not positive, real and above 20 dB, so no figure is printed\n"
        "Note: Simulation executed from .control section \n")
    run = examined(tmp_path, log, "command", ["pm_deg"], command="loop: 48 gates moved from GATE\n", bench="loop")
    assert run.withheld == ["loop: the loop gain at 1 Hz is not positive, real and above 20 dB, "
                            "so no figure is printed", "no pm_deg"]


def test_command_bench_without_its_output_is_unread(tmp_path):
    run = examined(tmp_path, LOOP_RUN, "command", ["pm_deg"], bench="loop")
    assert run.unread == "no command.log"


def test_command_that_stopped_before_ngspice_is_unread_with_its_error(tmp_path):
    run = examined(tmp_path, None, "command", ["pm_deg"], command="error: no MOS gate is on net GATE\n", bench="loop")
    assert run.unread == "no run.log (error: no MOS gate is on net GATE)"


# every run of a count

@pytest.fixture
def small(monkeypatch):
    monkeypatch.setattr(count, "CORNERS", ("tt", "ss_cold"))
    monkeypatch.setattr(count, "SUPPLIES", (1.62, 1.8))
    monkeypatch.setattr(count, "SAMPLES", 2)


def write_tree(out, op=OP, psrr=None):
    """Logs of every point, as signoff sim leaves them in OUT."""
    for corner in count.CORNERS:
        for supply in count.SUPPLIES:
            for sample in range(1, count.SAMPLES + 1):
                folder = out / "mismatch" / "spec" / "op" / count.folder_name(corner, supply, sample)
                folder.mkdir(parents=True)
                (folder / "run.log").write_text(op)
            folder = out / "benches" / "spec" / "psrr" / count.folder_name(corner, supply)
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(psrr or PSRR_STALLED.replace(
                "psrr: the operating point is not a running core, so no figure is printed", "psrr_db = 72.5"))
            folder = out / "benches" / "spec" / "loop" / count.folder_name(corner, supply)
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(LOOP_RUN)
            (folder / "command.log").write_text(LOOP_COMMAND)
    (out / "run.json").write_text(json.dumps({"revision": "abc1234", "seconds": 120, "jobs": 2}))


def test_folder_names_follow_signoff():
    assert count.folder_name("ss_cold", 1.62, 7) == "ss_cold_vdd_1.62_sample_7"
    assert count.folder_name("tt", 1.8) == "tt_vdd_1.8"


def test_clean_tree_counts_zero(tmp_path, small):
    write_tree(tmp_path)
    runs, strays = count.collect(tmp_path, BENCHES, READ)
    assert len(runs) == 4 * 2 + 4 + 4
    assert [run for run in runs if run.kinds()] == [] and strays == []


def test_missing_sample_folder_is_unread(tmp_path, small):
    write_tree(tmp_path)
    (tmp_path / "mismatch" / "spec" / "op" / "ss_cold_vdd_1.8_sample_2" / "run.log").unlink()
    (tmp_path / "mismatch" / "spec" / "op" / "ss_cold_vdd_1.8_sample_2").rmdir()
    runs, _ = count.collect(tmp_path, BENCHES, READ)
    unread = [run for run in runs if run.unread]
    assert [(run.corner, run.supply, run.sample, run.unread) for run in unread] == [
        ("ss_cold", 1.8, 0, "no folder for this sample")]
    assert len(runs) == 16


def test_missing_bench_folder_is_unread(tmp_path, small):
    write_tree(tmp_path)
    for path in (tmp_path / "benches" / "spec" / "psrr" / "tt_vdd_1.62").iterdir():
        path.unlink()
    (tmp_path / "benches" / "spec" / "psrr" / "tt_vdd_1.62").rmdir()
    runs, _ = count.collect(tmp_path, BENCHES, READ)
    assert [(run.bench, run.corner, run.supply) for run in runs if run.unread] == [("psrr", "tt", 1.62)]


def test_folder_of_no_point_is_a_stray(tmp_path, small):
    write_tree(tmp_path)
    (tmp_path / "mismatch" / "spec" / "op" / "ff_hot_vdd_1.8_sample_1").mkdir()
    (tmp_path / "mismatch" / "spec" / "op" / "tt_vdd_1.8_sample_3").mkdir()
    _, strays = count.collect(tmp_path, BENCHES, READ)
    assert strays == ["op/tt_vdd_1.8: 3 samples, not 2", "op/ff_hot_vdd_1.8_sample_1"]


def test_node_that_one_run_leaves_out_is_withheld(tmp_path, small):
    write_tree(tmp_path)
    log = tmp_path / "mismatch" / "spec" / "op" / "tt_vdd_1.62_sample_2" / "run.log"
    log.write_text(with_line(OP, "vbg = 1.21935\n", ""))
    runs, _ = count.collect(tmp_path, BENCHES, READ)
    failed = [run for run in runs if run.kinds()]
    assert [(run.corner, run.supply, run.sample, run.withheld) for run in failed] == [
        ("tt", 1.62, 2, ["no vbg"])]


def test_failures_are_listed_with_corner_supply_and_sample(tmp_path, small):
    write_tree(tmp_path, psrr=PSRR_STALLED)
    log = tmp_path / "mismatch" / "spec" / "op" / "ss_cold_vdd_1.62_sample_1" / "run.log"
    log.write_text(OP_FAILED)
    runs, _ = count.collect(tmp_path, BENCHES, READ)
    headings, records = count.failure_table(runs)
    assert headings == ["Bench", "Corner", "Supply (V)", "Sample", "Failure"]
    assert records[0][:4] == ["op", "ss_cold", "1.62", "1"]
    assert records[0][4] == ("ngspice error: Error: The operating point could not be simulated successfully. "
                             "(and 1 more line); withheld: op: the operating point failed, so no figure is printed; "
                             "no vref")
    assert [record[:4] for record in records[1:]] == [["psrr", corner, supply, "none"] for corner in ("tt", "ss_cold")
                                                      for supply in ("1.62", "1.8")]


def test_tables_count_by_bench_and_point(tmp_path, small):
    write_tree(tmp_path)
    (tmp_path / "mismatch" / "spec" / "op" / "tt_vdd_1.8_sample_1" / "run.log").write_text(
        with_line(OP, "vbg = 1.21935\n", "vbg = -112345.6\n"))
    (tmp_path / "benches" / "spec" / "psrr" / "ss_cold_vdd_1.62" / "run.log").write_text(PSRR_STALLED)
    runs, _ = count.collect(tmp_path, BENCHES, READ)
    assert count.totals_table(runs, BENCHES)[1] == [
        ["op", "8", "0", "0", "1", "vref, vbg, va, x, y", "0"],
        ["psrr", "4", "0", "1", "0", "none", "0"],
        ["loop", "4", "0", "0", "0", "none", "0"]]
    assert count.mismatch_table(runs)[1][:2] == [["tt", "1.62", "2", "0", "0", "0", "0"],
                                                 ["tt", "1.8", "2", "0", "0", "1", "0"]]
    assert count.bench_table(runs, BENCHES)[1][2] == ["ss_cold", "1.62", "withheld", "none"]


# the command lines and the whole count

@pytest.fixture
def project(monkeypatch, small):
    monkeypatch.setattr(count, "read_config", lambda: (list(count.CORNERS), BENCHES, READ))

def test_commands_hold_two_simulations_at_once():
    mismatch, others = count.commands("signoff/bandgap.toml", {"op": "deck", "tc": "deck", "loop": "command"},
                                      "build/solver_count", 2)
    assert mismatch[:4] == ["signoff", "sim", "signoff/bandgap.toml", "op"]
    for argv in (mismatch, others):
        assert argv[argv.index("-j") + 1] == "2"
        assert argv[argv.index("--corner") + 1] == "tt,ss_cold,ss_hot,ff_cold,ff_hot"
        assert argv[argv.index("--at") + 1] == "vdd=1.62,1.8,1.98"
        assert "--schematic" in argv
    assert mismatch[mismatch.index("--samples") + 1] == "100"
    assert mismatch[mismatch.index("--seed") + 1] == "0"
    assert others[3:5] == ["tc", "loop"]
    assert others[others.index("--samples") + 1] == "0"
    assert others[-1] == str(Path("build/solver_count") / "benches")


@pytest.mark.parametrize("jobs", [0, 3])
def test_more_than_two_simulations_are_refused(jobs):
    with pytest.raises(count.CountError, match="between 1 and 2"):
        count.commands("signoff/bandgap.toml", BENCHES, "build/solver_count", jobs)


def test_config_without_a_locked_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[bench]]\nname = "op"\ndeck = "op.spice"\n')
    with pytest.raises(count.CountError, match="has no corner ss_cold"):
        count.read_config(config)


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[bench]\nname = ")
    with pytest.raises(count.CountError, match="cannot read"):
        count.read_config(config)


def test_config_of_the_project_names_every_bench():
    corners, benches, read = count.read_config()
    assert set(count.CORNERS) <= set(corners)
    assert benches["op"] == "deck" and benches["loop"] == "command"
    assert read["op"] == {"vref"} and read["tran"] == {"t_settle_us"}


def test_main_writes_the_tables_and_fails_on_a_failure(tmp_path, project, capsys):
    write_tree(tmp_path)
    rst = tmp_path / "tables.rst"
    assert count.main(["--out", str(tmp_path), "--read", "--rst", str(rst)]) == 0
    assert "Solver failures by bench on the schematic, make solver-count at abc1234, 16 runs" in rst.read_text()

    (tmp_path / "mismatch" / "spec" / "op" / "tt_vdd_1.8_sample_2" / "run.log").write_text(OP_FAILED)
    assert count.main(["--out", str(tmp_path), "--read", "--rst", str(rst)]) == 1
    assert "Failed runs, from the same run" in rst.read_text()
    assert "16 runs, 1 failed, 0 unread, in 120 s" in capsys.readouterr().out


def test_main_fails_on_an_unread_run(tmp_path, project):
    write_tree(tmp_path)
    (tmp_path / "benches" / "spec" / "loop" / "tt_vdd_1.8" / "command.log").unlink()
    assert count.main(["--out", str(tmp_path), "--read"]) == 1


def test_main_fails_on_a_stray_folder(tmp_path, project):
    write_tree(tmp_path)
    (tmp_path / "benches" / "spec" / "loop" / "tt_vdd_1.5").mkdir()
    assert count.main(["--out", str(tmp_path), "--read"]) == 1


def test_main_without_a_complete_run_fails(tmp_path, project, capsys):
    write_tree(tmp_path)
    (tmp_path / "run.json").unlink()
    assert count.main(["--out", str(tmp_path), "--read"]) == 1
    assert "no complete run is there" in capsys.readouterr().err


def test_main_refuses_a_third_simulation(tmp_path):
    with pytest.raises(SystemExit):
        count.main(["--out", str(tmp_path), "--jobs", "3"])
