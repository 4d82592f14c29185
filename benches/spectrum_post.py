"""Spectrum figures from a transistor-level bitstream."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from sumtrim.bitstream import BitstreamError, ones_fraction, read_bits, select  # noqa: E402
from sumtrim.spectrum import FULL_SCALE_POWER, SpectrumError, power_spectrum, sndr  # noqa: E402

SAMPLE_RATE_HZ = 8e6


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise BitstreamError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise BitstreamError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not vdd > 0:
        raise BitstreamError(f"SIGNOFF_VDD must be positive: {text!r}")
    return vdd


def plot(bits, result, osr, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = power_spectrum(bits)
    frequency = np.arange(power.size) * SAMPLE_RATE_HZ / bits.size
    level = 10 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE_POWER)
    band_hz = SAMPLE_RATE_HZ / (2 * osr)

    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.7)
    axes.axvline(band_hz, color="red", linestyle="--", linewidth=1, label=f"band edge {band_hz / 1e3:g} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"{bits.size} cycles, Hann, SNDR {result.sndr_db:.1f} dB at {result.signal_dbfs:.1f} dBFS")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip", type=int, default=48, help="cycles dropped at the start")
    parser.add_argument("--count", type=int, default=2048, help="cycles analysed")
    parser.add_argument("--osr", type=int, default=64)
    parser.add_argument("--bin", type=int, default=5, help="tone bin")
    parser.add_argument("--plot", metavar="FILE.png", help="also draw the spectrum")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    path = folder / "bit.txt"
    print(f"spectrum_post: reading {path}", file=sys.stderr)

    try:
        vdd = supply_voltage()
        bits = select(read_bits(path, vdd, skip=args.skip), 0, args.count).astype(float)
        result = sndr(bits, args.osr, args.bin)
    except (BitstreamError, SpectrumError) as error:
        print(f"spectrum_post: error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"ones_fraction = {ones_fraction(bits):.5f}")

    if args.plot:
        plot(bits, result, args.osr, args.plot)
        print(f"spectrum_post: wrote {args.plot}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
