"""Model bench: block runs, then the loop's SNDR."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blockruns import measure  # noqa: E402
from sumtrim.distortion import compare_hd3  # noqa: E402
from sumtrim.model import ModelError, Parameters, sndr_run  # noqa: E402

# A term with no in-band power at all is printed at this level, so that every
# figure line parses.
NO_POWER_DB = 300.0


def finite(value, name):
    """A figure's value, or NO_POWER_DB with a note when it has none."""
    if math.isfinite(value):
        return value
    print(f"model: {name} is {value}, printed as {math.copysign(NO_POWER_DB, value):g}", flush=True)
    return math.copysign(NO_POWER_DB, value)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    started = time.monotonic()

    # parameters from this corner's and sample's own block runs
    path = measure(folder / "blocks", header, netlist, ROOT)
    try:
        params = Parameters.load(path)
    except ModelError as error:
        raise SystemExit(f"model: {error}") from None
    for line in params.lines():
        print(f"param {line}")
    print(f"model: block runs took {time.monotonic() - started:.1f} s", flush=True)

    # run the tone
    run = sndr_run(params, seed=seed)
    print(f"sndr_db = {run.sndr_db:.3f}")
    print(f"signal_dbfs = {run.signal_dbfs:.3f}")
    for name, level in run.term_db.items():
        print(f"term_{name}_db = {finite(level, f'term_{name}_db'):.3f}")
    np.savetxt(folder / "bits.txt", run.bits, fmt="%d")

    # compare the third harmonic with the closed form
    comparison = compare_hd3(params)
    print(f"model: HD3 {comparison.verdict}, margin over the floor {comparison.margin_db:.1f} dB", flush=True)
    print(f"hd3_closed_dbc = {finite(comparison.closed_form_dbc, 'hd3_closed_dbc'):.3f}")
    print(f"hd3_model_dbc = {finite(comparison.model_dbc, 'hd3_model_dbc'):.3f}")
    print(f"model: {time.monotonic() - started:.1f} s in all", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
