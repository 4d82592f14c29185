"""Switch instances of every cell."""

from pathlib import Path

import pytest

from sumtrim.netlist import (NetlistError, is_control_net, parse_file, parse_folder,
                             switch_violations, tg_uses)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def cells_of(path):
    return {cell.name: cell for cell in parse_file(path)}


# project cells

def test_list_switches_of_every_cell():
    cells = parse_folder(ROOT / "cells")
    uses = tg_uses(cells)
    print(f"{len(cells)} cells, {len(uses)} transmission gates")
    for use in uses:
        print(f"{use.cell:16} {use.instance:8} {use.switched[0]:>6} <-> {use.switched[1]:<6} "
              f"en {use.enables[0]} enb {use.enables[1]}")

    violations = switch_violations(cells)
    for cell, instance in violations:
        print(f"pass switch outside a gate: {cell} {instance.name} {instance.nodes} ({instance.where})")
    assert not violations


def test_empty_folder_fails(tmp_path):
    with pytest.raises(NetlistError, match="no"):
        parse_folder(tmp_path)


# the rule on small netlists

def test_transmission_gates_only_pass():
    cells = cells_of(CASES / "switches_tg_only.spice")
    uses = tg_uses(cells)
    for use in uses:
        print(use)
    assert [(u.instance, u.switched, u.enables) for u in uses] == [
        ("xsp", ("inp", "outp"), ("ph1", "ph1b")),
        ("xsn", ("inn", "outn"), ("ph1", "ph1b")),
        ("xrp", ("outp", "outn"), ("rst", "rstb")),
    ]
    assert switch_violations(cells) == []


def test_lone_nmos_is_caught():
    cells = cells_of(CASES / "switches_lone_nmos.spice")
    violations = switch_violations(cells)
    for cell, instance in violations:
        print(cell, instance.name, instance.nodes, instance.where)
    assert [(cell, instance.name) for cell, instance in violations] == [("sample_hold", "xlone")]
    assert violations[0][1].nodes == ("mid", "ph1d", "out", "vss")


def test_gate_cell_itself_is_allowed_only_by_name():
    cells = cells_of(CASES / "switches_lone_nmos.spice")
    names = [(cell, instance.name) for cell, instance in switch_violations(cells, allowed=set())]
    print(names)
    assert names == [("sumtrim_tg", "xn"), ("sumtrim_tg", "xp"), ("sample_hold", "xlone")]


@pytest.mark.parametrize("net, control", [
    ("ph1", True), ("PH2DB", True), ("dp", True), ("dnb", True), ("rstb", True),
    ("cal", True), ("trim3", True), ("stb", True), ("en", True), ("EnB", True),
    ("enable", False), ("vin", False), ("bias", False), ("clk", False), ("vcm", False),
])
def test_control_nets(net, control):
    assert is_control_net(net) == control


# garbled netlists

@pytest.mark.parametrize("text, message", [
    ("+ a b\n", "continuation"),
    (".subckt a x y\nxn x y z vss sg13_lv_nmos\n", "no .ends"),
    (".ends a\n", "without .subckt"),
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "nested"),
    (".subckt a x\nxm x g s b q sg13_lv_nmos w=1u\n.ends a\n", "expected d g s b"),
    (".subckt a x\nxm sg13_lv_nmos\n.ends a\n", "needs nodes"),
    (".subckt a x\n1x a b c\n.ends a\n", "cannot parse"),
    ("xtop a b sumtrim_tg\n", "outside"),
    (".subckt a x\n.ends b\n", "closes"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message) as caught:
        parse_file(path)
    print(caught.value)


def test_gate_with_wrong_node_count_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt sumtrim_tg a b en enb vdd vss\n.ends\n"
                    ".subckt top p q e\nxs p q e vdd vss sumtrim_tg\n.ends\n")
    with pytest.raises(NetlistError, match="5 nodes"):
        tg_uses(cells_of(path))


def test_duplicate_cell_fails(tmp_path):
    for name in ("one.spice", "two.spice"):
        (tmp_path / name).write_text(".subckt same a\n.ends same\n")
    with pytest.raises(NetlistError, match="already defined"):
        parse_folder(tmp_path)
