# ============================================================================
# tools/table.py          ngspice wrdata table reader
# ============================================================================

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


class ToolError(Exception):
    pass


class TableError(ToolError):
    pass


class Table(NamedTuple):
    path: Path
    names: list
    data: np.ndarray

    def column(self, index):
        return self.data[:, index]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path, columns, min_rows=2):
    """Read a wrdata table (wr_singlescale, wr_vecnames) with exactly `columns` columns."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty file")

    # header
    header_line, names = lines[0]
    if all(_is_number(token) for token in names):
        raise TableError(f"{path}:{header_line}: no header line of vector names")
    if len(names) != columns:
        raise TableError(f"{path}:{header_line}: header has {len(names)} columns, "
                         f"{columns} expected")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != columns:
            raise TableError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: non-numeric field in "
                             f"'{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: nan or infinite value in "
                             f"'{' '.join(fields)}'")
        rows.append(values)

    # scale
    data = np.array(rows, dtype=float).reshape(-1, columns)
    falls = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if falls.size:
        row = falls[0] + 1
        raise TableError(f"{path}:{lines[row + 1][0]}: scale does not increase "
                         f"({data[row - 1, 0]:.9g} then {data[row, 0]:.9g})")

    if len(data) < min_rows:
        raise TableError(f"{path}: {len(data)} data rows, at least {min_rows} needed")

    return Table(path, names, data)
