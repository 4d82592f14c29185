"""Model spectra at three corners, or the transistor spectrum at tt, with a plot."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sumtrim.spectrum import sndr  # noqa: E402

OSR = 64
MODEL_TONE_BIN = 41
CORNERS = "tt,slow,fast"
TT_VDD = 1.2


def read_model_bits(path):
    """One bit a line, +1 or -1."""
    bits = np.loadtxt(path, dtype=float, ndmin=1)
    if bits.size == 0 or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise SystemExit(f"demo: {path} does not hold +1/-1 bits")
    return bits


def signoff_sim(config, bench, corners, folder):
    command = ["signoff", "sim", config, bench, "--corner", corners, "--out", str(folder)]
    print("demo: " + " ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode:
        raise SystemExit("demo: signoff sim failed")


def model(folder):
    """Run the model bench at every corner and sample and draw the worst run's spectrum."""
    from spectrum_post import plot

    signoff_sim("demo/demo.toml", "model", CORNERS, folder)

    # find the worst run of every corner and sample
    found = sorted((folder / "spec" / "model").rglob("bits.txt"))
    runs = [str(path.parent.relative_to(folder / "spec" / "model")) for path in found]
    missing = [corner for corner in CORNERS.split(",") if not any(run.startswith(corner) for run in runs)]
    if missing:
        raise SystemExit(f"demo: no bits.txt for {', '.join(missing)} under {folder / 'spec' / 'model'}")
    results = []
    for path in found:
        bits = read_model_bits(path)
        result = sndr(bits, OSR, MODEL_TONE_BIN)
        corner = path.parent.relative_to(folder / "spec" / "model")
        print(f"demo: {corner}: SNDR {result.sndr_db:.2f} dB at {result.signal_dbfs:.2f} dBFS")
        results.append((result.sndr_db, str(corner), bits, result))
    _, corner, bits, result = min(results, key=lambda entry: entry[0])

    # draw it, and keep its parameters for the gain sweep
    target = folder / "model_spectrum.png"
    plot(bits, result, OSR, target)
    params = folder / "worst_params.json"
    shutil.copyfile(folder / "spec" / "model" / corner / "blocks" / "params.json", params)
    print(f"demo: worst run {corner}, wrote {target} and {params}")


def transistors(folder):
    """Run the transistor spectrum bench at tt and draw it."""
    signoff_sim("signoff/sumtrim.toml", "spectrum", "tt", folder)
    found = sorted((folder / "spec" / "spectrum").rglob("bit.txt"))
    if len(found) != 1:
        raise SystemExit(f"demo: expected one bit.txt under {folder / 'spec' / 'spectrum'}, found {len(found)}")
    env = dict(os.environ, SIGNOFF_VDD=str(TT_VDD), SIGNOFF_DIR=str(found[0].parent))
    post = [sys.executable, str(ROOT / "benches" / "spectrum_post.py"), "--plot", str(folder / "spectrum_tt.png")]
    return subprocess.run(post, env=env).returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["model", "transistors"])
    args = parser.parse_args()
    sys.path.insert(0, str(ROOT / "benches"))
    if args.what == "model":
        model(ROOT / "build" / "demo")
        return 0
    return transistors(ROOT / "build" / "spectrum")


if __name__ == "__main__":
    sys.exit(main())
