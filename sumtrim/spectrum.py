"""In-band SNDR of a bitstream."""

from dataclasses import dataclass

import numpy as np

FULL_SCALE_POWER = 0.5
MIN_SAMPLES = 256


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class SndrResult:
    sndr_db: float
    signal_dbfs: float
    signal_power: float
    noise_power: float
    band_edge: int
    signal_bins: tuple
    noise_bins: tuple


def power_spectrum(sequence):
    """Return the one-sided Hann-windowed power per bin.

    Scaled so that a sine of amplitude A reads A**2 / 2 summed over its bin
    and the two neighbours, and white noise of variance s**2 reads s**2
    summed over all bins.
    """
    x = np.asarray(sequence, dtype=float)
    n = x.size
    window = np.hanning(n + 1)[:n]
    spectrum = np.fft.rfft(x * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (n * np.sum(window ** 2))
    power[0] /= 2.0
    if n % 2 == 0:
        power[-1] /= 2.0
    return power


def sndr(sequence, osr, tone_bin):
    """Return the SNDR of a real sequence in the band 0 .. fs / (2 osr).

    Window: periodic Hann over the whole sequence, whose length must be a
    power of two of at least 256. The tone must be coherent at tone_bin.
    Band: bins 0 .. N / (2 osr), inclusive.
    Signal: bins tone_bin - 1, tone_bin, tone_bin + 1 (the Hann main lobe).
    Excluded: bins 0 and 1 (DC and its Hann neighbour).
    Noise and distortion: every other bin of the band.
    signal_dbfs is relative to a full-scale sine of amplitude 1.
    """
    x = np.asarray(sequence, dtype=float)
    if x.ndim != 1:
        raise SpectrumError(f"sequence must be one-dimensional, got shape {x.shape}")
    n = x.size

    # check the input
    if n < MIN_SAMPLES:
        raise SpectrumError(f"{n} samples, need at least {MIN_SAMPLES}")
    if n & (n - 1):
        raise SpectrumError(f"{n} samples is not a power of two")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("sequence holds NaN or infinite values")
    if int(osr) != osr or osr < 1:
        raise SpectrumError(f"osr must be a positive integer, got {osr!r}")
    band_edge = n // (2 * int(osr))
    if int(tone_bin) != tone_bin or not 3 <= tone_bin <= band_edge - 1:
        raise SpectrumError(
            f"tone bin {tone_bin} outside the band: must lie in 3 .. {band_edge - 1} "
            f"so that its neighbours are in band and clear of DC")
    tone_bin = int(tone_bin)

    # split the band
    signal_bins = (tone_bin - 1, tone_bin, tone_bin + 1)
    noise_bins = tuple(k for k in range(2, band_edge + 1) if k not in signal_bins)
    if not noise_bins:
        raise SpectrumError(f"no noise bins left in a band of {band_edge} bins")

    power = power_spectrum(x)
    signal_power = float(np.sum(power[list(signal_bins)]))
    noise_power = float(np.sum(power[list(noise_bins)]))
    if signal_power <= 0:
        raise SpectrumError(f"no signal at bin {tone_bin}")
    if noise_power <= 0:
        raise SpectrumError("zero in-band noise; SNDR is unbounded")

    return SndrResult(
        sndr_db=10 * np.log10(signal_power / noise_power),
        signal_dbfs=10 * np.log10(signal_power / FULL_SCALE_POWER),
        signal_power=signal_power,
        noise_power=noise_power,
        band_edge=band_edge,
        signal_bins=signal_bins,
        noise_bins=noise_bins,
    )
