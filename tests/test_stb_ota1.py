"""The first OTA's stability bench: loop breaks in the integrator's copy, the held fixture and the margin."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("stb_ota1_bench", ROOT / "benches/stb_ota1.py")
stb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stb)


def devices(text):
    """Instance lines of a netlist by name, as word lists."""
    return {line.split()[0]: line.split() for line in stb.logical_lines(text) if line[0] == "x"}


def test_extraction_broken_at_the_sources_and_the_pair():
    broken = devices(stb.broken_netlist((CASES / "stb_int1_extracted.spice").read_text()))
    assert broken["xm14"][2] == broken["xm23"][2] == stb.CMI
    assert broken["xm20"][2] == stb.GATE_P
    assert broken["xm21"][2] == stb.GATE_M
    # switches and capacitors on the same nets keep them
    assert broken["xm1"][1:4] == ["cmfb", "ph2", "xota_bm"]
    assert broken["xm39"][1:4] == ["cmfb", "ph2b", "xota_bm"]
    assert broken["xm40"][1:4] == ["summ", "ph2b", "topp"]
    assert broken["x192"][1:3] == ["v1p", "cmfb"]


def test_rest_of_the_netlist_kept():
    text = "* Kept Comment\n.subckt other a b\nR1 a b 1k\n.ends\n" + (CASES / "stb_int1_extracted.spice").read_text()
    assert stb.broken_netlist(text).startswith("* Kept Comment\n.subckt other a b\nR1 a b 1k\n.ends\n")


def test_breaks_and_servos_inside_the_integrator():
    text = stb.broken_netlist((CASES / "stb_int1_extracted.spice").read_text())
    lines = stb.logical_lines(text)
    start, end = stb.subckt_span(lines, "sumtrim_int1")
    names = {line.split()[0] for line in lines[start:end]}
    assert {"vinjc", "iinjc", "vinjp", "vinjm", "iinjp", "iinjm", "bcmo", "rcmo"} <= names


def test_schematic_broken_at_the_ota_ports():
    broken = devices(stb.broken_netlist((ROOT / "cells/sumtrim_int1.spice").read_text()))
    assert broken["xota"][1:7] == [stb.GATE_P, stb.GATE_M, "v1p", "v1n", "cmfb", stb.CMI]


def test_missing_source_fails():
    text = "\n".join(line for line in (CASES / "stb_int1_extracted.spice").read_text().splitlines()
                     if not line.startswith("XM23 "))
    with pytest.raises(stb.BenchError, match="two sources"):
        stb.broken_netlist(text)


def test_no_integrator_fails():
    with pytest.raises(stb.BenchError, match="no subcircuit sumtrim_int1"):
        stb.broken_netlist(".subckt other a b\nr1 a b 1k\n.ends\n")


def test_second_integrator_held():
    text = stb.held_second((ROOT / "cells/sumtrim_int2.spice").read_text())
    assert text.startswith(".subckt sumtrim_int2")
    assert text.rstrip().endswith(".ends sumtrim_int2")
    assert "v(xota.cmr)" in text and "rfbp stb_fbp summ" in text


def test_held_fixture():
    text = stb.held_fixture()
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
    assert lines["vclk"] == "vclk clks 0 dc {clk*vdd}"
    assert lines["vrst"] == "vrst rsts 0 dc 0"
    assert "sin" not in lines["vinp"] and "sin" not in lines["vinn"]


def test_margin_of_two_poles():
    # T = A0 / ((1 + s/p1)(1 + s/p2)): unity gain and phase margin in closed form
    freq = np.logspace(3, 10, 2001)
    a0, p1, p2 = 1000.0, 1e5, 20e6
    loop = a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))
    fu, pm, gain0 = stb.margin(freq, loop)
    expected_fu = freq[np.argmin(abs(abs(loop) - 1))]
    assert fu == pytest.approx(expected_fu, rel=0.01)
    expected_pm = 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))
    assert pm == pytest.approx(expected_pm, abs=0.1)
    assert gain0 == pytest.approx(60, abs=0.01)


def test_margin_without_crossing():
    freq = np.logspace(3, 6, 100)
    assert stb.margin(freq, np.full(freq.size, 0.5 + 0j)) is None
    assert stb.margin(freq, np.full(freq.size, 10 + 0j)) is None


def test_middlebrook_ideal_voltage_injection():
    # with an infinite current ratio the loop gain is the voltage ratio
    tv = np.array([100 + 0j, -2 + 3j])
    assert stb.middlebrook(tv, np.full(2, 1e12 + 0j)) == pytest.approx(tv, rel=1e-9)
