"""SPICE cell netlists and the pass-switch rule."""

import fnmatch
import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos"})
SUPPLY_NETS = frozenset({"vdd", "vss", "0"})
CONTROL_PATTERNS = ("ph1*", "ph2*", "dp*", "dn*", "rst*", "cal*", "trim*", "stb*", "en", "enb")
SWITCH_CELLS = frozenset({"sumtrim_tg", "sumtrim_phases", "sumtrim_comp"})
TG_CELL = "sumtrim_tg"

_TOKEN = re.compile(r"[^\s{}'=]+=(?:\{[^}]*\}|'[^']*'|\S+)|\{[^}]*\}|'[^']*'|\S+")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    params: dict
    where: str
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class TgUse:
    cell: str
    instance: str
    switched: tuple
    enables: tuple


def _logical_lines(path):
    text = Path(path).read_text()
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return [(number, line) for number, line in lines]


def _split(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    tokens = _TOKEN.findall(line)
    positional = [t for t in tokens if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    return positional, params


def parse_file(path):
    """Return the subcircuits of one SPICE file, in order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")

    cells = []
    current = None
    for number, line in _logical_lines(path):
        where = f"{path.name}:{number}"
        positional, params = _split(line)
        if not positional:
            raise NetlistError(f"{where}: cannot parse {line!r}")
        card = positional[0]

        # read directives
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: nested .subckt inside {current.name}")
            if len(positional) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subcircuit(positional[1], tuple(positional[2:]), params, where)
            continue
        if card == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(positional) > 1 and positional[1] != current.name:
                raise NetlistError(f"{where}: .ends {positional[1]} closes {current.name}")
            cells.append(current)
            current = None
            continue
        if card.startswith("."):
            continue
        if not card[0].isalpha():
            raise NetlistError(f"{where}: cannot parse {line!r}")
        if current is None:
            raise NetlistError(f"{where}: device {card} outside any .subckt")

        # read devices
        if card[0] in "xm":
            if len(positional) < 3:
                raise NetlistError(f"{where}: instance {card} needs nodes and a model")
            instance = Instance(card, tuple(positional[1:-1]), positional[-1], params, where)
            if instance.model in MOS_MODELS and len(instance.nodes) != 4:
                raise NetlistError(
                    f"{where}: MOS {card} has {len(instance.nodes)} nodes, expected d g s b")
        else:
            instance = Instance(card, tuple(positional[1:]), "", params, where)
        current.instances.append(instance)

    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return cells


def parse_folder(folder, pattern="*.spice"):
    """Return {name: Subcircuit} for every file in folder; fail if there is none."""
    folder = Path(folder)
    files = sorted(folder.glob(pattern))
    if not files:
        raise NetlistError(f"{folder}: no {pattern} files")
    cells = {}
    for path in files:
        for cell in parse_file(path):
            if cell.name in cells:
                raise NetlistError(
                    f"{cell.where}: {cell.name} already defined at {cells[cell.name].where}")
            cells[cell.name] = cell
    if not cells:
        raise NetlistError(f"{folder}: no subcircuits")
    return cells


def is_control_net(net):
    net = net.lower()
    return any(fnmatch.fnmatchcase(net, pattern) for pattern in CONTROL_PATTERNS)


def pass_switches(cell):
    """Return the MOS devices of a cell whose gate is a control net and whose
    drain and source are both off the supplies."""
    found = []
    for instance in cell.instances:
        if instance.model not in MOS_MODELS:
            continue
        drain, gate, source, _ = instance.nodes
        if is_control_net(gate) and drain not in SUPPLY_NETS and source not in SUPPLY_NETS:
            found.append(instance)
    return found


def switch_violations(cells, allowed=SWITCH_CELLS):
    """Return (cell, instance) for every pass switch outside the allowed cells."""
    return [
        (cell.name, instance)
        for cell in cells.values()
        if cell.name not in allowed
        for instance in pass_switches(cell)
    ]


def tg_uses(cells, tg_cell=TG_CELL):
    """Return every instance of the transmission gate, with its switched and enable nets."""
    if tg_cell not in cells:
        raise NetlistError(f"{tg_cell} is not defined")
    ports = cells[tg_cell].ports
    for needed in ("a", "b", "en", "enb"):
        if needed not in ports:
            raise NetlistError(f"{tg_cell} has no port {needed}: ports {ports}")

    uses = []
    for cell in cells.values():
        for instance in cell.instances:
            if instance.model != tg_cell:
                continue
            if len(instance.nodes) != len(ports):
                raise NetlistError(
                    f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                    f"{tg_cell} has {len(ports)} ports")
            net = dict(zip(ports, instance.nodes))
            uses.append(TgUse(cell.name, instance.name, (net["a"], net["b"]), (net["en"], net["enb"])))
    return uses
