"""Segmented runs: kept states, source shifts, escalation and cost."""

import importlib.util
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("segments_bench", ROOT / "benches/segments.py")
segments = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(segments)
RunError = segments.RunError

PERIOD = 125e-9
TONE_BIN = 301
TONE_HZ = TONE_BIN * 8e6 / 2048
CYCLES = 40
PROBES = {"integ": ("xdut.integ", "mid"), "tone": ("tone", "mid"), "clock": ("clk", "mid")}
# The restart is compared to a few microvolts, so the toy runs far tighter than the modulator.
TIGHT = segments.Setting(
    "tight", ".option interp method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 rshunt=1e12", max_step=1e-9)
STOP_LINE = 'doAnalyses: TRAN:  Timestep too small; time = 3.1875e-07, timestep = 1.25e-20: trouble with node "xdut.integ"'
JOURNAL = re.compile(r"^(\d+) (\d+) '([^']*)' (\d+) (\d+) (\d+) ([\d.]+) (.+)$")


def head(cycle):
    """A first-order toy modulator with a reset, a clock and a tone, for a leg from `cycle`."""
    values = segments.sources(cycle, TONE_BIN)
    return f"""* toy modulator from cycle {cycle}
.param resumed={values['resumed']} phase={values['phase']}
vvdd vdd 0 1.2
rmid1 vdd mid 10k
rmid2 mid 0 10k
vclk clks 0 pulse(0 1.2 31.25n 100p 100p 62.4n 125n)
rclk clks clk 50
vrst rsts 0 pwl(0 {{1.2*(1-resumed)}} {{1020n+resumed}} {{1.2*(1-resumed)}} {{1020.1n+resumed}} 0)
rrst rsts rst 50
vtone tones 0 sin(0.6 0.2 {TONE_HZ} 0 0 {{phase}})
rtone tones tone 1k
ctone tone 0 1p
xdut tone clk rst mid bit toy
cbit bit 0 50f
.subckt toy in clk rst mid bit
cint integ 0 1p
bint 0 integ i=(1-v(rst)/1.2)*(1-v(clk)/1.2)*2u*(v(in)-v(bit))+v(rst)/1.2*1m*(v(mid)-v(integ))
blatch 0 bit i=1m*v(clk)/1.2*(0.6+0.6*tanh(20*(v(integ)-v(mid)))-v(bit))
.ends
"""


def toy_run(folder, setting=TIGHT, segment=8, command=("ngspice", "-b"), devices=0, say=None):
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text("")
    return segments.SegmentedRun(folder, setting, devices=devices, segment=segment, probes=PROBES,
                                 command=command, say=say)


def journal(run):
    rows = []
    for line in (run.folder / "segments.txt").read_text().splitlines():
        match = JOURNAL.match(line)
        assert match, f"journal line {line!r}"
        rows.append({"start": int(match[1]), "end": int(match[2]), "setting": match[3],
                     "iterations": int(match[4]), "points": int(match[5]) + int(match[6]), "result": match[8]})
    return rows


def probe_table(run, path):
    run.write_probes(path)
    return np.loadtxt(path, ndmin=2)


def clock_at(time):
    """The toy's clock source, pulse(0 1.2 31.25n 100p 100p 62.4n 125n)."""
    into = (time % PERIOD) * 1e9
    edges = [(0, 0), (31.25, 0), (31.35, 1.2), (93.75, 1.2), (93.85, 0), (125, 0)]
    return float(np.interp(into, *zip(*edges)))


def ic_lines(deck):
    return sorted(line for line in Path(deck).read_text().splitlines() if line.startswith(".ic "))


# uninterrupted, segmented and resumed runs of the toy

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("toy")
    whole = toy_run(folder / "whole", segment=64)
    whole.advance(CYCLES, head)
    parts = toy_run(folder / "parts", segment=8)
    parts.advance(CYCLES, head)
    resumed = toy_run(folder / "resumed", segment=64)
    resumed.start_from(parts, 9)
    resumed.advance(CYCLES, head)
    for run in (whole, parts, resumed):
        print(f"{run.folder.name}: legs {[(leg.start, leg.end) for leg in run.legs]}")
    return whole, parts, resumed


def test_legs_follow_the_segment_length(runs):
    whole, parts, resumed = runs
    assert [(leg.start, leg.end) for leg in whole.legs] == [(0, 40)]
    assert [(leg.start, leg.end) for leg in parts.legs] == [(0, 9), (9, 17), (17, 25), (25, 33), (33, 40)]
    assert [(leg.start, leg.end) for leg in resumed.legs] == [(9, 40)]
    assert len(whole.bits) == len(parts.bits) == CYCLES + 1
    assert len(resumed.bits) == CYCLES - 9 + 1
    assert len(whole.sampled) == len(parts.sampled) == CYCLES
    assert len(resumed.sampled) == CYCLES - 9


def test_first_leg_runs_through_the_reset(tmp_path):
    run = toy_run(tmp_path, segment=4)
    run.advance(13, head)
    assert [(leg.start, leg.end) for leg in run.legs] == [(0, 9), (9, 13)]
    with pytest.raises(RunError, match="cannot advance from cycle 13 to 13"):
        run.advance(13, head)


def test_segments_reproduce_the_whole_run(runs):
    whole, parts, _ = runs
    bits = np.array(whole.bits)
    sampled = np.array(whole.sampled)
    print(f"bits {np.round(bits, 3)}")
    print(f"largest bit error {np.abs(bits - parts.bits).max():.2e} V")
    print(f"largest probe errors {np.abs(sampled - parts.sampled).max(axis=0)} V")

    # check the toy is busy after the reset, so the comparison means something
    assert bits[1:9] == pytest.approx(0.6, abs=1e-3)
    assert bits[9:].max() - bits[9:].min() > 0.3
    assert np.abs(sampled[9:, 0]).max() > 0.01

    assert np.abs(bits - parts.bits).max() < 2e-5
    assert np.abs(sampled - parts.sampled).max() < 2e-5


def test_resumed_run_reproduces_the_whole_run(runs, tmp_path):
    whole, _, resumed = runs
    assert resumed.first == 9 and resumed.cycle == CYCLES
    assert np.abs(np.array(whole.bits[9:]) - resumed.bits).max() < 2e-5
    assert np.abs(np.array(whole.sampled[9:]) - resumed.sampled).max() < 2e-5

    # write the bits and probes on the global time axis
    resumed.write_bits(tmp_path / "bits.txt")
    bits = np.loadtxt(tmp_path / "bits.txt")
    assert bits[:, 0] == pytest.approx(np.arange(9, CYCLES + 1) * PERIOD, abs=1e-15)
    assert bits[:, 1] == pytest.approx(resumed.bits, abs=1e-6)
    probes = probe_table(resumed, tmp_path / "probes.txt")
    assert (tmp_path / "probes.txt").read_text().startswith("# time integ tone clock\n")
    assert probes[:, 0] == pytest.approx(probe_table(whole, tmp_path / "whole.txt")[9:, 0], abs=1e-15)
    assert probes[:, 1] == pytest.approx(np.array(resumed.sampled)[:, 0], abs=1e-8)

    # check every probe row lands at the same instant of its own cycle
    instant = probes[:, 0] / PERIOD - np.arange(9, CYCLES)
    print(f"probes taken {instant[0]:.3f} of a cycle after each boundary")
    assert 0 < instant[0] < 1 and instant == pytest.approx(instant[0], abs=1e-6)


def test_kept_state_holds_every_node_and_ics_skip_driven_ones(runs):
    _, parts, _ = runs
    state = segments.read_state(parts.state_path(17), 17)
    print(f"state at 17: {state}")
    assert {"bit", "clk", "clks", "mid", "rst", "tone", "tones", "vdd", "xdut.integ"} <= set(state)
    assert not any("#" in node for node in state)
    assert state["vdd"] == pytest.approx(1.2, abs=1e-9)
    assert state["mid"] == pytest.approx(0.6, abs=1e-6)

    # check the last leg's .ic lines against the state at 33
    kept = segments.read_state(parts.state_path(33), 33)
    lines = ic_lines(parts.folder / "segment.sp")
    nodes = {re.match(r"\.ic v\(([^)]+)\)=", line)[1] for line in lines}
    assert nodes == set(kept) - {"vdd", "clks", "rsts", "tones"}
    assert f".ic v(xdut.integ)={kept['xdut.integ']!r}" in lines
    assert "uic" not in (parts.folder / "segment.sp").read_text()


# source shift

@pytest.mark.parametrize("start, tone_bin, resumed, phase", [
    (0, 5, 0, 0.0),
    (9, 5, 1, 360 * 45 / 2048),
    (9, 301, 1, 360 * 661 / 2048),
    (1000, 301, 1, 350.15625),
    (2048, 7, 1, 0.0),
    (4096 + 9, 0, 1, 0.0),
])
def test_sources_shift_the_tone_phase(start, tone_bin, resumed, phase):
    values = segments.sources(start, tone_bin)
    print(f"start {start}, bin {tone_bin}: {values}")
    assert values["resumed"] == resumed
    assert values["phase"] == pytest.approx(phase, abs=1e-9)


@pytest.mark.parametrize("start", range(1, 9))
def test_sources_refuse_a_start_inside_the_reset(start):
    with pytest.raises(RunError, match=f"cycle {start}, inside the reset"):
        segments.sources(start, 5)


def test_restarted_tone_and_clock_keep_their_phase(runs, tmp_path):
    whole, parts, resumed = runs
    times = probe_table(whole, tmp_path / "probes.txt")[:, 0]

    # compare the tone with its source, which leads it by the 1 ns RC only
    expected = 0.2 * np.sin(2 * math.pi * TONE_HZ * (times - 1e-9))
    for run in (whole, parts):
        tone = np.array(run.sampled)[:, 1]
        print(f"{run.folder.name}: largest tone error {np.abs(tone - expected).max():.2e} V")
        assert np.abs(tone - expected).max() < 2e-4
    assert np.array(resumed.sampled)[:, 1] == pytest.approx(expected[9:], abs=2e-4)
    assert np.array(parts.sampled)[:, 1] == pytest.approx(np.array(whole.sampled)[:, 1], abs=2e-6)

    # compare the clock with its pulse at the probe instant
    clock = np.array([clock_at(time) for time in times]) - 0.6
    print(f"clock at the probes {sorted({round(float(value), 3) for value in clock})} V")
    for run in (whole, parts):
        assert np.array(run.sampled)[:, 2] == pytest.approx(clock, abs=1e-3)
    assert np.array(resumed.sampled)[:, 2] == pytest.approx(clock[9:], abs=1e-3)


# kept states that are garbled or missing

GARBLED = [
    ("segments_not_a_node.txt", ":4: not a node and a voltage"),
    ("segments_not_a_number.txt", ":3: not a node and a voltage"),
    ("segments_not_finite.txt", ":4: .* is not finite"),
    ("segments_overflow.txt", ":4: .* is not finite"),
    ("segments_node_twice.txt", ":4: .* names its node twice"),
    ("segments_wrong_title.txt", ": does not start with '\\* sumtrim state at cycle 9'"),
    ("segments_wrong_cycle.txt", ": does not start with '\\* sumtrim state at cycle 9'"),
    ("segments_empty.txt", ": does not start with"),
    ("segments_no_node.txt", ": holds no node"),
]


@pytest.mark.parametrize("case, message", GARBLED)
def test_garbled_state_fails_naming_the_file(tmp_path, case, message):
    other = toy_run(tmp_path / "other")
    shutil.copy(CASES / case, other.state_path(9))
    run = toy_run(tmp_path / "run")
    with pytest.raises(RunError, match=re.escape(str(other.state_path(9))) + message) as error:
        run.start_from(other, 9)
    print(error.value)


@pytest.mark.parametrize("case, message", GARBLED)
def test_garbled_state_stops_the_next_leg(tmp_path, case, message):
    run = toy_run(tmp_path)
    segments.write_state(run.state_path(9), 9, {"bit": 0.6, "xdut.integ": 0.6})
    run.start_from(run, 9)

    # spoil the state after the start, as a crash while it was written would
    shutil.copy(CASES / case, run.state_path(9))
    with pytest.raises(RunError, match=re.escape(str(run.state_path(9))) + message):
        run.advance(17, head)
    assert run.cycle == 9 and not run.legs


def test_missing_state_fails_naming_the_file(tmp_path):
    other = toy_run(tmp_path / "other")
    run = toy_run(tmp_path / "run")
    with pytest.raises(RunError, match=re.escape(f"{other.state_path(9)}: no kept state for cycle 9")):
        run.start_from(other, 9)

    segments.write_state(run.state_path(9), 9, {"bit": 0.6})
    run.start_from(run, 9)
    run.state_path(9).unlink()
    with pytest.raises(RunError, match=re.escape(f"{run.state_path(9)}: no kept state for cycle 9")):
        run.advance(17, head)


def test_state_round_trip(tmp_path):
    state = {"bit": 1.2, "xdut.integ": 0.6123456789012345, "clk": -1.5e-12}
    segments.write_state(tmp_path / "state.txt", 17, state)
    assert (tmp_path / "state.txt").read_text().splitlines()[0] == "* sumtrim state at cycle 17"
    assert segments.read_state(tmp_path / "state.txt", 17) == state


# escalation through a fake ngspice

FAKE = '''"""ngspice that stops where it is told to."""
import re
import struct
import subprocess
import sys
from pathlib import Path

# arguments: the leg's start cycle, the settings that fail there, how they fail, the first option line
cycle, failing, how, first_option, name = int(sys.argv[1]), sys.argv[2].split(","), sys.argv[3], sys.argv[4], sys.argv[-1]
deck = Path(name).read_text()
start = int(re.search(r"from cycle (\\d+)", deck)[1])
option = next(line for line in deck.splitlines() if line.startswith(".option"))
step = float(re.search(r"(?m)^\\.tran \\S+ \\S+ \\S+ (\\S+)", deck)[1])
setting = "first" if option == first_option else "fine" if step < 0.26e-9 else "safe"

result = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True)
sys.stdout.write(result.stdout)
sys.stderr.write(result.stderr)
if start != cycle or setting not in failing:
    sys.exit(result.returncode)

# report a stop, or spoil the last value of v(rst) in an otherwise good raw file
if how == "stop":
    print(%r)
    print("tran simulation(s) aborted")
    sys.exit(1)
raw = bytearray(Path("segment.raw").read_bytes())
header = raw[:raw.find(b"Binary:\\n")].decode()
names = re.findall(r"(?m)^\\t\\d+\\t(\\S+)\\t", header)
struct.pack_into("<d", raw, len(raw) - 8 * (len(names) - names.index("v(rst)")), float("inf"))
Path("segment.raw").write_bytes(raw)
''' % STOP_LINE


def fake_run(tmp_path, failing, how="stop", cycle=9, setting=TIGHT, devices=0, say=None):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE)
    command = (sys.executable, str(script), str(cycle), ",".join(failing), how, TIGHT.option)
    return toy_run(tmp_path / "run", setting=setting, segment=8, command=command, devices=devices, say=say)


def test_stop_is_rerun_at_the_safe_setting(tmp_path):
    said = []
    run = fake_run(tmp_path, ["first"], say=said.append)
    run.advance(24, head)
    print("\n".join(said))
    rows = journal(run)
    for row in rows:
        print(row)
    # the safe leg runs only to the cycle after the stop, then the run's own setting goes on
    assert [(row["start"], row["end"], row["setting"]) for row in rows] == [
        (0, 9, "tight"), (9, 17, "tight"), (9, 12, "safe"), (12, 20, "tight"), (20, 24, "tight")]
    assert [row["result"] == "ok" for row in rows] == [True, False, True, True, True]
    assert rows[1]["result"].startswith("timestep too small in cycle 11, ")
    assert rows[1]["result"].endswith("ns into it, node xdut.integ")
    assert len(said) == 1 and "next: safe" in said[0] and "cycles 9 to 17" in said[0]

    # check the stop files and one bit a cycle after the rerun
    assert (tmp_path / "run/stop_00009_0.sp").is_file() and (tmp_path / "run/stop_00009_0.log").is_file()
    assert run.cycle == 24 and len(run.bits) == 25 and len(run.sampled) == 24
    cost = segments.cost([run])
    print(cost)
    assert (cost["segments"], cost["segments_rerun"], cost["stops"]) == (4, 1, 1)


def test_second_stop_is_rerun_with_the_short_step(tmp_path):
    said = []
    run = fake_run(tmp_path, ["first", "safe"], say=said.append)
    run.advance(12, head)
    print("\n".join(said))
    folder = tmp_path / "run"

    # compare the .ic lines of the three attempts at cycle 9
    first, safe, fine = (folder / "stop_00009_0.sp", folder / "stop_00009_1.sp", folder / "segment.sp")
    assert ic_lines(first) and ic_lines(first) == ic_lines(safe) == ic_lines(fine)
    assert segments.SAFE.option in safe.read_text().splitlines()
    assert segments.SAFE.option in fine.read_text().splitlines()
    assert re.search(r"(?m)^\.tran \S+ 3\.750*e-07 0 6\.250*e-08$", safe.read_text())
    assert re.search(r"(?m)^\.tran \S+ 3\.750*e-07 0 2\.50*e-10$", fine.read_text())
    assert ["next: safe" in said[0], "next: safe with a 0.25 ns step" in said[1]] == [True, True]

    # return to the run's setting for the next segment
    run.advance(24, head)
    rows = journal(run)
    assert [(row["start"], row["setting"], row["result"] == "ok") for row in rows] == [
        (0, "tight", True), (9, "tight", False), (9, "safe", False),
        (9, "safe with a 0.25 ns step", True), (12, "tight", True), (20, "tight", True)]
    assert len(run.bits) == 25 and len(run.sampled) == 24
    cost = segments.cost([run])
    print(cost)
    assert (cost["segments"], cost["segments_rerun"], cost["stops"]) == (4, 2, 2)


def test_stop_in_the_reset_is_rerun_past_the_release(tmp_path):
    run = fake_run(tmp_path, ["first"], cycle=0)
    run.advance(16, head)
    rows = journal(run)
    print(rows)
    assert rows[0]["result"].startswith("timestep too small in cycle 2, ")
    assert [(row["start"], row["end"], row["setting"]) for row in rows] == [
        (0, 9, "tight"), (0, 9, "safe"), (9, 16, "tight")]
    assert len(run.bits) == 17


def test_third_stop_fails_the_run_naming_cycle_and_node(tmp_path):
    said = []
    run = fake_run(tmp_path, ["first", "safe", "fine"], say=said.append)
    with pytest.raises(RunError, match="cycles 9 to 12 failed at every setting") as error:
        run.advance(24, head)
    print(error.value)
    assert "timestep too small in cycle 11" in str(error.value)
    assert "node xdut.integ" in str(error.value)
    assert "next: nothing left" in said[-1]
    assert run.cycle == 9 and len(run.bits) == 10 and len(run.sampled) == 9
    assert all((tmp_path / f"run/stop_00009_{index}.sp").is_file() for index in range(3))
    rows = journal(run)
    assert [(row["start"], row["setting"]) for row in rows[1:]] == [
        (9, "tight"), (9, "safe"), (9, "safe with a 0.25 ns step")]
    assert all(row["result"].startswith("timestep too small in cycle 11") for row in rows[1:])
    cost = segments.cost([run])
    assert (cost["cycles"], cost["segments"], cost["segments_rerun"], cost["stops"]) == (9, 1, 2, 3)


def test_safe_run_escalates_to_the_short_step_only(tmp_path):
    run = fake_run(tmp_path, ["safe"], setting=segments.SAFE)
    run.advance(24, head)
    rows = journal(run)
    assert [(row["start"], row["setting"], row["result"] == "ok") for row in rows] == [
        (0, "safe", True), (9, "safe", False), (9, "safe with a 0.25 ns step", True), (12, "safe", True),
        (20, "safe", True)]
    cost = segments.cost([run])
    assert (cost["segments"], cost["segments_rerun"], cost["stops"]) == (4, 1, 1)


def test_leg_with_an_infinite_state_is_rerun_once(tmp_path):
    run = fake_run(tmp_path, ["first"], how="infinite")
    run.advance(24, head)
    rows = journal(run)
    print(rows)
    assert "the final state is not finite" in rows[1]["result"]
    assert [(row["setting"], row["result"] == "ok") for row in rows] == [
        ("tight", True), ("tight", False), ("safe", True), ("tight", True)]
    assert len(run.bits) == 25 and len(run.sampled) == 24


# cost lines

def test_cost_counts_every_leg(tmp_path):
    run = fake_run(tmp_path, ["first", "safe"], devices=1000)
    run.advance(24, head)
    rows = journal(run)
    iterations = sum(row["iterations"] for row in rows)
    points = sum(row["points"] for row in rows)
    print(f"iterations by leg {[row['iterations'] for row in rows]}")
    assert all(row["iterations"] > 0 for row in rows)

    cost = segments.cost([run])
    print(cost)
    assert cost["cycles"] == 24
    assert cost["iterations_per_cycle"] == pytest.approx(iterations / 24)
    assert cost["device_iterations_per_cycle"] == pytest.approx(1000 * iterations / 24)
    assert cost["points_per_cycle"] == pytest.approx(points / 24)
    assert cost["cpu_s_per_cycle"] >= 0


def test_cost_weighs_each_run_by_its_devices(runs):
    whole, _, resumed = runs
    whole.devices, resumed.devices = 10, 3
    try:
        cost = segments.cost([whole, resumed])
    finally:
        whole.devices = resumed.devices = 0
    whole_iterations = sum(row["iterations"] for row in journal(whole))
    resumed_iterations = sum(row["iterations"] for row in journal(resumed))
    cycles = CYCLES + CYCLES - 9
    print(cost)
    assert cost["cycles"] == cycles
    assert (cost["segments"], cost["segments_rerun"], cost["stops"]) == (2, 0, 0)
    assert cost["device_iterations_per_cycle"] == pytest.approx(
        (10 * whole_iterations + 3 * resumed_iterations) / cycles)


def test_cost_of_no_cycle_fails(tmp_path):
    with pytest.raises(RunError, match="no cycle has run"):
        segments.cost([toy_run(tmp_path)])


def test_print_cost_names_the_setting(runs, capsys):
    whole, parts, _ = runs
    segments.print_cost([whole, parts], "toy")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"toy: setting tight: {TIGHT.option}"
    assert any(line.startswith("device_iterations_per_cycle = 0") for line in lines)
    assert "cycles = 80" in lines


# netlist reading

def test_transistors_through_the_hierarchy():
    cells = (CASES / "segments_cells.spice").read_text()
    top = (CASES / "segments_top.spice").read_text()
    assert segments.transistors([cells], top="inverter") == 2
    assert segments.transistors([cells], top="BUFFER") == 4
    assert segments.transistors([cells], top="chain") == 9
    assert segments.transistors([cells, top]) == 19
    assert segments.transistors([top, cells]) == 19


def test_transistors_fail_without_the_top_cell():
    with pytest.raises(RunError, match="subcircuit sumtrim is missing"):
        segments.transistors([(CASES / "segments_cells.spice").read_text()])


def test_transistors_fail_without_a_lower_cell():
    with pytest.raises(RunError, match="subcircuit chain is missing"):
        segments.transistors([(CASES / "segments_top.spice").read_text()])


def test_transistors_fail_on_a_cell_that_contains_itself():
    with pytest.raises(RunError, match="subcircuit loop contains itself"):
        segments.transistors([".subckt loop a\nxself a loop\n.ends\n"], top="loop")


def test_transistors_with_a_comment_ahead_of_a_continuation():
    assert segments.transistors([(CASES / "segments_comment_continuation.spice").read_text()]) == 2


def test_driven_nodes_of_top_level_voltage_sources():
    nodes = segments.driven_nodes((CASES / "segments_driven.spice").read_text())
    print(sorted(nodes))
    assert nodes == {"vdd", "clks", "ref", "nbias", "vss"}
