"""Rail excursion of the nodes of a block."""

import numpy as np
import pytest

from sumtrim.rails import RawError, read_ascii_raw, worst_excursion

NAMES = ["time", "v(clk)", "v(xph.m1)", "v(xph.m1s)", "v(xcmp.qs)", "v(xph.xr1.dt)", "v(vdd)", "v(n.xph.xa.nsg13#gp)"]


def table(**columns):
    """Three time points, every node at 0.6 V unless given."""
    data = np.full((3, len(NAMES)), 0.6)
    data[:, 0] = [0.0, 1e-9, 2e-9]
    for name, values in columns.items():
        data[:, NAMES.index(f"v({name})")] = values
    return data


# reading ngspice's ASCII raw file

# an ASCII raw file of three points, as ngspice writes it, made here rather than
# committed as a waveform file
THREE_POINTS = """\
Title: rail excursion test case
Date: written by hand
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(stb)\tvoltage
\t2\tv(xcmp.qs)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t1.200000000000000e+00
 1\t1.000000000000000e-09
\t-5.000000000000000e-02
\t1.300000000000000e+00
 2\t2.000000000000000e-09
\t1.200000000000000e+00
\t1.450000000000000e+00
"""


def test_read_raw_case(tmp_path):
    path = tmp_path / "three_points.raw"
    path.write_text(THREE_POINTS)
    names, data = read_ascii_raw(path)
    print(names, data)
    assert names == ["time", "v(stb)", "v(xcmp.qs)"]
    assert data.shape == (3, 3)
    assert data[2, 2] == pytest.approx(1.45)
    assert data[1, 1] == pytest.approx(-0.05)


@pytest.mark.parametrize("text, message", [
    ("Title: x\nNo. Variables: 2\nNo. Points: 1\n", "no variable list"),
    ("No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n", "ends or breaks"),
    ("No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\tabc\n", "ends or breaks"),
    ("No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n", "no value section"),
    ("No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\tnan\n", "NaN"),
])
def test_garbled_raw_fails(tmp_path, text, message):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(RawError, match=message):
        read_ascii_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError, match="no such file"):
        read_ascii_raw(tmp_path / "none.raw")


# the worst node

def test_inside_rails_is_zero():
    volts, node = worst_excursion(NAMES, table(), 1.2, blocks=("xph", "xcmp"), nets=("clk",))
    assert volts == 0.0
    assert node in {"clk", "xph.m1", "xph.m1s", "xcmp.qs"}


@pytest.mark.parametrize("high, low, expected, worst", [
    (1.45, -0.10, 0.25, "xcmp.qs"),
    (1.25, -0.30, 0.30, "xph.m1s"),
])
def test_worst_of_both_rails_in_both_orders(high, low, expected, worst):
    data = table(**{"xcmp.qs": [0.6, high, 0.6], "xph.m1s": [0.6, 0.6, low]})
    volts, node = worst_excursion(NAMES, data, 1.2, blocks=("xph", "xcmp"))
    print(volts, node)
    assert volts == pytest.approx(expected)
    assert node == worst


def test_supply_sets_the_upper_rail():
    data = table(**{"xcmp.qs": [0.6, 1.3, 0.6]})
    assert worst_excursion(NAMES, data, 1.2, blocks=("xcmp",))[0] == pytest.approx(0.1)
    assert worst_excursion(NAMES, data, 1.32, blocks=("xcmp",))[0] == 0.0


def test_thermal_and_device_nodes_are_left_out():
    data = table(**{"xph.xr1.dt": [0.0, 5.0, 9.0], "n.xph.xa.nsg13#gp": [0.6, 3.0, 0.6]})
    assert worst_excursion(NAMES, data, 1.2, blocks=("xph",))[0] == 0.0


def test_other_blocks_are_left_out():
    data = table(**{"vdd": [0.6, 2.0, 0.6]})
    assert worst_excursion(NAMES, data, 1.2, blocks=("xph",))[0] == 0.0


@pytest.mark.parametrize("blocks, nets, message", [
    (("xnone",), (), "no node"),
    (("xph",), ("ph1",), "missing"),
])
def test_missing_nodes_fail(blocks, nets, message):
    with pytest.raises(RawError, match=message):
        worst_excursion(NAMES, table(), 1.2, blocks=blocks, nets=nets)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply_fails(vdd):
    with pytest.raises(RawError, match="supply"):
        worst_excursion(NAMES, table(), vdd, blocks=("xph",))
