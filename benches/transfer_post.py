"""Transfer figures: 200-cycle sinc2 means at three DC inputs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sumtrim.bitstream import read_bits, select  # noqa: E402
from sumtrim.sinc2 import sinc2_mean  # noqa: E402

LEAD_IN = 49
WINDOW = 200
INPUTS = {"m040": -0.4, "p000": 0.0, "p040": 0.4}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        worst = 0.0
        for name, level in INPUTS.items():
            path = folder / f"bit_{name}.txt"
            print(f"transfer_post: reading {path}", file=sys.stderr)
            mean = sinc2_mean(select(read_bits(path, vdd, skip=LEAD_IN), 0, WINDOW), WINDOW)
            print(f"mean_{name} = {mean:.5f}")
            worst = max(worst, 100 * abs(mean - level))
    except (KeyError, ValueError) as error:
        print(f"transfer_post: error: {error!r}", file=sys.stderr)
        return 1

    print(f"error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
