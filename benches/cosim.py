"""Calibration logic on the transistor modulator."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from sumtrim.bitstream import read_bits, read_wrdata  # noqa: E402
from sumtrim.sinc2 import offset_mv, sinc2_mean  # noqa: E402
from segments import FAILED, FINE, PERIOD, SAFE, modulator_head  # noqa: E402
from trim import (FINAL_WINDOW, FIRST_WINDOW, LEFT_OUT, bit_weights, select_bits, subcircuit,  # noqa: E402
                  table_runs, trim_of)

# reset, 64 cycles, six steps of 16 + 256 cycles, 40 cycles after DONE and the final window
CYCLES = 1950
# the trim bench's window opens 40 cycles after RST falls
AFTER_RESET = 40
AFTER_DONE = 40
STEP_WINDOW = 256
NO_TRIM = 32
TRIM_TABLE = ROOT / "doc" / "trim.rst"
# The logic's state lives in Icarus, so a stopped run cannot resume from node voltages and
# is run whole again, once, with a short maximum step (0 keeps ngspice's own).
MAX_STEPS = (0.0, FINE.max_step)
STOP_TIME = re.compile(r"(?i)timestep too small; time = ([-\d.eE+]+)")
BLAMED = re.compile(r'trouble with (\w+) "?([^"\n]+)')

# the fixture's sources that the logic replaces
REPLACED = ("vrst", "vcal", "vt0", "vt1", "vt2", "vt3", "vt4", "vt5")
OUTPUTS = ("rst", "cal", "done", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
PLATES = tuple(f"xdut.xtrim.b{bit}p" for bit in range(6))


def fixture():
    """The modulator fixture with its RST, CAL and TRIM sources left out."""
    kept, found = [], []
    for line in (ROOT / "benches" / "modulator.inc").read_text().splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in REPLACED:
            found.append(name)
        else:
            kept.append(line)
    if sorted(found) != sorted(REPLACED):
        raise SystemExit(f"cosim: benches/modulator.inc has sources {found}, expected each of {list(REPLACED)} once")
    return "\n".join(kept)


def logic_lines(vdd):
    """The logic's reset, bridges and d_cosim instance."""
    half = vdd / 2
    outputs = " ".join(f"d{name}" for name in OUTPUTS)

    # The wrapper inverts RST, CAL and TRIM[5], which reset high; the node list inverts them back.
    driven = "~drst ~dcal ddone ~dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0"
    analog = "rsts cals done trim5 trim4 trim3 trim2 trim1 trim0"
    return f"""* calibration logic, reset before the first clock edge
vresetn resetns 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
atologic [clk resetns bit] [dclk dresetn dbit] tologic
.model tologic adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)
alogic [dclk dresetn dbit] [{driven}] sumtrim_cal
.model sumtrim_cal d_cosim simulation="ivlng" sim_args=["sumtrim_cal.vvp"]
afromlogic [{outputs}] [{analog}] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)"""


def compile_logic(folder):
    """Build the logic and its wrapper for Icarus."""
    sources = [ROOT / "cosim" / "sumtrim_cal_cosim.sv", ROOT / "rtl" / "sumtrim_cal.sv"]
    command = ["iverilog", "-g2012", "-s", "sumtrim_cal_cosim", "-o", str(folder / "sumtrim_cal.vvp"),
               *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"cosim: iverilog failed:\n{result.stdout}{result.stderr}")


def table_code(corner, seed):
    """The trim bench's code for this corner and seed in the trim table, if it lists one."""
    if not TRIM_TABLE.exists() or not seed:
        return None
    cells = table_runs(TRIM_TABLE.read_text()).get((corner, int(seed)))
    return int(cells[0]) if cells and cells[0] else None


def worst_seed(corner):
    """The seed with the largest trimmed offset at a corner in the trim table."""
    if not TRIM_TABLE.exists():
        raise SystemExit(f"cosim: no {TRIM_TABLE}")
    offsets = [(abs(float(cells[3])), -seed) for (found, seed), cells in table_runs(TRIM_TABLE.read_text()).items()
               if found == corner and cells[0]]
    if not offsets:
        raise SystemExit(f"cosim: the trim table has no finished run at {corner}")

    # take the lowest seed of a tie, as the table's summary does
    return -max(offsets)[1]


def code_of(levels):
    """Codes from the six TRIM columns, MSB first."""
    return sum((levels[:, column] > 0).astype(int) << (5 - column) for column in range(6))


def run_counts(log):
    """ngspice's own counts of a run, None for each it did not print."""
    counts = {}
    for name, pattern in (("iterations", r"Transient iterations = (\d+)"),
                          ("accepted", r"Accepted timepoints = (\d+)"),
                          ("rejected", r"Rejected timepoints = (\d+)"),
                          ("analysis_s", r"Transient analysis time = ([\d.eE+-]+)")):
        match = re.search(pattern, log)
        counts[name] = float(match[1]) if match else None
    return counts


def run_figures(log, seconds, cycles, stopped_logs=()):
    """Cost of the finished run from ngspice's own counts, and its iterations with the stopped runs'."""
    counts = run_counts(log)
    for name, value in counts.items():
        if value is None:
            raise SystemExit(f"cosim: ngspice printed no {name} count")
    print(f"cycles = {cycles}")
    print(f"wall_s = {seconds:.0f}")
    print(f"analysis_s = {counts['analysis_s']:.0f}")
    print(f"s_per_cycle = {counts['analysis_s'] / cycles:.3f}")
    print(f"iterations_per_cycle = {counts['iterations'] / cycles:.0f}")
    print(f"points_per_cycle = {(counts['accepted'] + counts['rejected']) / cycles:.0f}")

    # A stopped run that printed no count leaves the total unknown, so the figure is left out.
    iterations = [counts["iterations"]] + [run_counts(stopped)["iterations"] for stopped in stopped_logs]
    if None in iterations:
        print("cosim: a stopped run printed no iteration count, so no iterations_with_reruns_per_cycle")
    else:
        print(f"iterations_with_reruns_per_cycle = {sum(iterations) / cycles:.0f}")


def stop_of(log, returncode):
    """Where ngspice stopped a run and why, or an empty string for a run that finished."""
    found = FAILED.search(log)
    if not found and not returncode:
        return ""
    stop, blamed = STOP_TIME.search(log), BLAMED.search(log)
    if stop:
        when = float(stop[1])
        cycle = int(when / PERIOD)
        trouble = (f"timestep too small at {when * 1e6:.3f} us, cycle {cycle} "
                   f"({when * 1e9 - cycle * PERIOD * 1e9:.2f} ns into it)")
    else:
        trouble = found[0].strip() if found else f"ngspice exited with {returncode}"
    return trouble + (f", {blamed[1]} {blamed[2].strip()}" if blamed else "")


def described(max_step):
    """The safe setting's name, with the maximum step where one is given."""
    return f"the {SAFE.name} setting" + (f" with a {max_step * 1e9:g} ns step" if max_step else "")


def write_deck(head, vdd, probes, cycles, max_step):
    """The co-simulation deck at the safe setting, with ngspice's own maximum step where max_step is 0."""
    step = f" 0 {max_step:g}" if max_step else ""
    return f"""{head}

{logic_lines(vdd)}

{SAFE.option}
.save {probes}
.tran 125n {cycles * PERIOD:.6e}{step}
.control
* An XSPICE instance makes ngspice tighten trtol from 7 to 1, which doubles the points
* a cycle; keep 7, ngspice's default, which the safe setting of the other benches uses.
set xtrtol=7
run
rusage all
wrdata cosim.txt {probes}
.endc
.end
"""


def simulate(folder, head, vdd, probes, cycles):
    """Run the deck whole at each maximum step in turn until one finishes."""
    stopped_logs = []
    for attempt, max_step in enumerate(MAX_STEPS):
        for output in ("cosim.txt", "logic.txt"):
            (folder / output).unlink(missing_ok=True)
        (folder / "cosim.sp").write_text(write_deck(head, vdd, probes, cycles, max_step))
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True)
        seconds = time.monotonic() - start
        log = result.stdout + result.stderr
        (folder / "cosim.log").write_text(log)

        # fail at once where ngspice tightened trtol, since a shorter step does not undo it
        tightened = re.search(r"Reducing trtol.*", log)
        if tightened:
            raise SystemExit(f"cosim: ngspice failed ({tightened[0]}), see {folder}/cosim.log")

        # finish, or keep a stopped run's deck and log and go on to the next step
        trouble = stop_of(log, result.returncode)
        if not trouble:
            print(f"cosim: finished at {described(max_step)}", flush=True)
            print(f"max_step_ns = {max_step * 1e9:g}")
            print(f"reruns = {attempt}")
            run_figures(log, seconds, cycles, stopped_logs)
            return
        if attempt + 1 == len(MAX_STEPS):
            raise SystemExit(f"cosim: ngspice stopped the run at {described(max_step)} too ({trouble}), "
                             f"see {folder}/cosim.log")
        kept = "cosim_safe"
        for suffix in ("sp", "log"):
            (folder / f"cosim.{suffix}").rename(folder / f"{kept}.{suffix}")
        stopped_logs.append(log)
        print(f"cosim: ngspice stopped the run at {described(max_step)} ({trouble}), kept as {kept}.sp "
              f"and {kept}.log", flush=True)
        print(f"cosim: running it whole again at {described(MAX_STEPS[attempt + 1])}", flush=True)


def check_bits(folder, bits, first):
    """Compare BIT as the logic sampled it at each clock edge with BIT in the transistor run."""
    record = np.loadtxt(folder / "logic.txt", dtype=str, ndmin=2)
    count = min(record.shape[0], bits.size)
    if count < bits.size - 1:
        raise SystemExit(f"cosim: the logic saw {record.shape[0]} clock edges in {bits.size} cycles")
    edges = record[:count, 0].astype(float)
    sampled = np.where(record[:count, 2] == "1", 1, -1)

    # edge k falls 31.25 ns into cycle k, where row k still holds the decision before it
    rows = np.round((edges - 31.25) / (PERIOD * 1e9)).astype(int)
    if not np.array_equal(rows, np.arange(count)):
        raise SystemExit("cosim: the logic's clock edges are not one a cycle, 31.25 ns into it")
    differ = np.flatnonzero(sampled[first:] != bits[first:count]) + first
    print(f"bit_mismatches = {differ.size}")
    if differ.size:
        raise SystemExit(f"cosim: the logic sampled a BIT unlike the modulator's at rows {differ[:10].tolist()}")
    print(f"cosim: BIT reached the logic unchanged at all {count - first} clock edges after RST", flush=True)


def check_plates(folder, codes, vdd):
    """Each trim bit's P-side bottom plate in mid-ph2 against the code the logic drives."""
    _, table = read_wrdata(folder / "cosim.txt")
    plates = table[:, 1::2][:, 1 + len(OUTPUTS):]
    reference = vdd / 2 - 0.35

    # a set bit 0 to 4 sits at VREFN, a clear bit 5 at VREFP, any other at VCM
    wrong = 0
    for bit in range(6):
        selected = (codes >> bit & 1).astype(bool)
        if bit == 5:
            expected = np.where(selected, vdd / 2, vdd / 2 + 0.35)
        else:
            expected = np.where(selected, reference, vdd / 2)
        wrong += int(np.count_nonzero(np.abs(plates[1:, bit] - expected[1:]) > 0.1))
    print(f"plate_mismatches = {wrong}")
    if wrong:
        raise SystemExit(f"cosim: {wrong} bottom-plate samples of the trim array disagree with TRIM")
    print(f"cosim: every trim bit's bottom plate followed TRIM in all {codes.size - 1} cycles", flush=True)


def check_steps(bits, codes, done_row):
    """Each step's decision against the sinc2 mean of the 256 bits that the logic took."""
    ends = sorted(set((np.flatnonzero(np.diff(codes)) + 1).tolist()) | ({done_row} if done_row else set()))
    for index, end in enumerate(ends):
        trial = 5 - index
        window = slice(end - STEP_WINDOW, end)
        if window.start < 0 or len(set(codes[window].tolist())) != 1:
            raise SystemExit(f"cosim: the code changes inside the window before row {end}")
        code = int(codes[end - 1])
        if not code >> trial & 1:
            raise SystemExit(f"cosim: step {index + 1} trial code {code} has bit {trial} clear")
        mean = sinc2_mean(bits[window], STEP_WINDOW)
        cleared = not codes[end] >> trial & 1 if end < codes.size else None
        if cleared is None:
            continue
        verdict = "cleared" if cleared else "kept"
        print(f"cosim: step {index + 1}, code {code}, mean {offset_mv(mean):+.3f} mV over rows "
              f"{end - STEP_WINDOW} to {end - 1}, bit {trial} {verdict}", flush=True)
        if cleared != (mean > 0):
            raise SystemExit(f"cosim: the logic {verdict} bit {trial} against a mean of {mean:+.5f}")
    print(f"decisions_checked = {len(ends)}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner, seed = os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_SEED", "")
    cycles = int(float(os.environ.get("SIGNOFF_CYCLES") or CYCLES))
    text = Path(netlist).read_text()
    weights = bit_weights(text, subcircuit(text, "sumtrim_int1"))

    # signoff sim runs seeds 1 to N, but only the corner's worst seed is simulated
    worst = worst_seed(corner) if seed else None
    if seed and int(seed) != worst:
        print(f"cosim: {corner} seed {seed} is not the worst seed of the trim table at {corner} "
              f"(seed {worst}), {LEFT_OUT}")
        return

    # build the logic and the deck's head
    compile_logic(folder)
    probes = " ".join(f"v({name})" for name in ("bit", *OUTPUTS, *PLATES))
    head = modulator_head("sumtrim calibration co-simulation", header, netlist, cal=1, fixture=fixture())

    # run it whole, and once more with a short step if ngspice stops it
    print(f"cosim: {corner} seed {seed or 'nominal'}, {cycles} cycles", flush=True)
    simulate(folder, head, vdd, probes, cycles)

    # read the logic's outputs and BIT once a cycle
    columns = np.column_stack([read_bits(folder / "cosim.txt", vdd, vector=index) for index in range(1, 10)])
    codes = code_of(columns[:, 3:])
    low = np.flatnonzero(columns[:, 0] < 0)
    if not low.size or columns[0, 0] < 0:
        raise SystemExit("cosim: RST was not high at the start and low later")
    released = int(low[0])
    bits = np.concatenate([np.zeros(released, dtype=np.int8),
                           read_bits(folder / "cosim.txt", vdd, vector=0, skip=released)])
    raised = np.flatnonzero(columns[:, 2] > 0)
    done_row = int(raised[0]) if raised.size else None
    print(f"cosim: RST fell before row {released}, DONE "
          + (f"rose before row {done_row} ({done_row * PERIOD * 1e6:.2f} us)" if done_row else "not yet"), flush=True)
    if np.any(codes[:released] != NO_TRIM) or np.any(columns[:released, 1] < 0):
        raise SystemExit("cosim: the logic did not hold code 32 and CAL high through RST")
    check_bits(folder, bits, released)
    check_plates(folder, codes, vdd)
    check_steps(bits, codes, done_row)

    # the trim bench's rule from this run's own code-32 window
    first = released + AFTER_RESET
    window = slice(first, first + FIRST_WINDOW)
    if window.stop <= codes.size and np.all(codes[window] == NO_TRIM) and np.all(columns[window, 1] > 0):
        mean_at_32 = sinc2_mean(bits[window], FIRST_WINDOW)
        rule = select_bits(mean_at_32, weights)
        rule_code = sum(bit << index for index, bit in enumerate(rule))
        print(f"cosim: rule from this run's code-32 window, rows {window.start} to {window.stop - 1}")
        print(f"rule_code = {rule_code}")
        print(f"untrimmed_mv = {offset_mv(mean_at_32):.4f}")
    else:
        mean_at_32 = None
        rule_code = table_code(corner, seed)
        print("cosim: this run has no code-32 window; rule "
              + (f"from the trim table for {corner} seed {seed}" if rule_code is not None else "unknown"))
        if rule_code is not None:
            print(f"rule_code = {rule_code}")
    listed = table_code(corner, seed)
    if listed is not None:
        print(f"table_code = {listed}")

    # offset at the logic's code
    if done_row is None:
        print(f"cosim: short run of {cycles} cycles ended before DONE, so no offset")
        return
    code = int(codes[done_row])
    window = slice(done_row + AFTER_DONE, done_row + AFTER_DONE + FINAL_WINDOW)
    if window.stop > codes.size:
        raise SystemExit(f"cosim: DONE at row {done_row} leaves no {FINAL_WINDOW}-cycle window in {cycles} cycles")
    if np.any(codes[done_row:] != code) or np.any(columns[done_row:, 1] > 0) or np.any(columns[done_row:, 2] < 0):
        raise SystemExit("cosim: the logic did not hold its code, CAL low and DONE after DONE")
    mean = sinc2_mean(bits[window], FINAL_WINDOW)
    print(f"done_us = {done_row * PERIOD * 1e6:.3f}")
    print(f"code = {code}")
    if mean_at_32 is not None:
        logic_bits = [code >> index & 1 for index in range(6)]
        print(f"predicted_mv = {offset_mv(mean_at_32 + trim_of(logic_bits, weights)):.4f}")
    print(f"offset_signed_mv = {offset_mv(mean):.4f}")
    print(f"offset_mv = {abs(offset_mv(mean)):.4f}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--samples":
        print(max(2, worst_seed(sys.argv[2])))
    else:
        main()
