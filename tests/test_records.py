# ============================================================================
# tests/test_records.py   mismatch record summary of the model
# ============================================================================

import pytest

from tools import records
from tools.table import ToolError


def write_record(folder, rows):
    """One sample folder a row of {figure: value}, seeds from 1."""
    for seed, figures in enumerate(rows, start=1):
        sample = folder / "spec" / "model_record" / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        lines = ["characterisation done"]
        lines += [f"{name} = {value}" for name, value in figures.items()]
        (sample / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def figures(dnl_high=0.1, inl_high=0.2, dnl_mid=0.1, inl_mid=0.2, dnl_low=0.1, inl_low=0.2):
    return {"dnl_high_lsb": dnl_high, "inl_high_lsb": inl_high,
            "dnl_mid_lsb": dnl_mid, "inl_mid_lsb": inl_mid,
            "dnl_low_lsb": dnl_low, "inl_low_lsb": inl_low}


def row_of(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} "))
    return [cell.strip() for cell in line.strip("|").split("|")]


# ----------------------------------------------------------------------------
# Yield and worst seed
# ----------------------------------------------------------------------------

def test_yield_counts_seeds_within_the_limit(tmp_path):
    rows = [figures(dnl_low=0.2), figures(dnl_low=0.6), figures(dnl_low=0.7), figures(dnl_low=0.5)]
    table = records.collect(write_record(tmp_path, rows), samples=4)
    cells = row_of(records.summary(table), "dnl_low_lsb")
    assert cells[-1] == "2/4"
    assert cells[-3] == "0.7000"
    assert cells[-2] == "3"


@pytest.mark.parametrize("order", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_seed_in_either_order(tmp_path, order):
    rows = [figures(inl_high=value) for value in order]
    table = records.collect(write_record(tmp_path, rows), samples=2)
    cells = row_of(records.summary(table), "inl_high_lsb")
    assert cells[-3] == "0.9000"
    assert cells[-2] == str(order.index(0.9) + 1)
    assert cells[2] == "0.6000"


@pytest.mark.parametrize("order", [(0.2, 0.55, 0.4), (0.55, 0.4, 0.2)])
def test_middle_range_has_rows_of_its_own(tmp_path, order):
    rows = [figures(dnl_mid=value, inl_mid=1.3 - value) for value in order]
    table = records.collect(write_record(tmp_path, rows), samples=3)
    text = records.summary(table)
    dnl = row_of(text, "dnl_mid_lsb")
    assert dnl[1] == "0.5"
    assert dnl[-3:] == ["0.5500", str(order.index(0.55) + 1), "2/3"]
    inl = row_of(text, "inl_mid_lsb")
    assert inl[1] == "1"
    assert inl[-3:] == ["1.1000", str(order.index(0.2) + 1), "2/3"]
    assert row_of(text, "dnl_low_lsb")[-1] == "3/3"


def test_summary_lists_the_ranges_in_order(tmp_path):
    table = records.collect(write_record(tmp_path, [figures(), figures()]), samples=2)
    names = [line.split("|")[1].strip() for line in records.summary(table).splitlines()[2:]]
    assert names == ["dnl_high_lsb", "inl_high_lsb", "dnl_mid_lsb", "inl_mid_lsb",
                     "dnl_low_lsb", "inl_low_lsb"]


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_missing_seed_fails(tmp_path):
    write_record(tmp_path, [figures(), figures()])
    with pytest.raises(ToolError, match="seeds 1 to 3"):
        records.collect(tmp_path, samples=3)


@pytest.mark.parametrize("name", ["inl_low_lsb", "dnl_mid_lsb"])
def test_missing_figure_fails(tmp_path, name):
    row = figures()
    del row[name]
    write_record(tmp_path, [figures(), row])
    with pytest.raises(ToolError, match=name):
        records.collect(tmp_path, samples=2)


def test_garbled_value_fails(tmp_path):
    write_record(tmp_path, [figures(dnl_high="0.1x")])
    with pytest.raises(ToolError):
        records.collect(tmp_path, samples=1)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ToolError, match="no spec"):
        records.collect(tmp_path)
