"""Transistor spectrum of a -6 dBFS tone."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spectrum_post  # noqa: E402
from segments import RunError, modulator_head, modulator_run, print_cost  # noqa: E402

# 8 reset cycles, 40 lead-in cycles and a 2048-cycle window, the tone at bin 5
CYCLES = 2096


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"spectrum: -6 dBFS tone at bin 5 of 2048, {CYCLES} cycles", flush=True)
    run = modulator_run(folder / "run", netlist)
    title = "sumtrim spectrum, -6 dBFS tone at bin 5 of 2048"
    try:
        run.advance(CYCLES, lambda start: modulator_head(title, header, netlist, start, vin_amp=0.5))
    except RunError as error:
        raise SystemExit(f"spectrum: {error}") from None
    run.write_bits(folder / "bit.txt")
    print_cost([run], "spectrum")
    return spectrum_post.main([])


if __name__ == "__main__":
    sys.exit(main())
