"""Transfer error of the 200-cycle sinc2 mean at three DC inputs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sumtrim.bitstream import read_bits, select  # noqa: E402
from sumtrim.sinc2 import sinc2_mean  # noqa: E402

LEAD_IN = 49
WINDOW = 200
INPUTS = {"bit_m040.txt": -0.4, "bit_p000.txt": 0.0, "bit_p040.txt": 0.4}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst = None
    for name, level in INPUTS.items():
        mean = sinc2_mean(select(read_bits(folder / name, vdd), LEAD_IN, WINDOW), WINDOW)
        error = 100 * abs(mean - level)
        print(f"mean_{name[4:8]} = {mean:.5f}")
        worst = error if worst is None else max(worst, error)
    print(f"error_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
