"""Bitstreams from ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np

RAIL_MARGIN = 0.2


class BitstreamError(ValueError):
    pass


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file.

    Returns (names, table): names is the list of header names when the file
    starts with one (wr_vecnames set), else None; table is a 2-D float array,
    one row per line.
    """
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path}: no such file")

    names = None
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue

            # take a header only as the first line, all names
            if names is None and not rows and not any(_is_number(t) for t in tokens):
                names = tokens
                continue

            try:
                values = [float(t) for t in tokens]
            except ValueError:
                raise BitstreamError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
            if any(math.isnan(v) or math.isinf(v) for v in values):
                raise BitstreamError(f"{path}:{number}: NaN or infinite value: {line.strip()!r}")
            if rows and len(values) != len(rows[0]):
                raise BitstreamError(
                    f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
            rows.append(values)

    if not rows:
        raise BitstreamError(f"{path}: no data rows")
    table = np.array(rows, dtype=float)
    if table.shape[1] < 2:
        raise BitstreamError(f"{path}: needs at least two columns (time and value)")
    if names is not None and len(names) != table.shape[1]:
        raise BitstreamError(
            f"{path}: header has {len(names)} names for {table.shape[1]} columns")
    return names, table


def _value_column(names, table, vector):
    columns = table.shape[1]

    # find pairs: every even column repeats the scale
    if names is not None:
        paired = columns % 2 == 0 and all(
            names[i].lower() == names[0].lower() for i in range(0, columns, 2))
    else:
        paired = columns % 2 == 0 and all(
            np.array_equal(table[:, i], table[:, 0]) for i in range(0, columns, 2))
    value_columns = list(range(1, columns, 2)) if paired else list(range(1, columns))

    if isinstance(vector, str):
        if names is None:
            raise BitstreamError(f"vector {vector!r} asked by name but the file has no header")
        for column in value_columns:
            if names[column].lower() == vector.lower():
                return column
        raise BitstreamError(f"vector {vector!r} not in header {names}")

    if not 0 <= vector < len(value_columns):
        raise BitstreamError(f"vector {vector} out of range: file holds {len(value_columns)}")
    return value_columns[vector]


def read_bits(path, vdd, vector=0, skip=0):
    """Return one bit per row as +1 (above vdd/2) or -1 (below), after the first skip rows.

    vector selects the value column: an index among the file's vectors
    (0 is the first after the time scale), or a header name. The first skip
    rows are the lead-in, where the output may still be settling from the
    initial operating point, and are dropped unjudged. Every later value must
    lie within 20 % of vdd from a rail.
    """
    if not vdd > 0:
        raise BitstreamError(f"vdd must be positive, got {vdd!r}")
    if skip < 0:
        raise BitstreamError(f"skip must be >= 0, got {skip}")
    names, table = read_wrdata(path)
    column = _value_column(names, table, vector)
    if table.shape[0] <= skip:
        raise BitstreamError(f"{path}: {table.shape[0]} rows, none left after skipping {skip}")
    values = table[skip:, column]

    # reject values between the rails
    margin = RAIL_MARGIN * vdd
    distance = np.minimum(np.abs(values), np.abs(values - vdd))
    bad = np.flatnonzero(distance > margin)
    if bad.size:
        row = bad[0]
        raise BitstreamError(
            f"{path}: row {row + skip + 1} value {values[row]:.6g} V is more than "
            f"{margin:.3g} V from both rails (vdd {vdd:g} V); {bad.size} such rows")

    return np.where(values > vdd / 2, 1, -1).astype(np.int8)


def select(bits, skip, count):
    """Return count samples after the first skip, failing if there are too few."""
    bits = np.asarray(bits)
    if skip < 0 or count <= 0:
        raise BitstreamError(f"skip must be >= 0 and count > 0, got {skip} and {count}")
    if bits.size < skip + count:
        raise BitstreamError(
            f"{bits.size} samples, need {skip + count} ({skip} skipped, {count} kept)")
    return bits[skip:skip + count]


def ones_fraction(bits):
    """Return the share of +1 bits."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise BitstreamError("no bits")
    return float(np.count_nonzero(bits > 0)) / bits.size
