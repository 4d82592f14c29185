"""Node excursions beyond the supply rails from an ngspice ASCII raw file."""

import math
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_ascii_raw(path):
    """Read the first plot of an ngspice ASCII raw file as (names, table), one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # header counts
    count = points = None
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            start = index + 1
            break
    else:
        raise RawError(f"{path}: no variable list")
    if not count or not points:
        raise RawError(f"{path}: no variable or point count")

    # names, then values point by point
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise RawError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    if lines[start + count].strip() != "Values:":
        raise RawError(f"{path}: no value section after {count} variables")
    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise RawError(f"{path}: value section ends or breaks: {len(tokens)} fields for {points} points")
    table = np.empty((points, count))
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            table[point] = [float(token) for token in tokens[position + 1:position + 1 + count]]
            position += count + 1
    except (IndexError, ValueError):
        raise RawError(f"{path}: value section ends or breaks at point {point}") from None
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: NaN or infinite value")
    return names, table


def worst_excursion(names, table, vdd, blocks=(), nets=(), ignore=("dt",)):
    """Largest step beyond VSS (0 V) or VDD of any node inside the blocks or among the nets.

    blocks are instance names (every node below them counts), nets are whole node names.
    Returns (volts, node), volts 0 when every node stays inside the rails. Thermal nodes
    of the kit's resistors (last name part in ignore) carry kelvin, not volts.
    """
    if not math.isfinite(vdd) or vdd <= 0:
        raise RawError(f"supply must be positive: {vdd!r}")
    inside = tuple(block.lower() + "." for block in blocks)
    wanted = {net.lower() for net in nets}
    worst, worst_node = 0.0, None
    for column, name in enumerate(names):
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        node = node.lower()
        if not (node.startswith(inside) and inside) and node not in wanted:
            continue
        if node.rsplit(".", 1)[-1] in ignore:
            continue
        wanted.discard(node)
        trace = table[:, column]
        excursion = max(trace.max() - vdd, -trace.min(), 0.0)
        if worst_node is None or excursion > worst:
            worst, worst_node = excursion, node
    if worst_node is None:
        raise RawError("no node of the blocks or nets in the file")
    if wanted:
        raise RawError(f"nets missing from the file: {', '.join(sorted(wanted))}")
    return worst, worst_node
