"""The long benches' setting against the safe one from one kept state."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from segments import SAFE, RunError, chosen_setting, modulator_head, modulator_run, print_cost  # noqa: E402

START = 50
CYCLES = 40
# A stop of the adopted run makes its segment a safe one, so the next level is tried.
LEVELS = (0.1, -0.2, 0.3)


def first_difference(bits, other, start):
    """The first cycle after start whose bit differs, or None."""
    differ = np.flatnonzero(np.asarray(bits[1:]) != np.asarray(other[1:]))
    return start + 1 + int(differ[0]) if differ.size else None


def before_parting(sampled, other, start, parted):
    """Largest change of each probe at the instants before the decision of the first differing bit.

    The probes are taken late in ph1 of each cycle, and the bit of cycle k is decided early in
    ph1 of cycle k - 1, so instant k is compared while k + 1 < parted.
    """
    count = len(sampled) if parted is None else max(0, min(len(sampled), parted - start - 1))
    if not count:
        raise ValueError("the bitstreams part before the first sampling instant")
    return np.abs(np.asarray(sampled[:count]) - np.asarray(other[:count])).max(axis=0), count


def compare(folder, header, netlist, setting, level):
    """Runs at both settings from one kept state at a level; None when the adopted run stopped."""
    def head(start):
        return modulator_head("sumtrim parting", header, netlist, start, vin_dc=level)

    # keep a state after the reset, then run on from it at both settings
    print(f"parting: lead-in of {START} cycles at {level} FS at the safe setting", flush=True)
    lead = modulator_run(folder / "lead", netlist, SAFE, segment=START)
    lead.advance(START, head)
    runs = {}
    for run_setting in (setting, SAFE):
        print(f"parting: {CYCLES} cycles from cycle {START} at the {run_setting.name} setting", flush=True)
        run = modulator_run(folder / run_setting.name.replace(" ", "_"), netlist, run_setting, segment=CYCLES)
        run.start_from(lead, START)
        run.advance(START + CYCLES, head)
        if any(not leg.ok for leg in run.legs):
            print(f"parting: the {run_setting.name} run stopped at {level} FS, so this level is not compared")
            return None
        runs[run_setting.name] = run
    return runs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    setting = chosen_setting()

    # try each level until both runs finish without a stop
    try:
        for level in LEVELS:
            runs = compare(folder / f"level_{level:+.1f}", header, netlist, setting, level)
            if runs:
                break
        else:
            raise SystemExit(f"parting: a run stopped at every level {LEVELS}, so nothing is compared")
    except RunError as error:
        raise SystemExit(f"parting: {error}") from None

    # compare v1 and v2 up to the first differing bit
    cheap, safe = runs[setting.name], runs[SAFE.name]
    bits, other = (np.array(run.bits) > vdd / 2 for run in (cheap, safe))
    parted = first_difference(bits, other, START)
    change, count = before_parting(cheap.sampled, safe.sampled, START, parted)
    print(f"parting: at {level} FS the bits part in cycle {parted}" if parted
          else f"parting: at {level} FS no bit differs in {CYCLES} cycles")
    print(f"level_fs = {level}")
    print(f"parted_after_cycles = {(parted or START + CYCLES + 1) - START}")
    print(f"compared_instants = {count}")
    print(f"v1_change_mv = {change[0] * 1e3:.4f}")
    print(f"v2_change_mv = {change[1] * 1e3:.4f}")
    print_cost([cheap], "parting")
    return 0


if __name__ == "__main__":
    sys.exit(main())
