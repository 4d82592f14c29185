"""The netlist of the drawn block: fingers joined, dummies dropped, capacitances kept."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)
CASE = ROOT / "tests/cases/extracted_fingers.spice"


@pytest.fixture(scope="module")
def merged():
    return merge_fingers.merge(merge_fingers.lines_of(CASE))


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_fingers_join_with_areas_by_terminal(merged):
    nmos = [line for line in merged if "sg13_lv_nmos" in line]
    assert len(nmos) == 1
    p = params(nmos[0])
    assert float(p["w"]) == pytest.approx(10e-6)
    assert p["ng"] == "2"
    # the second finger has its drain on b, so its source area belongs to a
    assert float(p["ad"]) == pytest.approx(0.95e-12 + 0.95e-12)
    assert float(p["as"]) == pytest.approx(0.95e-12 + 1.7e-12)
    assert len([line for line in merged if "sg13_lv_pmos" in line]) == 1


def test_dummy_and_its_tie_are_dropped(merged):
    assert not any("net_1_2_m5" in line for line in merged)
    assert sum("cap_cmim" in line for line in merged) == 1


def test_capacitances_stay_as_extracted(merged):
    caps = [line.split()[1:4] for line in merged if line.startswith("C")]
    assert caps == [["a", "b", "2e-15"], ["a", "g", "3e-16"], ["b", "g", "2e-16"], ["a", "vss", "1e-14"]]


def run_on(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    command = [sys.executable, str(ROOT / "layout/merge_fingers.py"), str(source), str(tmp_path / "out.spice")]
    return subprocess.run(command, capture_output=True, text=True).returncode


def test_unreadable_value_fails(tmp_path):
    assert run_on(tmp_path, ".subckt x a b vss\nX0 a a b vss sg13_lv_nmos ad=1.0q w=1u l=0.13u\n.ends x\n") != 0


def test_missing_ends_fails(tmp_path):
    assert run_on(tmp_path, ".subckt x a b vss\n") != 0
