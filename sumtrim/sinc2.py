"""Sinc2 mean of a bitstream, as the calibration logic forms it."""

import numpy as np


class Sinc2Error(ValueError):
    pass


def to_signed(bits):
    """Return bits as -1/+1 integers, from -1/+1 or 0/1."""
    values = np.asarray(bits)
    if values.ndim != 1:
        raise Sinc2Error(f"bits must be one-dimensional, got shape {values.shape}")
    if values.dtype.kind == "f" and not np.all(np.isfinite(values)):
        raise Sinc2Error("bits hold NaN or infinite values")
    found = set(np.unique(values).tolist())
    if found <= {-1, 1}:
        return values.astype(np.int64)
    if found <= {0, 1}:
        return 2 * values.astype(np.int64) - 1
    raise Sinc2Error(f"bits must be all -1/+1 or all 0/1, found {sorted(found)[:6]}")


def sinc2_mean(bits, n):
    """Return the sinc2-weighted mean of the first n bits, in [-1, +1].

    Two integrators start cleared: S1(k) = b(1) + ... + b(k) and
    S2(k) = S1(1) + ... + S1(k). The mean is (S2(n) - 2 S2(n/2)) / (n/2)**2,
    which weights bit k (1-based) by k - 1 up to n/2 and by n - k + 1 after,
    a triangle whose weights add up to (n/2)**2.
    """
    if int(n) != n or n <= 0 or n % 2:
        raise Sinc2Error(f"n must be even and positive, got {n!r}")
    n = int(n)
    signed = to_signed(bits)
    if signed.size < n:
        raise Sinc2Error(f"{signed.size} bits, need {n}")

    # run both integrators
    half = n // 2
    s1 = 0
    s2 = 0
    s2_half = None
    for k in range(1, n + 1):
        s1 += int(signed[k - 1])
        s2 += s1
        if k == half:
            s2_half = s2

    return (s2 - 2 * s2_half) / half ** 2


def offset_mv(mean, full_scale_v=0.7):
    """Return a mean in [-1, +1] as an input offset in mV."""
    return mean * full_scale_v * 1000.0
