"""Tests of the cycle-by-cycle model."""

import math
from pathlib import Path

import numpy as np
import pytest

from sumtrim.distortion import closed_form_of, model_hd3
from sumtrim.model import (
    BOLTZMANN, LEAD_IN, OSR, ModelError, Parameters, simulate, sndr_run, tone)
from sumtrim.spectrum import sndr

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = CASES / "model_tt_nominal.json"
N = 16384
TONE_BIN = 41


@pytest.fixture(scope="module")
def nominal():
    return Parameters.load(NOMINAL)


def difference_loop(x, gr=6.4e-15 / 5e-12):
    """The loop of the architecture in units of full scale, ideal OTAs and comparator."""
    v1 = v2 = 0.0
    bits = np.empty(len(x), dtype=np.int8)
    v1_out = np.empty(len(x))
    v2_out = np.empty(len(x))
    for k, xk in enumerate(x):
        y = 1 if v2 >= 0 else -1
        v1, v2 = v1 + 0.2 * (xk - y) - gr * v2, v2 + 0.625 * v1 - 0.25 * y
        bits[k] = y
        v1_out[k] = v1
        v2_out[k] = v2
    return bits, v1_out, v2_out


# ideal parameters against the difference equations

@pytest.mark.parametrize("label, x", [
    ("tone -6 dBFS", tone(N, TONE_BIN, -6.0, lead_in=LEAD_IN)),
    ("tone -1 dBFS", tone(N, 97, -1.0, lead_in=LEAD_IN)),
    ("DC 0.3 FS", np.full(N, 0.3)),
])
def test_ideal_model_matches_difference_loop(label, x):
    params = Parameters.ideal()
    run = simulate(params, x)
    bits, v1, v2 = difference_loop(x)
    full_scale = params["full_scale_v"]
    differing = int(np.count_nonzero(run.bits != bits))
    worst = max(np.max(np.abs(run.v1 / full_scale - v1)), np.max(np.abs(run.v2 / full_scale - v2)))
    print(f"{label}: {differing} of {x.size} bits differ, worst state difference {worst:.3g} FS")
    assert differing == 0

    # The ideal set keeps A0 at 1e12, and its 1e-12 errors grow on the undamped
    # resonator poles to about 1e-7 FS over the run, so the states get a loose bound.
    assert worst < 1e-6


def test_ideal_sndr_matches_difference_loop():
    model = sndr_run(Parameters.ideal(), seed=1)
    bits, _, _ = difference_loop(tone(N, TONE_BIN, -6.0, lead_in=LEAD_IN))
    loop = sndr(bits[LEAD_IN:].astype(float), OSR, TONE_BIN)
    print(f"model {model.sndr_db:.2f} dB at {model.signal_dbfs:.2f} dBFS, "
          f"difference loop {loop.sndr_db:.2f} dB at {loop.signal_dbfs:.2f} dBFS")
    assert model.sndr_db == pytest.approx(loop.sndr_db, abs=1.0)


# third harmonic against q2 and A0

@pytest.fixture(scope="module")
def low_gain(nominal):
    """The nominal set with q4 at zero and A0 at 100, with HD3 at a few values of q2.

    q4 is zeroed so that the closed form rises exactly 20 dB a decade of q2. A0 = 100
    lifts the harmonic well clear of the loop's own (about -108 dBc there), while
    q2 Vo^2 stays below 0.3 over the 0.38 V that v1 reaches.
    """
    readings = {}
    for a0, q2 in ((100.0, 0.0), (100.0, 0.5), (100.0, 2.0), (100.0, -0.5), (400.0, 2.0)):
        params = nominal.replace(a0_1=a0, q2_1=q2, q4_1=0.0)
        harmonic = model_hd3(params)
        closed = closed_form_of(params).dbc(3) if q2 else -math.inf
        readings[a0, q2] = (harmonic, closed)
        print(f"A0 {a0:g}, q2 {q2:+g}: model {harmonic.dbc:.2f} dBc ({harmonic.margin_db:.1f} dB margin, "
              f"counted {harmonic.counted}), closed form {closed:.2f} dBc")
    return readings


def test_model_hd3_rises_with_q2_as_the_closed_form(low_gain):
    base, high = low_gain[100.0, 0.5], low_gain[100.0, 2.0]
    linear = low_gain[100.0, 0.0][0]
    model_rise = high[0].dbc - base[0].dbc
    closed_rise = high[1] - base[1]
    print(f"q2 0.5 to 2: model rises {model_rise:.2f} dB, closed form {closed_rise:.2f} dB; "
          f"q2 0.5 stands {base[0].dbc - linear.dbc:.1f} dB over the linear loop")
    assert base[0].counted and high[0].counted
    assert base[0].dbc - linear.dbc > 6.0
    assert model_rise == pytest.approx(closed_rise, abs=3.0)


def test_model_hd3_ignores_the_sign_of_q2(low_gain):
    positive, negative = low_gain[100.0, 0.5], low_gain[100.0, -0.5]
    print(f"q2 +0.5: {positive[0].dbc:.2f} dBc, q2 -0.5: {negative[0].dbc:.2f} dBc, "
          f"closed form {positive[1]:.2f} and {negative[1]:.2f} dBc")
    assert negative[0].counted
    assert negative[1] == pytest.approx(positive[1], abs=1e-9)
    assert negative[0].dbc == pytest.approx(positive[0].dbc, abs=3.0)


def test_model_hd3_falls_with_a0_as_the_closed_form(low_gain):
    low, high = low_gain[100.0, 2.0], low_gain[400.0, 2.0]
    model_fall = high[0].dbc - low[0].dbc
    closed_fall = high[1] - low[1]
    print(f"A0 100 to 400 at q2 2: model {model_fall:.2f} dB, closed form {closed_fall:.2f} dB")
    assert high[0].counted
    assert model_fall == pytest.approx(closed_fall, abs=3.0)


# kT/C noise

def scaled_capacitors(params, scale, temp_k):
    """Every capacitor of the first integrator times scale, so that its ratios stay."""
    values = {name: params[name] * scale for name in ("cs1_p", "cs1_n", "ci1_p", "ci1_n", "cr_p", "cr_n", "cp1")}
    for name in ("ctrim_p", "ctrim_n"):
        values[name] = [item * scale for item in params[name]]
    return params.replace(temp_k=temp_k, **values)


def ktc_expected(params):
    """Two phases and two sides, each kT C_side / Cs1^2, in full scale squared."""
    total = 0.0
    for side in ("p", "n"):
        sampled = params[f"cs1_{side}"] + params[f"cr_{side}"] + sum(params[f"ctrim_{side}"])
        total += 2 * BOLTZMANN * params["temp_k"] * sampled / params[f"cs1_{side}"] ** 2
    return total / params["full_scale_v"] ** 2


@pytest.mark.parametrize("temp_k, scale, seed", [
    (300.0, 1.0, 1), (600.0, 1.0, 2), (1200.0, 1.0, 3), (300.0, 2.0, 4), (300.0, 0.25, 5),
])
def test_injected_ktc_follows_kt_over_c(temp_k, scale, seed):
    params = scaled_capacitors(Parameters.ideal(), scale, temp_k)
    run = simulate(params, np.zeros(N), seed=seed)
    measured = float(np.var(run.terms["ktc"]))
    expected = ktc_expected(params)
    reference = ktc_expected(scaled_capacitors(Parameters.ideal(), 1.0, 300.0))
    print(f"{temp_k:g} K, capacitors x{scale:g}: variance {measured:.4g} FS^2, kT/C gives {expected:.4g} "
          f"({measured / reference:.3f} of 300 K x1, T/C ratio {temp_k / 300.0 / scale:.3f})")
    # the estimate of a variance from N normal samples has a spread of sqrt(2 / N), 1.1 %
    assert measured == pytest.approx(expected, rel=0.05)


def test_ktc_reaches_the_bitstream_as_kt_over_c():
    # Scale the capacitors to 1/1000 so that kT/C lies 20 dB over the quantization noise.
    seeds = range(1, 5)
    rows = []
    for temp_k, scale in ((300.0, 1e-3), (1200.0, 1e-3), (300.0, 2.5e-4)):
        params = scaled_capacitors(Parameters.ideal(), scale, temp_k)
        runs = [sndr_run(params, seed=seed) for seed in seeds]
        noise = [run.result.noise_power for run in runs]
        band = len(runs[0].result.noise_bins) / (N / 2)
        expected = ktc_expected(params) * band
        rows.append((temp_k, scale, float(np.mean(noise)), expected))
        print(f"{temp_k:g} K, capacitors x{scale:g}: in-band noise {np.mean(noise):.4g} FS^2, "
              f"kT/C over the same bins {expected:.4g} FS^2 ({10 * math.log10(np.mean(noise) / expected):+.2f} dB)")
    base = rows[0][2]
    for temp_k, scale, noise, expected in rows:
        assert 10 * math.log10(noise / expected) == pytest.approx(0.0, abs=1.0)
    assert 10 * math.log10(rows[1][2] / base) == pytest.approx(10 * math.log10(4), abs=1.0)
    assert 10 * math.log10(rows[2][2] / base) == pytest.approx(10 * math.log10(4), abs=1.0)


# overload

@pytest.mark.parametrize("level", [1.5, -1.5])
def test_loop_recovers_from_a_burst(nominal, level):
    start, length, rest = 100, 500, 400
    window = start + length + rest
    end = start + length
    x = tone(N, TONE_BIN, -6.0, lead_in=window)
    clean = simulate(nominal, x, seed=3)
    x[start:end] = level
    run = simulate(nominal, x, seed=3)

    # check the burst drives the loop into its clip levels and no further
    saturated = float(np.mean(run.bits[start + 100:end]))
    peak_1, peak_2 = np.max(np.abs(run.v1)), np.max(np.abs(run.v2))
    print(f"burst {level:+g} FS: mean bit {saturated:+.3f}, peaks v1 {peak_1:.3f} V and v2 {peak_2:.3f} V "
          f"against clip levels {nominal['swing_1']:g} and {nominal['swing_2']:g} V")
    assert saturated == pytest.approx(math.copysign(1.0, level), abs=0.02)
    assert peak_1 <= nominal["swing_1"] and peak_2 <= nominal["swing_2"]

    # find the last cycle outside the clean run's swings, with 10 % room
    bound_1 = 1.1 * np.max(np.abs(clean.v1[window:]))
    bound_2 = 1.1 * np.max(np.abs(clean.v2[window:]))
    outside = np.flatnonzero((np.abs(run.v1[end:]) > bound_1) | (np.abs(run.v2[end:]) > bound_2))
    recovery = int(outside[-1]) + 1 if outside.size else 0

    # compare the moving mean of the bits with the input's
    kernel = np.ones(OSR) / OSR
    error = np.abs(np.convolve(run.bits, kernel, "valid") - np.convolve(x, kernel, "valid"))
    clean_error = np.abs(np.convolve(clean.bits, kernel, "valid") - np.convolve(x, kernel, "valid"))
    after = float(np.max(error[end + OSR:]))
    normal = float(np.max(clean_error[window:]))

    # compare the spectrum after the burst with the clean run's
    burst_sndr = sndr(run.bits[window:].astype(float), OSR, TONE_BIN).sndr_db
    clean_sndr = sndr(clean.bits[window:].astype(float), OSR, TONE_BIN).sndr_db
    print(f"back inside the clean swings {recovery} cycles after the burst; worst {OSR}-cycle mean error "
          f"{after:.4f} FS against {normal:.4f} FS clean; SNDR {burst_sndr:.2f} dB against {clean_sndr:.2f} dB")
    assert recovery <= OSR
    assert after <= 1.25 * normal
    assert burst_sndr == pytest.approx(clean_sndr, abs=1.0)


# parameter files

@pytest.mark.parametrize("name, message", [
    ("model_no_such_file.json", r"model_no_such_file\.json: no such file"),
    ("model_garbled.json", r"model_garbled\.json: not valid JSON"),
    ("model_missing_parameter.json", r"model_missing_parameter\.json: missing parameter\(s\) q4_1$"),
    ("model_wrong_unit.json", r"model_wrong_unit\.json: parameter a0_1: unit 'dB', expected 'V/V'"),
    ("model_empty_source.json", r"model_empty_source\.json: parameter temp_k: empty source"),
])
def test_bad_parameter_file_fails_clearly(name, message):
    with pytest.raises(ModelError, match=message) as caught:
        Parameters.load(CASES / name)
    print(f"{name}: {caught.value}")


def test_nominal_file_loads_with_its_sources(nominal):
    for line in nominal.lines():
        print(f"param {line}")
    assert nominal["a0_1"] == 813.0 and nominal.unit("a0_1") == "V/V"
    assert nominal.source("temp_k") == "test case written by hand, not from a run"


# trim sign of the README: raising TRIM raises the mean of BIT
@pytest.mark.parametrize("code", [24, 33, 40, 63])
def test_raising_trim_raises_the_mean_of_bit(nominal, code):
    cycles = 32768
    centre = simulate(nominal, np.zeros(cycles), code=32, noise=False)
    moved = simulate(nominal, np.zeros(cycles), code=code, noise=False)
    shift = float(np.mean(moved.bits[LEAD_IN:]) - np.mean(centre.bits[LEAD_IN:]))
    expected = moved.trim - centre.trim
    print(f"code {code}: mean of BIT moves {shift:+.5f} FS, trim {expected:+.5f} FS")
    assert math.copysign(1, shift) == math.copysign(1, code - 32)
    assert abs(shift - expected) <= 0.2 * abs(expected) + 2 / cycles
