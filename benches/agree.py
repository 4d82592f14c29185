"""Model against transistors at three DC inputs."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blockruns import measure  # noqa: E402
from sumtrim.bitstream import read_bits, select  # noqa: E402
from sumtrim.model import Parameters, simulate  # noqa: E402
from sumtrim.sinc2 import sinc2_mean  # noqa: E402
from transfer_post import INPUTS, LEAD_IN, WINDOW  # noqa: E402
from trim import CLOCKED, FAILED, PERIOD, modulator_head  # noqa: E402

# The transistors leave RST at cycle 8, so their window opens 41 cycles after it;
# the model starts from the reset state at its cycle 0.
RESET_CYCLES = 8
MODEL_LEAD_IN = LEAD_IN - RESET_CYCLES


def transistor_deck(header, netlist):
    """The transfer bench's modulator and setting, one run through the three inputs."""
    stop = (LEAD_IN + WINDOW - 1) * PERIOD
    runs = "\n".join(
        f"alterparam vin_dc = {level}\nreset\nrun\nwrdata bit_{name}.txt v(bit)"
        for name, level in INPUTS.items())
    return f"""{modulator_head("sumtrim agreement, transistor half", header, netlist, cal=0)}
{CLOCKED}
.save v(bit)
.tran 125n {stop:.6e}
.control
{runs}
.endc
.end
"""


def transistor_means(folder, header, netlist, vdd):
    """Run the transistor deck and return the 200-cycle sinc2 mean at each input."""
    (folder / "transistors.sp").write_text(transistor_deck(header, netlist))
    print(f"agree: transistors, {len(INPUTS)} inputs of {LEAD_IN + WINDOW} cycles", flush=True)
    result = subprocess.run(["ngspice", "-b", "transistors.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "transistors.log").write_text(log)
    trouble = FAILED.search(log)
    if result.returncode or trouble:
        raise SystemExit(f"agree: ngspice failed ({trouble[0] if trouble else result.returncode}), see {folder}/transistors.log")

    means = {}
    for name in INPUTS:
        bits = select(read_bits(folder / f"bit_{name}.txt", vdd, skip=LEAD_IN), 0, WINDOW)
        means[name] = sinc2_mean(bits, WINDOW)
    return means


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
    transistors = transistor_means(folder, header, netlist, vdd)

    # compare
    worst = 0.0
    for name, level in INPUTS.items():
        print(f"agree: input {level:+.2f} FS, transistors {transistors[name]:+.5f}, model {model[name]:+.5f}")
        print(f"transistor_mean_{name} = {transistors[name]:.5f}")
        print(f"model_mean_{name} = {model[name]:.5f}")
        worst = max(worst, 100 * abs(model[name] - transistors[name]))
    print(f"error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
