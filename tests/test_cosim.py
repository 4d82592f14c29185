"""Co-simulation bench and table: the rerun's deck, its stop message and the Setting column."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
import cosim_table  # noqa: E402

STOP = ('doAnalyses: TRAN:  Timestep too small; time = 2.04375e-06, timestep = 1.25e-20: '
        'trouble with node "xdut.xint1.v1p"\nrun simulation(s) aborted\n')
FIGURES = ("cosim: rule from this run's code-32 window, rows 50 to 177\nrule_code = 33\ncode = 33\n"
           "done_us = 219.500\noffset_signed_mv = -0.2800\noffset_mv = 0.2800\ns_per_cycle = 3.700\n")


def test_names_time_cycle_and_node_of_a_stop():
    assert cosim.stop_of(STOP, 1) == "timestep too small at 2.044 us, cycle 16 (43.75 ns into it), node xdut.xint1.v1p"
    assert cosim.stop_of("Transient iterations = 10\n", 0) == ""
    assert cosim.stop_of("", 139) == "ngspice exited with 139"


def test_gives_the_maximum_step_only_to_the_rerun():
    lines = {step: [line for line in cosim.write_deck("* head", 1.2, "v(bit)", 30, step).splitlines()
                    if line.startswith(".tran")] for step in cosim.MAX_STEPS}
    assert lines == {0.0: [".tran 125n 3.750000e-06"], 0.25e-9: [".tran 125n 3.750000e-06 0 2.5e-10"]}


def run_folder(build, corner, seed, log):
    folder = build / "spec" / "cosim" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)


def test_setting_column(tmp_path):
    print("cosim_table: one run at each setting and one from before the column")
    build = tmp_path / "build"
    run_folder(build, "tt", 8, "max_step_ns = 0\nreruns = 0\n" + FIGURES)
    run_folder(build, "slow", 1, "max_step_ns = 0.25\nreruns = 1\n" + FIGURES)
    run_folder(build, "fast", 13, FIGURES)
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "cosim_table.py"), "--commit", "abc1234", build],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    cells = [line.removeprefix("     - ") for line in result.stdout.splitlines() if line.startswith("     - ")]
    assert [cells[index] for index in (10, 16, 22)] == ["safe", "safe, 0.25 ns step", cosim_table.UNRECORDED]
    assert "Of the 3 runs that finished, 1 finished only when run again with the 0.25 ns step." in result.stdout
