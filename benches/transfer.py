"""Transfer figures: 200-cycle sinc2 means at three DC inputs."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from segments import RunError, modulator_head, modulator_run, print_cost  # noqa: E402
from sumtrim.bitstream import read_bits, select  # noqa: E402
from sumtrim.sinc2 import sinc2_mean  # noqa: E402

# 8 reset cycles and 41 more before each 200-cycle window
LEAD_IN = 49
WINDOW = 200
INPUTS = {"m040": -0.4, "p000": 0.0, "p040": 0.4}


def transistor_means(folder, header, netlist, vdd, bench):
    """Run the modulator at each input; its 200-cycle sinc2 means and the runs."""
    means, runs = {}, []
    for name, level in INPUTS.items():
        print(f"{bench}: input {level:+.2f} FS, {LEAD_IN + WINDOW - 1} cycles", flush=True)
        run = modulator_run(folder / name, netlist)
        title = f"sumtrim {bench}, {level:+.2f} FS"
        run.advance(LEAD_IN + WINDOW - 1, lambda start: modulator_head(title, header, netlist, start, vin_dc=level))
        run.write_bits(folder / f"bit_{name}.txt")
        run.write_probes(folder / f"probes_{name}.txt")
        means[name] = sinc2_mean(select(read_bits(folder / f"bit_{name}.txt", vdd, skip=LEAD_IN), 0, WINDOW), WINDOW)
        runs.append(run)
    return means, runs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        means, runs = transistor_means(folder, header, netlist, vdd, "transfer")
    except RunError as error:
        raise SystemExit(f"transfer: {error}") from None

    worst = 0.0
    for name, level in INPUTS.items():
        print(f"mean_{name} = {means[name]:.5f}")
        worst = max(worst, 100 * abs(means[name] - level))
    print(f"error_pct = {worst:.4f}")
    print_cost(runs, "transfer")
    return 0


if __name__ == "__main__":
    sys.exit(main())
