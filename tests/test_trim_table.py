"""Trim table: reading an earlier table's runs, and keeping them beside new ones."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import trim_table  # noqa: E402
from trim import table_runs  # noqa: E402


def test_reads_a_table_of_one_commit():
    kept = trim_table.kept_runs(CASES / "trim_table_one_commit.rst")
    assert set(kept) == {("tt", 1), ("tt", 2), ("slow", 1)}
    ran_at, day, netlist, values, reason = kept[("tt", 2)]
    assert (ran_at, day, netlist, reason) == ("7eee82d", "2026-12-20", "extracted", "")
    assert values["code"] == 27 and values["offset_mv"] == pytest.approx(0.840)
    assert kept[("slow", 1)][3:] == (None, "solver stop at 37.781 us")


def test_reads_a_table_of_two_commits():
    kept = trim_table.kept_runs(CASES / "trim_table_two_commits.rst")
    assert kept[("tt", 1)][:3] == ("7eee82d", "2026-12-20", "extracted")
    assert kept[("fast", 1)][:3] == ("5678def", "2026-12-21", "schematic")
    assert kept[("fast", 1)][3]["offset_signed_mv"] == pytest.approx(0.280)


def test_refuses_a_row_with_a_cell_missing(tmp_path):
    text = (CASES / "trim_table_two_commits.rst").read_text().replace("     - +0.280\n", "", 1)
    with pytest.raises(SystemExit, match="fast seed 1 has 4 cells"):
        table_runs(text)


def test_refuses_a_run_listed_twice():
    text = (CASES / "trim_table_two_commits.rst").read_text().replace("   * - fast\n     - 1", "   * - tt\n     - 1")
    with pytest.raises(SystemExit, match="tt seed 1 twice"):
        table_runs(text)


def test_refuses_a_commit_the_header_does_not_name(tmp_path):
    case = tmp_path / "table.rst"
    case.write_text((CASES / "trim_table_two_commits.rst").read_text().replace("     - 5678def", "     - 9999999"))
    with pytest.raises(SystemExit, match="fast seed 1 no known commit"):
        trim_table.kept_runs(case)


def run_folder(build, corner, seed, log):
    folder = build / "spec" / "trim" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "cells.spice").write_text("* sumtrim_int1, extracted by the test\n")


def generate(*args):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "trim_table.py"), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


FIGURES = "code = 30\nuntrimmed_mv = 1.5\npredicted_mv = 0.1\noffset_signed_mv = -0.2\noffset_mv = 0.2\n"


def test_keeps_left_out_runs_beside_new_ones(tmp_path):
    build = tmp_path / "build"
    for seed in (1, 2):
        run_folder(build, "tt", seed, f"trim: tt seed {seed} is kept from x, so it is not simulated\n")
    run_folder(build, "tt", 3, "trim: 385 cycles\n" + FIGURES)
    run_folder(build, "slow", 1, "trim: slow seed 1 is kept from x, so it is not simulated\n")
    run_folder(build, "fast", 1, "trim: 385 cycles\n" + FIGURES)
    result = generate("--keep", CASES / "trim_table_one_commit.rst", build)
    assert result.returncode == 1, result.stderr  # the kept stop fails the row
    assert "- commit 7eee82d on 2026-12-20" in result.stdout
    assert "seeds 1 to 2 at tt, seed 1 at slow (rows kept from an earlier trim table" in result.stdout
    assert "2 runs, seed 3 at tt, seed 1 at fast (run folders" in result.stdout
    assert "slow seed 1 (solver stop at 37.781 us)" in result.stdout
    assert "The worst trimmed offset at tt is 0.840 mV (seed 2)" in result.stdout

    # the new table can be kept in turn
    again = tmp_path / "again.rst"
    again.write_text(result.stdout)
    assert set(trim_table.kept_runs(again)) == {("tt", 1), ("tt", 2), ("tt", 3), ("slow", 1), ("fast", 1)}


def test_refuses_a_run_made_again_that_the_table_keeps(tmp_path):
    build = tmp_path / "build"
    run_folder(build, "tt", 1, "trim: 385 cycles\n" + FIGURES)
    result = generate("--keep", CASES / "trim_table_one_commit.rst", build)
    assert result.returncode and "tt seed 1 ran again" in result.stderr


def test_refuses_a_left_out_run_that_no_table_keeps(tmp_path):
    build = tmp_path / "build"
    run_folder(build, "tt", 5, "trim: tt seed 5 is kept from x, so it is not simulated\n")
    result = generate("--keep", CASES / "trim_table_one_commit.rst", build)
    assert result.returncode and "tt seed 5 was left out" in result.stderr
