"""Gain curve figures from a DC sweep."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sumtrim.gaincurve import GainCurveError, fit_gain_curve, read_sweep  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    path = folder / "gain_curve.txt"
    print(f"gain_curve: reading {path}", file=sys.stderr)

    try:
        vid, vod = read_sweep(path)
        fit = fit_gain_curve(vid, vod)
    except GainCurveError as error:
        print(f"gain_curve: error: {error}", file=sys.stderr)
        return 1

    print(f"gain_curve: {fit.points} points fitted, residual {fit.residual_rms:.4g}", file=sys.stderr)
    print(f"a0 = {fit.a0:.6g}")
    print(f"a0_db = {fit.a0_db:.4f}")
    print(f"q2 = {fit.q2:.6g}")
    print(f"q4 = {fit.q4:.6g}")
    print(f"span_v = {fit.span_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
