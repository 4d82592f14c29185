"""The spectrum bench at tt through signoff sim, with its plot."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "demo"
VDD = 1.2


def main():
    # run the bench at tt; it is outside the sign-off configuration for its cost
    print("demo: signoff sim demo/demo.toml spectrum --corner tt (about two hours of one core)", flush=True)
    command = ["signoff", "sim", "demo/demo.toml", "spectrum", "--corner", "tt", "--out", str(FOLDER)]
    if subprocess.run(command, cwd=ROOT).returncode:
        raise SystemExit("demo: signoff sim failed")

    # draw the spectrum of the bitstream it wrote
    found = sorted((FOLDER / "spec" / "spectrum").rglob("bit.txt"))
    if len(found) != 1:
        raise SystemExit(f"demo: expected one bit.txt under {FOLDER / 'spec' / 'spectrum'}, found {len(found)}")
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(found[0].parent))
    post = [sys.executable, str(ROOT / "benches" / "spectrum_post.py"), "--plot", str(FOLDER / "spectrum_tt.png")]
    return subprocess.run(post, env=env).returncode


if __name__ == "__main__":
    sys.exit(main())
