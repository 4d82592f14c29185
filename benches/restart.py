"""A run restarted from its kept state against the same run uninterrupted."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from segments import SAFE, RunError, modulator_head, modulator_run, print_cost  # noqa: E402

# A first leg of 50 cycles starts with the same step as a longer one, since ngspice takes
# its first step from the smaller of the output step and a hundredth of the run.
BOUNDARY = 50
AFTER = 40
LEVEL = 0.1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = BOUNDARY + AFTER

    def head(start):
        return modulator_head("sumtrim restart", header, netlist, start, vin_dc=LEVEL)

    # run once uninterrupted and once restarted at the boundary, both at the safe setting
    runs = {}
    for name, segment in (("whole", cycles), ("restarted", BOUNDARY)):
        print(f"restart: {name} run of {cycles} cycles at {LEVEL} FS, legs of up to {segment}", flush=True)
        runs[name] = modulator_run(folder / name, netlist, SAFE, segment=segment)
        try:
            runs[name].advance(cycles, head)
        except RunError as error:
            raise SystemExit(f"restart: {name}: {error}") from None
        runs[name].write_bits(folder / f"bit_{name}.txt")
        runs[name].write_probes(folder / f"probes_{name}.txt")

    # compare the cycles after the boundary
    whole, restarted = (np.array(runs[name].bits) > vdd / 2 for name in ("whole", "restarted"))
    differ = np.flatnonzero(whole[BOUNDARY + 1:] != restarted[BOUNDARY + 1:])
    sampled = {name: np.array(runs[name].sampled)[BOUNDARY:] for name in runs}
    change = np.abs(sampled["whole"] - sampled["restarted"]).max(axis=0) * 1e6
    print(f"restart: {differ.size} of {AFTER} bits differ after cycle {BOUNDARY}"
          + (f", the first in cycle {BOUNDARY + 1 + differ[0]}" if differ.size else ""))
    print(f"differing_bits = {differ.size}")
    print(f"compared_bits = {whole.size - BOUNDARY - 1}")
    print(f"v1_change_uv = {change[0]:.3f}")
    print(f"v2_change_uv = {change[1]:.3f}")
    print_cost(list(runs.values()), "restart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
