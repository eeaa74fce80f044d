# ============================================================================
# tests/test_range_change.py  range settling of the core, six changes
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import schedule
from tools.cli import parse_figures
from tools.range_change import measure
from tools.table import ToolError

from waves import staircase

ROOT       = Path(__file__).resolve().parents[1]
PLAN       = schedule.get("range_change")
CHANGES    = schedule.range_changes(PLAN)
HIGH, MID, LOW = schedule.HIGH, schedule.MID, schedule.LOW
NAMES      = {HIGH: "high", MID: "mid", LOW: "low"}
# off the nominal 400, 200 and 100 mV, as the full scale is at ss_cold and ff_hot
FULL_SCALE = {HIGH: 0.44, MID: 0.22, LOW: 0.11}
OUT_OFFSET = 2e-3
DUMP_BASE  = 50e-3
TAU        = 8e-9
TIME       = np.arange(0.0, schedule.stop_time(PLAN) + 0.05e-9, 0.1e-9)
# unequal time constants of the six changes, in the order of the schedule
TAUS       = (100e-9, 110e-9, 130e-9, 90e-9, 120e-9, 105e-9)


def bench(taus=TAUS, out_scale=1.0):
    """v(out) and v(dump). dump moves with taus[k] at the k-th range change."""
    out, dump, period_taus = [], [], []
    change_tau = dict(zip(CHANGES, taus))
    for period, (code, range_bit) in enumerate(PLAN):
        lsb = FULL_SCALE[range_bit] / 255
        out.append(OUT_OFFSET + code * lsb * out_scale)
        dump.append(DUMP_BASE + (255 - code) * lsb)
        period_taus.append(change_tau.get(period, TAU))
    return TIME, staircase(TIME, out, TAU), staircase(TIME, dump, period_taus)


def expected_ns(old, new, tau, out_scale=1.0):
    band = 0.5 * FULL_SCALE[new] * out_scale / 255
    return tau * math.log(abs(FULL_SCALE[new] - FULL_SCALE[old]) / band) * 1e9


def change_name(index):
    old, new = PLAN[CHANGES[index] - 1][1], PLAN[CHANGES[index]][1]
    return f"range_settle_{NAMES[old]}_to_{NAMES[new]}_ns", old, new


def write_table(path, time, out, dump):
    with open(path, "w") as handle:
        handle.write("time v(out) v(xdut.dump)\n")
        for row in zip(time, out, dump):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def command(path):
    return subprocess.run([sys.executable, "-m", "tools.range_change", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def test_schedule_makes_each_change_once():
    pairs = [(PLAN[change - 1][1], PLAN[change][1]) for change in CHANGES]
    assert sorted(pairs) == sorted((old, new) for old in NAMES for new in NAMES if old != new)
    for first, second in zip(CHANGES, CHANGES[1:]):
        assert second - first >= schedule.HOLD_PERIODS
    assert len(PLAN) - CHANGES[-1] == schedule.HOLD_PERIODS


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_every_change():
    figures = measure(*bench(), PLAN)
    for index, tau in enumerate(TAUS):
        name, old, new = change_name(index)
        assert figures[name] == pytest.approx(expected_ns(old, new, tau), rel=1e-3)


@pytest.mark.parametrize("slow", [0, 2])
def test_slowest_change_wins(slow):
    taus = [100e-9] * len(TAUS)
    taus[slow] = 130e-9
    figures = measure(*bench(taus), PLAN)
    name, old, new = change_name(slow)
    assert figures["range_settle_ns"] == pytest.approx(expected_ns(old, new, 130e-9), rel=1e-3)
    assert figures["range_settle_ns"] == figures[name]


def test_doubled_tau_reads_double():
    single = measure(*bench([60e-9] * 6), PLAN)
    double = measure(*bench([120e-9] * 6), PLAN)
    for index in range(len(TAUS)):
        name = change_name(index)[0]
        assert double[name] / single[name] == pytest.approx(2.0, rel=1e-3)


def test_band_from_measured_lsb():
    figures = measure(*bench(), PLAN)
    assert figures["lsb_high_mv"] == pytest.approx(440 / 255, rel=1e-3)
    assert figures["lsb_mid_mv"] == pytest.approx(220 / 255, rel=1e-3)
    assert figures["lsb_low_mv"] == pytest.approx(110 / 255, rel=1e-3)

    # twice the swing on out doubles the band and shortens each by tau ln 2
    wide = measure(*bench(out_scale=2.0), PLAN)
    assert wide["lsb_high_mv"] == pytest.approx(880 / 255, rel=1e-3)
    for index, tau in enumerate(TAUS):
        name, old, new = change_name(index)
        assert wide[name] == pytest.approx(expected_ns(old, new, tau, 2.0), rel=1e-3)
        assert figures[name] - wide[name] == pytest.approx(tau * 1e9 * math.log(2), rel=5e-3)


def test_unsettled_change_fails():
    taus = list(TAUS)
    taus[2] = 1e-6
    name, old, new = change_name(2)
    with pytest.raises(ToolError, match=f"{NAMES[old]} to {NAMES[new]} range change.*not settled"):
        measure(*bench(taus), PLAN)


def test_missing_change_fails():
    plan = PLAN[:CHANGES[-1]]
    time, out, dump = bench()
    with pytest.raises(ToolError, match="no range_settle_mid_to_high_ns"):
        measure(time, out, dump, plan)


def test_short_table_fails():
    time, out, dump = bench()
    keep = time < schedule.stop_time(PLAN) - 10e-9
    with pytest.raises(ToolError, match="table ends"):
        measure(time[keep], out[keep], dump[keep], PLAN)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command(tmp_path):
    result = command(write_table(tmp_path / "range_change.txt", *bench()))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    names = {change_name(index)[0] for index in range(len(TAUS))}
    assert set(figures) == names | {"range_settle_ns", "lsb_high_mv", "lsb_mid_mv", "lsb_low_mv"}
    slowest = max(expected_ns(*change_name(index)[1:], tau) for index, tau in enumerate(TAUS))
    assert figures["range_settle_ns"] == pytest.approx(slowest, rel=1e-3)


@pytest.mark.parametrize("damage", ["truncated", "garbled", "column"])
def test_command_refuses_a_damaged_table(tmp_path, damage):
    path = write_table(tmp_path / "range_change.txt", *bench())
    lines = path.read_text().splitlines()
    if damage == "truncated":
        lines = lines[:len(lines) // 2]
    elif damage == "garbled":
        lines[1000] = lines[1000].replace("e", "x", 1)
    else:
        lines[1000] = " ".join(lines[1000].split()[:2])
    path.write_text("\n".join(lines) + "\n")

    result = command(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
