# ============================================================================
# tests/test_table.py     table reader failures on written files
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.table import TableError, read_table

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FAILURES = [
    ("no_such_table.txt",       "no such file"),
    ("table_empty.txt",         "empty file"),
    ("table_no_header.txt",     "no header"),
    ("table_nan.txt",           "nan"),
    ("sweep_bad_field.txt",     "non-numeric field"),
    ("sweep_bad_columns.txt",   "3 fields, 2 expected"),
    ("sweep_repeated_code.txt", "scale does not increase"),
    ("sweep_truncated.txt",     "6 data rows, at least 256 needed"),
    ("table_header_only.txt",   "0 data rows, at least 256 needed"),
]


def run_tool(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"tools.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def write_table(path, names, *columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return path


@pytest.fixture
def good_sweep(tmp_path):
    codes = np.arange(256.0)
    return write_table(tmp_path / "good.txt", ["v(v-sweep)", "v(xdut.out)"],
                       codes, 1e-3 + codes * 0.4 / 255)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", FAILURES)
def test_reader_rejects(case, message):
    with pytest.raises(TableError, match=message):
        read_table(CASES / case, columns=2, min_rows=256)


def test_reader_names_the_line():
    with pytest.raises(TableError, match=r"sweep_bad_field.txt:4:"):
        read_table(CASES / "sweep_bad_field.txt", columns=2)


def test_reader_rejects_wrong_header_width(good_sweep):
    with pytest.raises(TableError, match="header has 2 columns, 3 expected"):
        read_table(good_sweep, columns=3)


def test_reader_accepts_wrdata_layout(good_sweep):
    table = read_table(good_sweep, columns=2, min_rows=256)
    assert table.names == ["v(v-sweep)", "v(xdut.out)"]
    assert table.data.shape == (256, 2)
    assert table.column(1)[255] == pytest.approx(0.401)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", FAILURES)
def test_linearity_command_fails(case, message, good_sweep):
    for arguments in ((CASES / case, good_sweep), (good_sweep, CASES / case)):
        result = run_tool("linearity", *arguments)
        assert result.returncode != 0
        assert message in result.stderr
        assert " = " not in result.stdout


@pytest.mark.parametrize("module, arguments, columns", [
    ("settling", ["--edge-ns", "450"], 2),
    ("glitch",   [],                   2),
    ("headroom", [],                   3),
    ("function", [],                   3),
])
@pytest.mark.parametrize("case, message", FAILURES[:5])
def test_other_commands_fail(module, arguments, columns, case, message):
    if columns != 2 and FAILURES.index((case, message)) > 2:
        message = "header has 2 columns, 3 expected"
    result = run_tool(module, CASES / case, *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
