"""Tests of the gain curve fit."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from sumtrim.gaincurve import GainCurveError, fit_gain_curve, read_sweep

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "gain_curve.py"


def sweep(a0, q2, q4, vid_max, points=601, offset=0.0, low=None):
    """Return (vid, vod) of an amplifier whose gain is a0 (1 - q2 vo^2 - q4 vo^4)."""
    low = -vid_max if low is None else low
    vid = np.linspace(low, vid_max, points)
    slope = lambda _, vo: a0 * (1 - q2 * vo ** 2 - q4 * vo ** 4)
    up = solve_ivp(slope, (offset, vid[-1]), [0.0], dense_output=True, rtol=1e-11, atol=1e-14)
    down = solve_ivp(slope, (offset, vid[0]), [0.0], dense_output=True, rtol=1e-11, atol=1e-14)
    vod = np.where(vid >= offset, up.sol(vid)[0], down.sol(vid)[0])
    return vid, vod


# known curves

@pytest.mark.parametrize("a0, q2, q4", [
    (1000.0, 0.8, 0.0),
    (300.0, 0.5, 2.0),
    (500.0, -0.3, 0.0),
    (2000.0, 1.5, -1.0),
    (800.0, 0.4, 0.0),
    (800.0, 0.8, 0.0),
])
def test_fit_recovers_known_curve(a0, q2, q4):
    vid, vod = sweep(a0, q2, q4, 0.5 / a0)
    fit = fit_gain_curve(vid, vod)
    print(f"A0 {fit.a0:.3f} ({a0}), q2 {fit.q2:.4f} ({q2}), q4 {fit.q4:.4f} ({q4}), "
          f"span {fit.span_v:.3f} V, {fit.points} points")
    assert fit.a0 == pytest.approx(a0, rel=1e-3)
    assert fit.q2 == pytest.approx(q2, abs=0.01)
    assert fit.q4 == pytest.approx(q4, abs=0.05)
    assert fit.a0_db == pytest.approx(20 * np.log10(a0), abs=0.01)
    assert 0.39 < fit.span_v <= 0.4


def test_fit_ignores_input_offset():
    vid, vod = sweep(1000.0, 0.8, 0.0, 0.6e-3, offset=0.1e-3, low=-0.4e-3)
    fit = fit_gain_curve(vid, vod)
    print(f"A0 {fit.a0:.3f}, q2 {fit.q2:.4f}")
    assert fit.a0 == pytest.approx(1000.0, rel=1e-3)
    assert fit.q2 == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("low, high, expected_span", [
    (-0.25e-3, 0.5e-3, 0.4),
    (-0.5e-3, 0.25e-3, 0.4),
    (-0.3e-3, 0.22e-3, None),
    (-0.22e-3, 0.3e-3, None),
])
def test_span_is_the_larger_side(low, high, expected_span):
    vid, vod = sweep(1000.0, 0.8, 0.0, high, low=low)
    fit = fit_gain_curve(vid, vod)
    largest = max(abs(vod[1:-1][np.abs(vod[1:-1]) <= 0.4]))
    print(f"swept {vod[0]:.3f} .. {vod[-1]:.3f} V, span {fit.span_v:.4f} V")
    assert fit.span_v == pytest.approx(largest)
    if expected_span is not None:
        assert fit.span_v == pytest.approx(expected_span, abs=0.01)
    assert fit.q2 == pytest.approx(0.8, abs=0.01)


def test_custom_span():
    vid, vod = sweep(1000.0, 0.8, 0.0, 0.5e-3)
    fit = fit_gain_curve(vid, vod, span_v=0.2)
    print(f"span {fit.span_v:.3f} V, q2 {fit.q2:.4f}")
    assert fit.span_v <= 0.2
    assert fit.q2 == pytest.approx(0.8, abs=0.02)


# bad sweeps

def test_rejects_unsorted_or_repeated_vid():
    vid, vod = sweep(1000.0, 0.8, 0.0, 0.5e-3)
    swapped = vid.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(GainCurveError, match="strictly increasing"):
        fit_gain_curve(swapped, vod)
    repeated = vid.copy()
    repeated[200] = repeated[199]
    with pytest.raises(GainCurveError, match="strictly increasing"):
        fit_gain_curve(repeated, vod)
    with pytest.raises(GainCurveError, match="strictly increasing"):
        fit_gain_curve(vid[::-1], vod[::-1])


def test_rejects_non_monotonic_output():
    vid, vod = sweep(1000.0, 0.8, 0.0, 0.5e-3)
    vod = vod.copy()
    vod[300] = vod[298]
    with pytest.raises(GainCurveError, match="monotonic"):
        fit_gain_curve(vid, vod)


def test_rejects_inverted_output():
    vid, vod = sweep(1000.0, 0.8, 0.0, 0.5e-3)
    with pytest.raises(GainCurveError, match="not positive"):
        fit_gain_curve(vid, -vod)


@pytest.mark.parametrize("position", [0, 300, 600])
def test_rejects_nan(position):
    vid, vod = sweep(1000.0, 0.8, 0.0, 0.5e-3)
    vod = vod.copy()
    vod[position] = np.nan
    with pytest.raises(GainCurveError, match="NaN"):
        fit_gain_curve(vid, vod)


def test_rejects_too_few_points():
    vid, vod = sweep(1000.0, 0.8, 0.0, 5e-3, points=40)
    with pytest.raises(GainCurveError, match=r"points with \|vod\| <= 0.4 V, need at least") as caught:
        fit_gain_curve(vid, vod)
    print(caught.value)
    with pytest.raises(GainCurveError, match="sweep points, need at least"):
        fit_gain_curve(vid[:8], vod[:8])


@pytest.mark.parametrize("low, high", [(-0.5e-3, 0.1e-3), (-0.1e-3, 0.5e-3), (-0.1e-3, 0.1e-3)])
def test_rejects_thin_coverage(low, high):
    vid, vod = sweep(1000.0, 0.8, 0.0, high, low=low)
    with pytest.raises(GainCurveError, match="less than") as caught:
        fit_gain_curve(vid, vod)
    print(caught.value)


def test_rejects_mismatched_arrays():
    with pytest.raises(GainCurveError, match="equal"):
        fit_gain_curve(np.arange(20.0), np.arange(19.0))


# sweep file and post script

def write_sweep(path, vid, vod, header="vid vod"):
    lines = [header] if header else []
    lines += [f"{a:.12e}  {b:.12e}" for a, b in zip(vid, vod)]
    path.write_text("\n".join(lines) + "\n")


def test_read_sweep(tmp_path):
    path = tmp_path / "gain_curve.txt"
    write_sweep(path, [1.0, 2.0], [3.0, 4.0])
    vid, vod = read_sweep(path)
    assert vid.tolist() == [1.0, 2.0] and vod.tolist() == [3.0, 4.0]
    write_sweep(path, [1.0, 2.0], [3.0, 4.0], header=None)
    assert read_sweep(path)[1].tolist() == [3.0, 4.0]


@pytest.mark.parametrize("text, message", [
    ("vid vod\nv(in) v(out)\n1 2\n", "not numeric"),
    ("1 2\n3 x\n", "not numeric"),
    ("1 2 3\n", "2 columns"),
    ("vid vod\n", "no data"),
    ("", "no data"),
])
def test_read_sweep_rejects_garbled(tmp_path, text, message):
    path = tmp_path / "gain_curve.txt"
    path.write_text(text)
    with pytest.raises(GainCurveError, match=message):
        read_sweep(path)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_figures(tmp_path):
    vid, vod = sweep(1500.0, 0.6, 1.0, 0.45e-3)
    write_sweep(tmp_path / "gain_curve.txt", vid, vod)
    done = run_script(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(values) == ["a0", "a0_db", "q2", "q4", "span_v"]
    assert float(values["a0"]) == pytest.approx(1500.0, rel=1e-3)
    assert float(values["a0_db"]) == pytest.approx(63.52, abs=0.01)
    assert float(values["q2"]) == pytest.approx(0.6, abs=0.01)
    assert float(values["q4"]) == pytest.approx(1.0, abs=0.05)
    assert 0.39 < float(values["span_v"]) <= 0.4


@pytest.mark.parametrize("text", [None, "", "vid vod\n0 nan\n", "1 2\n0 1\n"])
def test_script_fails_on_bad_file(tmp_path, text):
    if text is not None:
        (tmp_path / "gain_curve.txt").write_text(text)
    done = run_script(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert done.stdout == ""
