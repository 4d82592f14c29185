"""Rail excursion of the phase generator and the comparator."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sumtrim.rails import RawError, read_ascii_raw, worst_excursion  # noqa: E402

BLOCKS = ("xph", "xcmp")
NETS = ("clk", "q", "qb", "stb", "ph1", "ph1b", "ph1d", "ph1db", "ph2", "ph2b", "ph2d", "ph2db",
        "dp", "dpb", "dn", "dnb")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    path = folder / "rails.raw"
    print(f"rails_post: reading {path}", file=sys.stderr)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        names, table = read_ascii_raw(path)
        volts, node = worst_excursion(names, table, vdd, BLOCKS, NETS)
    except (KeyError, ValueError) as error:
        print(f"rails_post: error: {error!r}", file=sys.stderr)
        return 1

    print(f"rails_post: worst node {node}", file=sys.stderr)
    print(f"excursion_mv = {volts * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
