"""Datasheet's choice of figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402

CORNERS = ["tt", "slow", "fast"]


def figures(values):
    run = datasheet.Run(name="run", spec=Path("."), verdict="")
    return [datasheet.Figure(value, f"tt sample {index}", index, run) for index, value in enumerate(values, 1)]


@pytest.mark.parametrize("values", [[-5.0, 2.0, 1.0], [1.0, 2.0, -5.0]])
def test_worst_of_upper_limit_is_highest(values):
    assert datasheet.worst({"max": 3}, figures(values)).value == 2.0


@pytest.mark.parametrize("values", [[71.4, 74.7, 72.1], [72.1, 74.7, 71.4]])
def test_worst_of_lower_limit_is_lowest(values):
    assert datasheet.worst({"min": 70}, figures(values)).value == 71.4


def test_worst_of_two_limits_is_nearest_either():
    assert datasheet.worst({"min": 0, "max": 10}, figures([1.0, 9.5, 5.0])).value == 9.5
    assert datasheet.worst({"min": 0, "max": 10}, figures([9.0, 0.2, 5.0])).value == 0.2


def test_figure_names_its_sample_and_count():
    text = datasheet.figure_text({"max": 15, "unit": "mV", "samples": 20}, figures([2.8, -0.4, 1.0]))
    assert text == "2.8 mV, worst of 3 of 20 samples (sample 1)"


def write_values(folder, lines):
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(lines))


def test_run_reads_corners_and_samples(tmp_path):
    write_values(tmp_path, ["sndr,tt sample 2,71.5,dB,schematic\n", "settling,fast,0.0004,%,schematic\n"])
    run, found = datasheet.read_run(tmp_path, "scratch", CORNERS)
    assert run.verdict == "none (signoff sim)"
    assert found[("sndr", "tt")][0].sample == 2
    assert found[("settling", "fast")][0].value == 0.0004


def test_run_refuses_unknown_corner(tmp_path):
    write_values(tmp_path, ["settling,slow_cold_high,0.005,%,schematic\n"])
    with pytest.raises(datasheet.DatasheetError, match="none of the corners"):
        datasheet.read_run(tmp_path, "crossings", CORNERS)


def test_run_refuses_missing_and_empty_values(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values.csv"):
        datasheet.read_run(tmp_path, "nothing", CORNERS)
    write_values(tmp_path, [])
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.read_run(tmp_path, "empty", CORNERS)


def test_first_run_given_supplies_a_corner():
    first = {("power", "tt"): figures([0.66])}
    second = {("power", "tt"): figures([0.70]), ("power", "slow"): figures([0.53])}
    table = datasheet.merge([(None, first), (None, second)])
    assert table[("power", "tt")][0].value == 0.66
    assert table[("power", "slow")][0].value == 0.53


def test_number_keeps_large_values_plain():
    assert datasheet.number(48562.3, "ohm") == "48562 ohm"
    assert datasheet.number(0.0024146, "%") == "0.002415 %"
