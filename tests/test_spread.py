"""Spread bench: range over runs, start perturbation and trim sweep."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spread  # noqa: E402
from spread import (  # noqa: E402
    PERTURBATION_RMS, PERTURBED_CYCLES, SpreadError, code_of, parting, perturbation, summarize, trim_offsets_mv)
from sumtrim.model import Parameters  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_tt_nominal.json"


# range, mean and deviation

def test_summary_of_known_figures():
    summary = summarize([1.0, 4.0, 2.5, 2.5])
    print(f"range {summary.range}, mean {summary.mean}, deviation {summary.deviation:.4f}")
    assert summary.range == 3.0
    assert summary.mean == 2.5
    assert summary.deviation == pytest.approx(math.sqrt(1.125))


@pytest.mark.parametrize("values", [[-0.3, 0.2], [0.2, -0.3]])
def test_range_is_positive_in_either_order(values):
    assert summarize(values).range == pytest.approx(0.5)


def test_equal_figures_have_no_spread():
    summary = summarize([74.2] * 64)
    assert summary.range == 0.0
    assert summary.deviation == 0.0


@pytest.mark.parametrize("values, match", [
    ([], "no figures"),
    ([1.0, float("nan")], "NaN or infinite"),
    ([1.0, math.inf], "NaN or infinite"),
    (["0.1", "abc"], "must be numbers"),
    ([[1.0, 2.0], [3.0, 4.0]], "one-dimensional"),
    (None, "one-dimensional"),
])
def test_garbled_figures_fail(values, match):
    with pytest.raises(SpreadError, match=match):
        summarize(values)


# start perturbation

def test_perturbation_is_seeded_and_confined_to_the_start():
    first, again, other = perturbation(3, 241), perturbation(3, 241), perturbation(4, 241)
    print(f"run 3 rms {np.sqrt(np.mean(first[:PERTURBED_CYCLES] ** 2)):.4f} FS over {PERTURBED_CYCLES} cycles")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.all(first[PERTURBED_CYCLES:] == 0)
    assert np.all(first[:PERTURBED_CYCLES] != 0)


def test_perturbation_is_the_same_start_in_every_figure():
    short, long = perturbation(7, 20), perturbation(7, 2088)
    assert np.array_equal(short, long[:20])


def test_perturbation_rms_over_all_runs():
    stirs = np.concatenate([perturbation(run, PERTURBED_CYCLES) for run in range(spread.RUNS)])
    rms = float(np.sqrt(np.mean(stirs ** 2)))
    print(f"rms {rms:.4f} FS over {spread.RUNS} runs, nominal {PERTURBATION_RMS}")
    assert rms == pytest.approx(PERTURBATION_RMS, rel=0.1)


@pytest.mark.parametrize("run", [-1, 1.5, True])
def test_bad_run_index_fails(run):
    with pytest.raises(SpreadError, match="run index"):
        perturbation(run, 10)


# parting

def test_parting_finds_first_differing_cycle():
    reference = np.array([1, -1, 1, 1, -1, 1])
    assert parting(reference.copy(), reference) is None
    assert parting(np.array([1, -1, 1, -1, 1, 1]), reference) == 3
    assert parting(np.array([-1, -1, 1, 1, -1, -1]), reference) == 0


def test_parting_of_unequal_runs_fails():
    with pytest.raises(SpreadError, match="cannot be compared"):
        parting(np.ones(5), np.ones(6))


# trim sweep

def test_trim_offsets_cover_one_lsb():
    offsets = trim_offsets_mv(-10.0, 0.775, 16)
    print(f"offsets {offsets[0]:+.4f} to {offsets[-1]:+.4f} mV")
    assert offsets.size == 16
    assert np.mean(offsets) == pytest.approx(-10.0)
    assert np.allclose(np.diff(offsets), 0.775 / 16)
    assert offsets[-1] - offsets[0] == pytest.approx(0.775 * 15 / 16)


@pytest.mark.parametrize("lsb, count, match", [(0.775, 0, "count"), (0.775, 2.5, "count"), (0.0, 16, "LSB"),
                                               (math.nan, 16, "LSB")])
def test_bad_trim_sweep_fails(lsb, count, match):
    with pytest.raises(SpreadError, match=match):
        trim_offsets_mv(-10.0, lsb, count)


def test_code_of_bits():
    assert code_of([0, 0, 0, 0, 0, 1]) == 32
    assert code_of([1, 0, 1, 1, 0, 1]) == 45


# against the model

@pytest.fixture(scope="module")
def nominal():
    return Parameters.load(NOMINAL)


def test_stirred_starts_part_and_spread(nominal):
    summary = spread.transfer_spread(nominal, 0.4)
    print(f"range {100 * summary.range:.4f} %, deviation {100 * summary.deviation:.4f} %")

    # a 200-cycle sinc2 mean moves in steps of 1e-4 FS
    steps = summary.range / 1e-4
    assert 1 <= round(steps) <= 20
    assert steps == pytest.approx(round(steps), abs=1e-6)


def test_tiny_perturbation_parts_no_run(nominal, monkeypatch):
    monkeypatch.setattr(spread, "PERTURBATION_RMS", 1e-9)
    summary = spread.transfer_spread(nominal, 0.4)
    assert summary.range == 0.0


def test_trim_spread_at_minus_10_mv(nominal):
    result = spread.trim_spread(nominal, -10.0)
    print(f"codes {result.lowest_code} to {result.highest_code}, final offset "
          f"{result.final_mv.mean:+.3f} mV, range {result.final_mv.range:.3f} mV")
    assert 42 <= result.lowest_code <= result.highest_code <= 47
    assert abs(result.final_mv.mean) < 1.5


def test_pairs_take_the_share_of_pair_differences():
    # 20 runs at 0 and one at 1: 20 of 210 pairs differ by 1, under 1 % of them do not
    values = [0.0] * 20 + [1.0]
    assert summarize(values).pairs == 1.0
    assert summarize(values[::-1]).pairs == 1.0
    assert summarize([0.0] * 200 + [1.0]).pairs == 0.0
