"""Tests of the in-band SNDR."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sumtrim.spectrum import SpectrumError, power_spectrum, sndr

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "spectrum_post.py"


def tone(n, bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(n) / n + phase)


def second_order_loop(u):
    """Ideal 1-bit loop with NTF (1 - z^-1)^2 and STF z^-1; returns bits and quantizer error."""
    x1 = x2 = 0.0
    bits = np.empty(len(u))
    error = np.empty(len(u))
    for n, un in enumerate(u):
        bits[n] = 1.0 if x2 >= 0 else -1.0
        error[n] = bits[n] - x2
        x1 += un - bits[n]
        x2 += x1 - bits[n]
    return bits, error


# exact tones

def test_tone_and_harmonic_give_exact_ratio():
    x = tone(2048, 5, 0.5) + tone(2048, 15, 0.005, 0.3) + 0.2 + tone(2048, 100, 0.3)
    result = sndr(x, 64, 5)
    print(f"sndr {result.sndr_db:.4f} dB, signal {result.signal_dbfs:.4f} dBFS")
    assert result.band_edge == 16
    assert result.signal_bins == (4, 5, 6)
    assert result.noise_bins == (2, 3) + tuple(range(7, 17))
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert result.noise_power == pytest.approx(0.005 ** 2 / 2, rel=1e-6)


@pytest.mark.parametrize("tone_amplitude, other_amplitude, expected_db", [
    (0.5, 0.005, 40.0),
    (0.005, 0.5, -40.0),
])
def test_signal_is_the_given_bin_not_the_largest(tone_amplitude, other_amplitude, expected_db):
    x = tone(2048, 5, tone_amplitude) + tone(2048, 12, other_amplitude)
    result = sndr(x, 64, 5)
    print(f"tone {tone_amplitude}, other {other_amplitude}: {result.sndr_db:.3f} dB")
    assert result.sndr_db == pytest.approx(expected_db, abs=0.01)


def test_full_scale_sine_reads_zero_dbfs():
    result = sndr(tone(4096, 9, 1.0) + tone(4096, 20, 1e-3), 64, 9)
    print(f"signal {result.signal_dbfs:.5f} dBFS")
    assert result.signal_dbfs == pytest.approx(0.0, abs=0.01)


# noise of known power

def test_white_noise_power_sums_to_variance():
    rng = np.random.default_rng(11)
    noise = rng.normal(0.0, 0.2, 65536)
    total = power_spectrum(noise).sum()
    print(f"total {total:.5f}, variance {0.04}")
    assert total == pytest.approx(0.04, rel=0.02)


@pytest.mark.parametrize("sigma", [0.01, 0.02])
def test_sine_in_white_noise(sigma):
    n, osr, bin_ = 65536, 64, 101
    rng = np.random.default_rng(5)
    x = tone(n, bin_, 0.5) + rng.normal(0.0, sigma, n)
    result = sndr(x, osr, bin_)
    noise_bins = len(result.noise_bins)
    expected = 10 * np.log10((0.5 ** 2 / 2) / (sigma ** 2 * noise_bins * 2 / n))
    print(f"sigma {sigma}: {result.sndr_db:.3f} dB, expected {expected:.3f} dB over {noise_bins} bins")
    assert noise_bins == 508
    assert result.sndr_db == pytest.approx(expected, abs=0.5)


# ideal second-order loop

@pytest.mark.parametrize("amplitude", [0.5, 0.1])
def test_second_order_loop_matches_its_shaped_error(amplitude):
    n, osr, bin_ = 16384, 64, 37
    u = tone(n, bin_, amplitude)
    bits, error = second_order_loop(u)
    result = sndr(bits, osr, bin_)

    # compare with the loop's own shaped error
    shaped = bits - np.concatenate([[0.0], u[:-1]])
    truth_noise = power_spectrum(shaped)[list(result.noise_bins)].sum()
    truth_db = 10 * np.log10((amplitude ** 2 / 2) / truth_noise)

    # compare with (1 - z^-1)^2 shaping of white error
    theory_noise = np.var(error) * np.pi ** 4 / (5 * osr ** 5)

    print(f"amplitude {amplitude}: {result.sndr_db:.2f} dB, from error {truth_db:.2f} dB, "
          f"noise/theory {10 * np.log10(result.noise_power / theory_noise):+.2f} dB")
    assert set(np.unique(bits)) == {-1.0, 1.0}
    assert result.sndr_db == pytest.approx(truth_db, abs=0.1)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(amplitude), abs=0.1)
    assert 10 * np.log10(result.noise_power / theory_noise) == pytest.approx(0.0, abs=2.0)


# bad input

@pytest.mark.parametrize("n", [128, 3000])
def test_rejects_short_or_odd_length(n):
    with pytest.raises(SpectrumError):
        sndr(tone(n, 3, 0.5), 4, 3)


@pytest.mark.parametrize("bin_", [0, 1, 2, 16, 17, 500])
def test_rejects_tone_outside_band(bin_):
    with pytest.raises(SpectrumError, match="outside the band"):
        sndr(tone(2048, 5, 0.5), 64, bin_)


def test_rejects_nan():
    x = tone(2048, 5, 0.5)
    x[100] = np.nan
    with pytest.raises(SpectrumError, match="NaN"):
        sndr(x, 64, 5)


def test_rejects_bad_osr_and_shape():
    with pytest.raises(SpectrumError):
        sndr(tone(2048, 5, 0.5), 0, 5)
    with pytest.raises(SpectrumError):
        sndr(np.zeros((2, 1024)), 64, 5)


def test_rejects_silent_input():
    with pytest.raises(SpectrumError, match="no signal"):
        sndr(np.zeros(2048), 64, 5)


# post script

def run_post(folder, vdd="1.2", *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(POST), *args], env=env, cwd=folder,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write_bits(path, bits, vdd=1.2):
    times = np.arange(len(bits)) * 125e-9
    levels = np.where(np.asarray(bits) > 0, vdd, 0.0)
    np.savetxt(path, np.column_stack([times, levels]), fmt=" %.8e")


def test_post_script_reads_loop_bitstream(tmp_path):
    skip, count, bin_ = 48, 2048, 5
    u = np.concatenate([np.zeros(skip), tone(count, bin_, 0.5)])
    bits, _ = second_order_loop(u)
    write_bits(tmp_path / "bit.txt", bits)
    expected = sndr(bits[skip:], 64, bin_)

    done = run_post(tmp_path, "1.2", "--plot", "spectrum.png")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert set(values) == {"sndr_db", "signal_dbfs", "ones_fraction"}
    assert values["sndr_db"] == pytest.approx(expected.sndr_db, abs=0.01)
    assert values["signal_dbfs"] == pytest.approx(-6.02, abs=0.1)
    assert values["ones_fraction"] == pytest.approx(np.mean(bits[skip:] > 0), abs=1e-4)
    assert (tmp_path / "spectrum.png").stat().st_size > 10000


@pytest.mark.parametrize("vdd", [None, "high", "-1"])
def test_post_script_needs_supply(tmp_path, vdd):
    write_bits(tmp_path / "bit.txt", np.ones(2200))
    done = run_post(tmp_path, vdd)
    print(done.stderr)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr


@pytest.mark.parametrize("content", [None, "", "0 1.2\n1e-7 0.6\n" * 1100, "0 1.2\n" * 100])
def test_post_script_fails_on_bad_file(tmp_path, content):
    if content is not None:
        (tmp_path / "bit.txt").write_text(content)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert done.stdout == ""
