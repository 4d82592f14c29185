"""Model against transistors at three DC inputs."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blockruns import measure  # noqa: E402
from segments import RunError, print_cost  # noqa: E402
from sumtrim.model import Parameters, simulate  # noqa: E402
from sumtrim.sinc2 import sinc2_mean  # noqa: E402
from transfer import INPUTS, LEAD_IN, WINDOW, transistor_means  # noqa: E402

# The transistors leave RST at cycle 8, so their window opens 41 cycles after it;
# the model starts from the reset state at its cycle 0.
RESET_CYCLES = 8
MODEL_LEAD_IN = LEAD_IN - RESET_CYCLES


def model_means(params, seed):
    """Run the model from its reset state and return the same means."""
    means = {}
    for name, level in INPUTS.items():
        run = simulate(params, np.full(MODEL_LEAD_IN + WINDOW, level), code=32, seed=seed)
        means[name] = sinc2_mean(run.bits[MODEL_LEAD_IN:], WINDOW)
    return means


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # model parameters from this bench's own block runs
    print("agree: block runs for the model", flush=True)
    params = Parameters.load(measure(folder / "blocks", header, netlist, ROOT))
    for line in params.lines():
        print(f"agree: {line}")

    model = model_means(params, seed)
    try:
        transistors, runs = transistor_means(folder, header, netlist, vdd, "agree")
    except RunError as error:
        raise SystemExit(f"agree: {error}") from None

    # compare
    worst = 0.0
    for name, level in INPUTS.items():
        print(f"agree: input {level:+.2f} FS, transistors {transistors[name]:+.5f}, model {model[name]:+.5f}")
        print(f"transistor_mean_{name} = {transistors[name]:.5f}")
        print(f"model_mean_{name} = {model[name]:.5f}")
        worst = max(worst, 100 * abs(model[name] - transistors[name]))
    print(f"error_pct = {worst:.4f}")
    print_cost(runs, "agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
