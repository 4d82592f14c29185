"""Tests of the closed-form HD3 and of the model's own."""

import math
from pathlib import Path

import numpy as np
import pytest

from sumtrim.distortion import (
    COUNT_MARGIN_DB, NEIGHBOURS, TOLERANCE_DB, DistortionError, closed_form, compare_hd3,
    harmonic_in_spectrum, hd3_closed_form, hd5_closed_form, model_hd3, slope_check)
from sumtrim.model import Parameters
from sumtrim.spectrum import power_spectrum

CASES = Path(__file__).resolve().parent / "cases"


# hand calculation at omega T = pi/4, where cot^2(pi/8) = 3 + 2 sqrt 2 and both
# 1 - cos(pi/2) and sin(pi/2) are 1; a1 = 1, a0 = 100, A_in = 1 V, thesis q2 = -0.5, q4 = -0.1

def test_closed_form_matches_hand_calculation():
    cot2 = 3 + 2 * math.sqrt(2)
    cot4 = cot2 ** 2
    cubic = (3 * cot2 - 1) * -0.5 / 16                                # -0.515165
    fifth_sin = (0.9375 * cot4 + 0.625 * cot2 - 0.3125) * -0.1 / 16   # -0.219860
    fifth_cos = (1.5625 * cot4 - 0.625 * cot2 - 0.1875) * -0.1 / 16   # -0.307805
    sin3 = (cubic + fifth_sin) / 100                                  # -0.00735025
    cos3 = (cubic + fifth_cos) / 100                                  # -0.00822970
    expected = 20 * math.log10(math.hypot(sin3, cos3))                # -39.145 dBc

    form = closed_form(1.0, 100.0, 0.5, 0.1, 1.0, 1 / 8)
    print(f"sin3 {form.sin3:.6g} V, cos3 {form.cos3:.6g} V, HD3 {form.dbc(3):.4f} dBc")
    assert form.sin3 == pytest.approx(-0.00735025, rel=1e-5)
    assert form.cos3 == pytest.approx(-0.00822970, rel=1e-5)
    assert hd3_closed_form(1.0, 100.0, 0.5, 0.1, 1.0, 1 / 8) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-39.145, abs=1e-3)

    # fifth harmonic: 4.20's polynomial for both parts
    fifth = (0.3125 * cot4 - 0.625 * cot2 + 0.0625) * -0.1 / 16 / 100
    assert hd5_closed_form(1.0, 100.0, 0.5, 0.1, 1.0, 1 / 8) == pytest.approx(
        20 * math.log10(math.hypot(fifth, fifth)), abs=1e-9)


def test_closed_form_is_not_the_printed_sign_of_4_19():
    # the printed sign would subtract the q4 term of the cosine part: -42.34 dBc here
    printed = 20 * math.log10(math.hypot(-0.00735025, (-0.515165 + 0.307805) / 100))
    got = hd3_closed_form(1.0, 100.0, 0.5, 0.1, 1.0, 1 / 8)
    print(f"closed form {got:.3f} dBc, printed sign {printed:.3f} dBc")
    assert got - printed > 3.0


@pytest.mark.parametrize("a1, a0, amplitude, expected_db", [
    (0.5, 1000.0, 0.2, -118.203),   # Table 5.1, case A
    (0.5, 1000.0, 0.9, -75.1629),   # Table 5.1, case A
    (0.3, 1000.0, 0.9, -90.8686),   # Table 5.2, case B
    (0.3, 10 ** 1.5, 0.6, -74.2849),  # Table 5.3, case C
])
def test_thesis_tables_at_the_band_edge(a1, a0, amplitude, expected_db):
    # the thesis's own curve for Vos = 1 V (its equations 3.5 and 3.6), OSR 24, band-edge tone
    k = 0.443 * a0 ** 0.03
    q2, q4 = 0.5 * k ** 2, k ** 4 / 24
    form = closed_form(a1, a0, q2, q4, amplitude, 1 / 48)
    print(f"a1 {a1}, A0 {a0:.4g}, Ain {amplitude} V: {form.thesis_db(3):.3f} dB, thesis {expected_db} dB")
    assert form.thesis_db(3) == pytest.approx(expected_db, abs=0.02)
    assert form.dbc(3) == pytest.approx(
        expected_db - 20 * math.log10(a1) - 10 * math.log10(amplitude ** 2 / 2), abs=0.02)


# slopes and sign

def test_closed_form_rises_20_db_a_decade_of_q2():
    base = hd3_closed_form(0.2, 813.5, 0.38, 0.0, 0.35, 197 / 2 ** 17)
    rises = [hd3_closed_form(0.2, 813.5, 0.38 * scale, 0.0, 0.35, 197 / 2 ** 17) - base for scale in (10, 100)]
    print(f"base {base:.3f} dBc, rises {rises[0]:.4f} and {rises[1]:.4f} dB")
    assert rises == pytest.approx([20.0, 40.0], abs=1e-9)


def test_closed_form_falls_20_db_a_decade_of_a0():
    low = hd3_closed_form(0.2, 800.0, 0.38, 0.16, 0.35, 197 / 2 ** 17)
    high = hd3_closed_form(0.2, 8000.0, 0.38, 0.16, 0.35, 197 / 2 ** 17)
    print(f"A0 800: {low:.3f} dBc, A0 8000: {high:.3f} dBc")
    assert high - low == pytest.approx(-20.0, abs=1e-9)


def test_project_sign_gives_the_thesis_magnitude():
    # project (q2, q4) is thesis (-q2, -q4); the hand calculation above used thesis -0.5, -0.1
    same = hd3_closed_form(1.0, 100.0, 0.5, 0.1, 1.0, 1 / 8)
    flipped = hd3_closed_form(1.0, 100.0, -0.5, -0.1, 1.0, 1 / 8)
    one_sign = hd3_closed_form(1.0, 100.0, 0.5, -0.1, 1.0, 1 / 8)
    print(f"both positive {same:.3f}, both negative {flipped:.3f}, q4 alone negative {one_sign:.3f} dBc")
    assert same == pytest.approx(-39.145, abs=1e-3)
    assert flipped == pytest.approx(same, abs=1e-9)
    assert abs(one_sign - same) > 6.0


@pytest.mark.parametrize("arguments, message", [
    ((0.2, -813.5, 0.38, 0.16, 0.35, 0.0015), "a0"),
    ((0.2, 813.5, math.nan, 0.16, 0.35, 0.0015), "q2"),
    ((0.2, 813.5, 0.38, math.inf, 0.35, 0.0015), "q4"),
    ((0.0, 813.5, 0.38, 0.16, 0.35, 0.0015), "a1"),
    ((0.2, 813.5, 0.38, 0.16, -0.35, 0.0015), "amplitude"),
    ((0.2, 813.5, 0.38, 0.16, 0.35, 0.5), "tone_cycles"),
    ((0.2, "813.5", 0.38, 0.16, 0.35, 0.0015), "a0"),
])
def test_garbled_closed_form_input_fails(arguments, message):
    with pytest.raises(DistortionError, match=message):
        hd3_closed_form(*arguments)


# counting rule

def test_counting_rule_on_a_flat_spectrum():
    power = np.ones(4096)
    power[197] = 1e6
    for target in (5.0, 15.0):
        harmonic = power.copy()
        harmonic[590:593] = 10 ** (target / 10)
        result = harmonic_in_spectrum(harmonic, 197)
        print(f"{target} dB over the floor: margin {result.margin_db:.3f} dB, counted {result.counted}")
        assert result.margin_db == pytest.approx(target, abs=1e-9)
        assert result.counted == (target >= COUNT_MARGIN_DB)
        assert result.dbc == pytest.approx(10 * math.log10(3 * 10 ** (target / 10) / (1e6 + 2)), abs=1e-9)


@pytest.mark.parametrize("target_db", [5.0, 15.0])
def test_counting_rule_on_a_noisy_tone(target_db):
    n, sigma = 2 ** 14, 1e-3
    rng = np.random.default_rng(7)
    t = np.arange(n)

    # size the harmonic: its mean bin over the median of exponential bins of mean 2 s^2 / n
    floor = math.log(2) * 2 * sigma ** 2 / n
    amplitude3 = math.sqrt(6 * floor * 10 ** (target_db / 10))
    x = (0.5 * np.sin(2 * np.pi * 197 * t / n) + amplitude3 * np.sin(2 * np.pi * 591 * t / n + 0.4)
         + sigma * rng.standard_normal(n))
    result = harmonic_in_spectrum(power_spectrum(x), 197)
    print(f"target {target_db} dB: margin {result.margin_db:.2f} dB over {2 * NEIGHBOURS} bins, counted {result.counted}")
    assert result.counted == (target_db > COUNT_MARGIN_DB)
    assert result.margin_db == pytest.approx(target_db, abs=2.5)
    assert result.dbc == pytest.approx(20 * math.log10(amplitude3 / 0.5), abs=2.5)


def test_counting_rule_refuses_a_garbled_spectrum():
    power = np.ones(4096)
    power[5] = math.nan
    with pytest.raises(DistortionError, match="NaN"):
        harmonic_in_spectrum(power, 197)
    with pytest.raises(DistortionError, match="do not fit"):
        harmonic_in_spectrum(np.ones(600), 197)
    with pytest.raises(DistortionError, match="no tone"):
        harmonic_in_spectrum(np.r_[np.zeros(300), np.ones(3796)], 197)


# the model's own HD3

@pytest.fixture(scope="module")
def typical():
    return Parameters.load(CASES / "distortion_tt.json")


@pytest.fixture(scope="module")
def slopes(typical):
    points = slope_check(typical)
    for point in points:
        figure = f"{point.model.dbc:.2f} dBc ({point.model.margin_db:.1f} dB margin)" if point.model else point.refused
        print(f"q2 x{point.scale}: closed form {point.closed_form_dbc:.2f} dBc, model {figure}")
    return points


def test_model_hd3_refuses_an_incoherent_tone(typical):
    with pytest.raises(DistortionError, match="coherent"):
        model_hd3(typical, tone_bin=196)


def test_model_hd3_counts_and_grows_with_q2(slopes):
    base, ten = slopes[0], slopes[1]
    assert ten.model is not None and ten.model.counted
    assert ten.model.dbc - base.model.dbc > 15.0


@pytest.mark.xfail(strict=False, reason=(
    "listed miss: at 12 kHz the closed form takes the first integrator's swing as a1 A_in / "
    "(2 sin(omega T / 2)) = 7.4 V, so its q4 term outweighs its q2 term and it reads about -35 dBc "
    "where the model's harmonic lies near -118 dBc, at the level of the loop without the curve"))
def test_closed_form_agrees_with_the_model_at_tt(typical):
    comparison = compare_hd3(typical)
    print(f"closed form {comparison.closed_form_dbc:.2f} dBc, model {comparison.model_dbc:.2f} dBc, "
          f"margin {comparison.margin_db:.1f} dB, linear loop {comparison.linear_dbc:.2f} dBc")
    assert comparison.counted and not comparison.miss


@pytest.mark.parametrize("index", [1, 2])
@pytest.mark.xfail(strict=False, reason=(
    "listed miss: with the fitted q4 the closed form rises about 1.5 dB at 10x q2 where the model rises "
    "about 23 dB, and the model refuses 100x q2 because its gain curve reaches zero at 0.16 V, inside "
    "the fitted 0.4 V span"))
def test_model_follows_the_closed_form_slope(slopes, index):
    base, point = slopes[0], slopes[index]
    assert point.model is not None, point.refused
    assert base.model.counted and point.model.counted
    closed_rise = point.closed_form_dbc - base.closed_form_dbc
    model_rise = point.model.dbc - base.model.dbc
    print(f"x{point.scale}: closed form rises {closed_rise:.2f} dB, model {model_rise:.2f} dB")
    assert model_rise == pytest.approx(closed_rise, abs=TOLERANCE_DB)
