"""Tests of the sinc2 mean."""

import numpy as np
import pytest

from sumtrim.sinc2 import Sinc2Error, offset_mv, sinc2_mean


def triangle_mean(bits, n):
    """Reference: bit k (1-based) weighted k - 1 up to n/2 and n - k + 1 after."""
    half = n // 2
    signed = 2 * (np.asarray(bits[:n]) > 0) - 1
    weights = np.array([k - 1 if k <= half else n - k + 1 for k in range(1, n + 1)])
    assert weights.sum() == half ** 2
    return float(np.dot(weights, signed)) / half ** 2


def loop(u, order):
    """Ideal 1-bit loop of first or second order with a constant input."""
    x1 = x2 = 0.0
    bits = np.empty(len(u))
    for n, un in enumerate(u):
        state = x1 if order == 1 else x2
        bits[n] = 1.0 if state >= 0 else -1.0
        x1 += un - bits[n]
        x2 += x1 - bits[n]
    return bits


# integrators against the triangle

@pytest.mark.parametrize("n", [2, 4, 10, 200, 1024])
def test_integrators_match_triangle(n):
    rng = np.random.default_rng(n)
    for density in (0.2, 0.5, 0.9):
        bits = np.where(rng.random(n + 7) < density, 1, -1)
        mean = sinc2_mean(bits, n)
        print(f"n {n}, density {density}: {mean:.6f}")
        assert mean == pytest.approx(triangle_mean(bits, n), abs=1e-12)


def test_weights_are_asymmetric_at_the_ends():
    n = 8
    first = np.full(n, -1)
    first[0] = 1
    last = np.full(n, -1)
    last[-1] = 1
    middle = np.full(n, -1)
    middle[n // 2] = 1
    print(sinc2_mean(first, n), sinc2_mean(last, n), sinc2_mean(middle, n))
    assert sinc2_mean(first, n) == pytest.approx(-1.0)
    assert sinc2_mean(last, n) == pytest.approx(-1.0 + 2 * 1 / 16)
    assert sinc2_mean(middle, n) == pytest.approx(-1.0 + 2 * 4 / 16)


def test_zero_one_bits_map_to_signed():
    rng = np.random.default_rng(3)
    unsigned = (rng.random(200) < 0.7).astype(int)
    signed = 2 * unsigned - 1
    print(sinc2_mean(unsigned, 200), sinc2_mean(signed, 200))
    assert sinc2_mean(unsigned, 200) == sinc2_mean(signed, 200)
    assert sinc2_mean(np.ones(40, dtype=int), 40) == 1.0
    assert sinc2_mean(np.zeros(40, dtype=int), 40) == -1.0
    assert sinc2_mean(-np.ones(40), 40) == -1.0


# constant inputs to ideal loops

# A first-order loop idles in limit cycles that 200 cycles cannot resolve
# below about 0.005, so the smallest inputs go to the second-order loop only.
@pytest.mark.parametrize("order, level, tolerance", [
    (1, 0.3, 0.005), (1, -0.3, 0.005), (1, 0.01, 0.005), (1, -0.01, 0.005),
    (2, 0.3, 0.001), (2, -0.3, 0.001), (2, 0.01, 0.001), (2, -0.01, 0.001),
    (2, 0.004, 0.001), (2, -0.004, 0.001), (2, 0.7, 0.001), (2, -0.7, 0.001),
])
def test_loop_mean_and_sign(order, level, tolerance):
    bits = loop(np.full(200, level), order)
    mean = sinc2_mean(bits, 200)
    print(f"order {order}, input {level:+.3f}: mean {mean:+.5f}, {offset_mv(mean):+.3f} mV")
    assert mean == pytest.approx(level, abs=tolerance)
    assert np.sign(mean) == np.sign(level)
    assert np.sign(offset_mv(mean)) == np.sign(level)


def modulator_loop(level, cycles, v1, v2):
    """The modulator's loop in units of full scale, with its resonator, from a given state."""
    resonator = 8.0e-4 / 0.625
    bits = np.empty(cycles)
    for n in range(cycles):
        bits[n] = 1.0 if v2 >= 0 else -1.0
        v1, v2 = v1 + 0.2 * (level - bits[n]) - resonator * v2, v2 + 0.625 * v1 - 0.25 * bits[n]
    return bits


# The trim bench selects its code from a 128-cycle mean after a 48-cycle lead-in. Over
# offsets within the trim span this window must read the input to within 1 LSB, and a
# 64-cycle window must not, so that a factor of two in the length is caught.
@pytest.mark.parametrize("window, within", [(128, True), (64, False)])
def test_selection_window_resolution(window, within):
    lsb = 0.775 / 700
    rng = np.random.default_rng(3)
    worst = 0.0
    for _ in range(400):
        level = rng.uniform(-24 / 700, 24 / 700)
        bits = modulator_loop(level, 48 + window, rng.uniform(-0.05, 0.05), rng.uniform(-0.05, 0.05))
        worst = max(worst, abs(sinc2_mean(bits[48:], window) - level) / lsb)
    print(f"{window}-cycle window: worst error {worst:.2f} LSB over 400 offsets")
    assert (worst <= 1.0) == within


def test_offset_mv_scale():
    assert offset_mv(0.01) == pytest.approx(7.0)
    assert offset_mv(-0.01) == pytest.approx(-7.0)
    assert offset_mv(0.5, full_scale_v=1.0) == pytest.approx(500.0)
    assert offset_mv(-1.0) == pytest.approx(-700.0)


# bad input

@pytest.mark.parametrize("n", [0, -2, 3, 199, 2.5])
def test_rejects_bad_length(n):
    with pytest.raises(Sinc2Error, match="even and positive"):
        sinc2_mean(np.ones(400), n)


def test_rejects_short_input():
    with pytest.raises(Sinc2Error, match="need 200"):
        sinc2_mean(np.ones(199), 200)


@pytest.mark.parametrize("bits", [
    [1, 0, -1, 1],
    [1, 2, 1, 2],
    [0.5, 1, 0.5, 1],
    [1, float("nan"), 1, -1],
])
def test_rejects_bad_bits(bits):
    with pytest.raises(Sinc2Error) as caught:
        sinc2_mean(np.array(bits), 4)
    print(caught.value)
