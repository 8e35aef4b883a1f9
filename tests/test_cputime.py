"""Bench CPU table: reading the ngspice logs, the budgets, and one real run."""

import os
import resource
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from barnacle import cputime

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cputime"
CLEAN = (CASES / "clean_log.txt").read_text()
TICK = os.sysconf("SC_CLK_TCK")
STAT = "13233 (ngspice) S 12654 13233 10993 0 -1 4194304 5100 0 0 0 17 1 0 0 20 0 1 0 477997"
ELAPSED = "Total elapsed time (seconds) = 0.186"


def write_runs(folder, logs):
    """Run folders under folder, such as spec/ac/tt_1v20, each with its run.log text (None for none)."""
    for place, text in logs.items():
        run = folder / place
        run.mkdir(parents=True)
        if text is not None:
            (run / "run.log").write_text(text)
    return folder


def log_with(stat=None, elapsed=None):
    """The clean log with its stat or elapsed line replaced."""
    text = CLEAN
    if stat is not None:
        text = text.replace(next(line for line in CLEAN.splitlines() if "(ngspice)" in line), stat)
    if elapsed is not None:
        text = text.replace(ELAPSED, elapsed)
    return text


def read(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return cputime.read_log(path)


# clean log
def test_clean_log_is_read(tmp_path):
    assert read(tmp_path, CLEAN) == (pytest.approx(18 / TICK), pytest.approx(0.186))


def test_last_stat_and_elapsed_lines_count(tmp_path):
    text = CLEAN + STAT.replace(" 17 1 ", " 40 2 ") + "\nTotal elapsed time (seconds) = 0.5\n"
    assert read(tmp_path, text) == (pytest.approx(42 / TICK), pytest.approx(0.5))


def test_stat_line_behind_other_output_is_read(tmp_path):
    assert read(tmp_path, log_with(stat="Reference value :  1.98073e-02" + STAT))[0] == pytest.approx(18 / TICK)


# each limit, and just past it
def test_stat_line_of_fifteen_fields_is_read(tmp_path):
    fifteen = " ".join(STAT.split()[:15])
    assert read(tmp_path, log_with(stat=fifteen))[0] == pytest.approx(18 / TICK)


def test_stat_line_of_fourteen_fields_fails(tmp_path):
    fourteen = " ".join(STAT.split()[:14])
    with pytest.raises(SystemExit, match=r"run.log, line 46: the stat line has 14 fields, fewer than 15"):
        read(tmp_path, log_with(stat=fourteen))


def test_zero_ticks_are_read(tmp_path):
    assert read(tmp_path, log_with(stat=STAT.replace(" 17 1 ", " 0 0 ")))[0] == 0


def test_negative_ticks_fail(tmp_path):
    with pytest.raises(SystemExit, match=r"line 46: utime and stime \[17, -1\] include a negative count"):
        read(tmp_path, log_with(stat=STAT.replace(" 17 1 ", " 17 -1 ")))


@pytest.mark.parametrize("ticks", ["17 1.5", "x 1"])
def test_garbled_ticks_fail(tmp_path, ticks):
    with pytest.raises(SystemExit, match="line 46: utime and stime .* are not whole numbers"):
        read(tmp_path, log_with(stat=STAT.replace(" 17 1 ", f" {ticks} ")))


def test_zero_elapsed_time_is_read(tmp_path):
    assert read(tmp_path, log_with(elapsed="Total elapsed time (seconds) = 0"))[1] == 0


@pytest.mark.parametrize("seconds", ["-0.001", "0.1x", "nan", ""])
def test_garbled_elapsed_time_fails(tmp_path, seconds):
    with pytest.raises(SystemExit, match="line 45: the elapsed time .* is not a number of seconds"):
        read(tmp_path, log_with(elapsed=f"Total elapsed time (seconds) = {seconds}"))


# missing files and lines
def test_missing_run_log_fails(tmp_path):
    write_runs(tmp_path, {"spec/ac/tt_1v20": CLEAN, "spec/ac/ss_1v08": None})
    with pytest.raises(SystemExit, match=r"spec/ac/ss_1v08/run.log: no such file"):
        cputime.read_runs(tmp_path)


def test_log_without_stat_line_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"run.log: no ngspice stat line"):
        read(tmp_path, log_with(stat=""))


def test_log_without_elapsed_line_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"run.log: no elapsed time line"):
        read(tmp_path, log_with(elapsed=""))


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("")
    with pytest.raises(SystemExit, match="no run folders"):
        cputime.read_runs(tmp_path)


# rows
def test_fault_runs_are_rows_of_their_own(tmp_path):
    write_runs(tmp_path, {"spec/ac/tt_1v20": CLEAN, "spec/ac/ss_1v08_sample_14": CLEAN,
                          "faults/zbnc_off/run/spec/ac/tt_1v20": CLEAN})
    benches = cputime.read_runs(tmp_path)
    assert list(benches) == ["ac", "fault zbnc_off: ac"]
    assert [run[0] for run in benches["ac"]] == ["ss_1v08_sample_14", "tt_1v20"]


@pytest.mark.parametrize("runs", [[("tt_1v20", 1.0, 1.1), ("ss_1v08", 2.5, 2.6)],
                                  [("ss_1v08", 2.5, 2.6), ("tt_1v20", 1.0, 1.1)]])
def test_largest_run_in_either_order(runs):
    assert cputime.largest(runs)[:2] == ("ss_1v08", 2.5)
    row = cputime.table({"ac": runs})[2]
    assert row == "| ac | 2 | 3.50 | 100.0 % | 3.70 | 2.50 (ss_1v08) |"


# budgets
def test_bench_without_budget_fails():
    benches = {"ac": [("tt_1v20", 1.0, 1.0)], "fault zbnc_off: ac": [("tt_1v20", 1.0, 1.0)]}
    with pytest.raises(SystemExit, match="no CPU budget for fault zbnc_off: ac"):
        cputime.table(benches, 4, {"ac": 10})


def test_configuration_without_budgets_fails():
    with pytest.raises(SystemExit, match=r"no table \[fdccii\]"):
        cputime.read_budget(CASES / "budget.toml", "fdccii")


@pytest.mark.parametrize("cpu, marked", [(2.49, False), (2.5, False), (2.51, True)])
def test_over_budget_just_under_and_just_over(cpu, marked):
    assert cputime.over(cpu, 4, 10) is marked
    row = cputime.table({"ac": [("tt_1v20", cpu, cpu)]}, 4, {"ac": 10})[2]
    assert row.endswith(" | 10 | over |" if marked else " | 10 |  |")


def test_table_under_budget_file(tmp_path, capsys):
    folder = write_runs(tmp_path / "biquad", {"spec/ac/tt_1v20": CLEAN, "faults/zbnc_off/run/spec/ac/tt_1v20": CLEAN})
    assert cputime.main([str(folder), "--budget", str(CASES / "budget.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("| extracted CPU s | budget s | over |")
    assert lines[4].startswith("| total | 2 | ")
    assert lines[-1] == "budgets of this configuration: 20 CPU s"


def test_project_budgets_cover_every_bench():
    with open(ROOT / "benches" / "cpu_budget.toml", "rb") as handle:
        budgets = tomllib.load(handle)
    for name in ("primitives", "fdccii", "biquad"):
        with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
            benches = {bench["name"] for bench in tomllib.load(handle)["bench"]}
        # conditions and noise run under make conditions and make noise, signoff sims that print no table
        benches -= {"conditions", "noise"}
        assert benches <= set(cputime.read_budget(ROOT / "benches" / "cpu_budget.toml", name)[1]), name
    assert budgets["slowdown"] == 4


def test_decks_end_their_control_block_with_the_cpu_lines():
    ending = "\n".join([*cputime.CONTROL_LINES, ".endc"]) + "\n"
    for name in ("primitives", "fdccii", "biquad"):
        with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
            decks = [ROOT / bench["deck"] for bench in tomllib.load(handle)["bench"]]
        assert decks
        for deck in decks:
            assert ending in deck.read_text(), deck
    # and every biquad deck, whether a configuration runs it or not
    for deck in (ROOT / "benches" / "biquad").glob("*.sp"):
        assert ending in deck.read_text(), deck


# one real ngspice run
def test_cpu_agrees_with_the_kernel_and_the_wall_clock(tmp_path):
    shutil.copy(CASES / "rc.sp", tmp_path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(tmp_path / "run.log", "w") as log:
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "rc.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                       env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120, check=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    cpu, wall = cputime.read_log(tmp_path / "run.log")
    assert "No. of Data Rows : 600008" in (tmp_path / "run.log").read_text()
    assert cpu > 0.5
    assert cpu == pytest.approx(children, rel=0.1, abs=0.05)
    assert 0.5 * wall <= cpu <= 1.05 * wall
