"""Trim bench: capacitor weights and the calibration rule."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches/trim.py")
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)


@pytest.fixture(scope="module")
def weights():
    netlist = (ROOT / "cells/sumtrim_trim.spice").read_text()
    int1 = (ROOT / "cells/sumtrim_int1.spice").read_text()
    return trim.bit_weights(netlist, int1)


def code_of(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def test_lsb_and_span(weights):
    lsb_mv = weights[0] * 700
    print(f"lsb {lsb_mv:.4f} mV, weights {[round(w * 700, 3) for w in weights]} mV")
    assert 0.74 < lsb_mv < 0.81
    for bit in range(1, 5):
        assert weights[bit] / weights[0] == pytest.approx(2 ** bit, rel=0.03)
    assert trim.trim_of([0] * 6, weights) * 700 == pytest.approx(-24.8, abs=0.8)
    assert trim.trim_of([1] * 6, weights) * 700 == pytest.approx(24.0, abs=0.8)


@pytest.mark.parametrize("offset_mv, expected", [(10.0, 19), (-10.0, 45), (0.3, 32), (-0.3, 32)])
def test_rule_cancels_offset_of_either_sign(weights, offset_mv, expected):
    bits = trim.select_bits(offset_mv / 700, weights)
    residual = (offset_mv / 700 + trim.trim_of(bits, weights)) * 700
    print(f"offset {offset_mv:+.1f} mV -> code {code_of(bits)}, residual {residual:+.3f} mV")
    assert abs(code_of(bits) - expected) <= 1
    assert abs(residual) <= 0.8


def test_rule_saturates_at_the_ends(weights):
    assert code_of(trim.select_bits(40 / 700, weights)) == 0
    assert code_of(trim.select_bits(-40 / 700, weights)) == 63


def test_missing_capacitors_fail(weights):
    int1 = (ROOT / "cells/sumtrim_int1.spice").read_text()
    with pytest.raises(SystemExit):
        trim.bit_weights(".subckt sumtrim_trim topp topn\n.ends\n", int1)
    with pytest.raises(SystemExit):
        trim.bit_weights((ROOT / "cells/sumtrim_trim.spice").read_text(), "* no sampling capacitor\n")
