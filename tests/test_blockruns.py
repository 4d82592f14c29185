"""Tests of the block runs' netlist reading and result parsing."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blockruns  # noqa: E402
from blockruns import (  # noqa: E402
    bias_diode, cap_group, cmim_instances, complex_row, crossing, figures, fit_noise, instance,
    logical_lines, slew_toward, subcircuit, summing_capacitance, supply_v, sweep, swing_of, table,
    temperature_k, threshold_of)
from sumtrim.gaincurve import fit_gain_curve  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def fails(match):
    return pytest.raises(SystemExit, match=match)


# netlist text

def test_lines_join_continuations_and_drop_comments():
    lines = logical_lines((CASES / "blockruns_caps.spice").read_text())
    print("\n".join(lines))
    assert "xpar2 top a cap_cmim w=12.85u l=12.85u" in lines
    assert "xpar1 top a cap_cmim w=12.85u l=12.85u" in lines
    assert not any("xdead" in line or "bridged" in line for line in lines)


def test_groups_find_parallel_and_bridged_units():
    ports, body = subcircuit((CASES / "blockruns_caps.spice").read_text(), "groups", "case")
    caps = cmim_instances(body)
    assert ports == ["top", "a", "b", "mid", "c", "vss"]
    assert [cap[0] for cap in caps] == ["xpar1", "xpar2", "xser1", "xser2", "xlone"]
    assert [cap[0] for cap in cap_group(caps, "top", "a", "case")] == ["xpar1", "xpar2"]
    assert sorted(cap[0] for cap in cap_group(caps, "top", "b", "case")) == ["xser1", "xser2"]


def test_group_that_never_reaches_the_near_plate_fails():
    _, body = subcircuit((CASES / "blockruns_caps.spice").read_text(), "groups", "case")
    with fails("no cap_cmim between top and c"):
        cap_group(cmim_instances(body), "top", "c", "case")
    with fails("no cap_cmim between top and nowhere"):
        cap_group(cmim_instances(body), "top", "nowhere", "case")


def test_missing_subcircuit_fails():
    with fails("case: no subcircuit sumtrim_int9"):
        subcircuit((CASES / "blockruns_caps.spice").read_text(), "sumtrim_int9", "case")


def test_trim_bits_of_the_project_netlist():
    _, body = subcircuit((ROOT / "cells/sumtrim_trim.spice").read_text(), "sumtrim_trim", "trim")
    caps = cmim_instances(body)
    counts = [len(cap_group(caps, "topp", f"b{bit}p", "trim")) for bit in range(6)]
    print(f"units a bit on the P side: {counts}")
    assert counts == [2, 1, 2, 4, 8, 16]


def test_first_integrator_groups_of_the_schematic():
    _, body = subcircuit((ROOT / "cells/sumtrim_int1.spice").read_text(), "sumtrim_int1", "int1")
    caps = cmim_instances(body)
    assert len(cap_group(caps, "topp", "botp", "int1")) == 4
    assert len(cap_group(caps, "v1p", "summ", "int1")) == 20
    assert [cap[0] for cap in cap_group(caps, "topp", "crn", "int1")] == ["xcrn"]


def test_bias_diode_and_instance_by_ports():
    _, top = subcircuit((ROOT / "cells/sumtrim.spice").read_text(), "sumtrim", "top")
    assert bias_diode(top, "top").startswith("sg13_lv_pmos")
    with fails("no bias diode"):
        bias_diode(["r1 a b 1k"], "case")
    assert instance("x1", ["a", "vss"], {"a": "n1", "vss": "0"}, "cell") == "x1 n1 0 cell"
    with fails("port\\(s\\) b that the deck does not drive"):
        instance("x1", ["a", "b"], {"a": "n1"}, "cell")


# header

def test_header_temperature_and_supply():
    text = (CASES / "blockruns_header.spice").read_text()
    assert temperature_k(text, "case") == pytest.approx(233.15)
    assert supply_v(text, "case") == pytest.approx(1.08)


def test_header_without_temperature_fails():
    with fails("case: no .temp"):
        temperature_k((CASES / "blockruns_header_no_temp.spice").read_text(), "case")
    with fails("conflicting .temp"):
        temperature_k(".temp 27\n.temp 85\n", "case")


# results

def test_garbled_figures_fail_by_name():
    log = (CASES / "blockruns_loop_garbled.log").read_text()
    assert figures(log, ["dm_pm_ph2_deg"], "case") == {"dm_pm_ph2_deg": pytest.approx(79.5078)}
    with fails("dm_ugf_mhz = nan is not finite"):
        figures(log, ["dm_ugf_mhz"], "case")
    with fails("dm_loop_gain_ph2_db = 54.9x is not a number"):
        figures(log, ["dm_loop_gain_ph2_db"], "case")
    with fails("case: no figure cm_pm_ph2_deg"):
        figures(log, ["cm_pm_ph2_deg"], "case")


def test_missing_or_garbled_tables_fail():
    with fails("no result file .*absent.txt"):
        table(CASES / "absent.txt", 2, "case")
    with fails("NaN or infinite"):
        table(CASES / "blockruns_noise_garbled.txt", 2, "case")
    with fails("has 3 values, need 5"):
        table(CASES / "blockruns_ac_short.txt", 5, "case")


def test_complex_row():
    values = complex_row(np.array([[1e6, 1.0, -2.0, 3.0, 4.0]]), "case")
    assert list(values) == [1 - 2j, 3 + 4j]
    with fails("one AC point"):
        complex_row(np.array([[1e6, 1.0, 2.0], [2e6, 1.0, 2.0]]), "case")


def test_comparator_search():
    vdd = 1.2
    threshold = threshold_of((CASES / "blockruns_search.log").read_text(), vdd, "case")
    print(f"threshold {threshold * 1e3:.4f} mV")
    assert threshold == pytest.approx(-3.95569e-3)
    with fails("no full decision at -3.9453 mV"):
        threshold_of((CASES / "blockruns_search_undecided.log").read_text(), vdd, "case")
    short = "\n".join((CASES / "blockruns_search.log").read_text().splitlines()[:5])
    with fails("5 comparator decisions logged, expected 16"):
        threshold_of(short, vdd, "case")


# numbers from waveforms and sweeps

def ota_sweep(a0=800.0, level=0.6, offset=1e-3):
    """Both halves of a sweep of an OTA whose output saturates at level."""
    def half(targets):
        vod = level * np.tanh(np.asarray(targets) / level)
        vid = np.arctanh(vod / level) * level / a0 - offset
        return np.column_stack([vid, vod])
    targets = np.arange(0, blockruns.SWEEP_END_V, blockruns.SWEEP_STEP_V)
    return half(targets), half(-targets)


def test_sweep_fit_and_swing():
    up, down = ota_sweep()
    vid, vod = sweep(up, down, "case")
    assert np.all(np.diff(vid) > 0)
    fit = fit_gain_curve(vid, vod, span_v=0.4)
    swing = swing_of(vid, vod, fit.a0, where="case")

    # gain a0 (1 - tanh^2) falls to a tenth where tanh = sqrt(0.9)
    expected = 0.6 * math.sqrt(0.9)
    print(f"A0 {fit.a0:.1f}, swing {swing:.4f} V, expected {expected:.4f} V")
    assert fit.a0 == pytest.approx(800, rel=2e-3)
    assert swing == pytest.approx(expected, rel=0.01)


def test_swing_beyond_the_sweep_fails():
    vid = np.linspace(-1e-3, 1e-3, 41)
    with fails("gain stays above 0.1 of A0"):
        swing_of(vid, 500 * vid, 500.0, where="case")


def test_sweep_that_leaves_the_range_at_once_fails():
    up = np.column_stack([np.r_[0.0, np.full(30, 0.1)], np.linspace(0, 0.03, 31)])
    down = np.column_stack([np.r_[0.0, np.full(30, -0.1)], -np.linspace(0, 0.03, 31)])
    with fails("only 1 usable points"):
        sweep(up, down, "case")


def test_noise_fit():
    frequency = np.logspace(0, 9, 91)
    density = np.sqrt(8e-17 + 5e-11 / frequency)
    white, flicker, residual = fit_noise(frequency, density)
    print(f"white {white:.4g} V^2/Hz, flicker {flicker:.4g} V^2, residual {residual:.2g}")
    assert white == pytest.approx(8e-17, rel=1e-6)
    assert flicker == pytest.approx(5e-11, rel=1e-6)
    with fails("zero or negative"):
        fit_noise(frequency, np.where(frequency > 1e3, 0.0, density))


def test_phase_edges():
    time = np.linspace(0, 300e-9, 30001)
    ph2 = np.where((time % 125e-9) > 100e-9, 1.2, 0.0) + np.where((time % 125e-9) < 30e-9, 1.2, 0.0)
    start = crossing(time, ph2, 0.6, True, 125e-9, "case")
    end = crossing(time, ph2, 0.6, False, start, "case")
    print(f"ph2 from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    assert start == pytest.approx(225e-9, abs=0.02e-9)
    assert end - start == pytest.approx(55e-9, abs=0.02e-9)
    with fails("no falling crossing after 290 ns"):
        crossing(time, ph2, 0.6, False, 290e-9, "case")


def test_slew_ignores_the_kick():
    time = np.linspace(0, 60e-9, 6001)
    after = np.clip(time - 5e-9, 0, None)

    # a kick to -1 V that recovers at 600 V/us, then a slew of 120 V/us to +0.5 V
    recovery = -1.0 + 600e6 * after
    kicked = np.where(recovery < 0, recovery, np.minimum(120e6 * (after - 1 / 600e6), 0.5))
    vod = np.where(time < 5e-9, 0.0, kicked)
    slew = slew_toward(time, vod, 5e-9, "case")
    print(f"slew {slew / 1e6:.1f} V/us")
    assert slew == pytest.approx(120e6, rel=0.02)
    with fails("did not move"):
        slew_toward(time, np.zeros_like(time), 5e-9, "case")


def test_summing_capacitance():
    omega = 2 * math.pi * 1e6
    summing, output, feedback, parasitic = 0.3 + 0.1j, -0.05j, 5e-12, 0.4e-12
    current = 1j * omega * (feedback * (summing - output) + parasitic * summing) + 1e-9 * summing
    assert summing_capacitance(current, summing, output, feedback, omega) == pytest.approx(parasitic)
