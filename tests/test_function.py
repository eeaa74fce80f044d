# ============================================================================
# tests/test_function.py  static levels and range settling
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import schedule
from tools.cli import parse_figures
from tools.function import fall_errors, level_errors, measure, sample_levels
from tools.table import ToolError

from waves import staircase

ROOT       = Path(__file__).resolve().parents[1]
PLAN       = schedule.get("function")
FULL_SCALE = {schedule.HIGH: 0.4, schedule.MID: 0.2, schedule.LOW: 0.1}
OUT_OFFSET = 2e-3
DUMP_BASE  = 50e-3
TAU        = 8e-9
TIME       = np.arange(0.0, schedule.stop_time(PLAN) + 0.05e-9, 0.1e-9)


def bench(errors=None, dump_tau=TAU):
    """v(out) and v(dump), with level errors {(code, range): LSB} on v(out)."""
    errors = errors or {}
    out, dump = [], []
    for code, range_bit in PLAN:
        lsb = FULL_SCALE[range_bit] / 255
        out.append(OUT_OFFSET + (code + errors.get((code, range_bit), 0.0)) * lsb)
        dump.append(DUMP_BASE + (255 - code) * lsb)
    return TIME, staircase(TIME, out, TAU), staircase(TIME, dump, dump_tau)


def expected_range_settle(change, tau):
    # dump moves from the last level before the change to full scale of the new range
    before = (255 - PLAN[change - 1][0]) * FULL_SCALE[PLAN[change - 1][1]] / 255
    after = FULL_SCALE[PLAN[change][1]]
    band = 0.5 * FULL_SCALE[PLAN[change][1]] / 255
    return tau * math.log(abs(after - before) / band) * 1e9


# ----------------------------------------------------------------------------
# Static levels
# ----------------------------------------------------------------------------

def test_clean_levels():
    figures = measure(*bench(), PLAN)
    assert figures["worst_error_lsb"] < 0.005
    assert figures["lsb_high_mv"] == pytest.approx(400 / 255, rel=1e-4)
    assert figures["lsb_mid_mv"] == pytest.approx(200 / 255, rel=1e-4)
    assert figures["lsb_low_mv"] == pytest.approx(100 / 255, rel=1e-4)


@pytest.mark.parametrize("code, range_bit, error", [
    (64, schedule.LOW, 0.4),
    (64, schedule.HIGH, 0.4),
    (85, schedule.MID, -0.4),
    (170, schedule.HIGH, -0.3),
    (1, schedule.LOW, -0.3),
])
def test_one_wrong_level(code, range_bit, error):
    figures = measure(*bench({(code, range_bit): error}), PLAN)
    assert figures["worst_error_lsb"] == pytest.approx(abs(error), abs=0.005)
    assert figures["worst_error_code"] == code
    assert figures["worst_error_range"] == range_bit


def test_doubled_level_error_reads_double():
    single = measure(*bench({(128, schedule.LOW): 0.3}), PLAN)["worst_error_lsb"]
    double = measure(*bench({(128, schedule.LOW): 0.6}), PLAN)["worst_error_lsb"]
    assert double / single == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("high, low, worst", [
    (0.25, -0.45, (170, schedule.LOW)),
    (0.45, -0.25, (32, schedule.HIGH)),
])
def test_larger_error_wins(high, low, worst):
    errors = {(32, schedule.HIGH): high, (170, schedule.LOW): low}
    figures = measure(*bench(errors), PLAN)
    assert figures["worst_error_lsb"] == pytest.approx(0.45, abs=0.005)
    assert (figures["worst_error_code"], figures["worst_error_range"]) == worst


@pytest.mark.parametrize("high, mid, low", [(0.2, 0.1, -0.05), (0.05, -0.15, 0.12)])
def test_fall_error_of_each_range(high, mid, low):
    errors = {(1, schedule.HIGH): high, (1, schedule.MID): mid, (1, schedule.LOW): low,
              (2, schedule.LOW): 0.3}
    figures = measure(*bench(errors), PLAN)
    assert figures["fall_error_high_lsb"] == pytest.approx(abs(high), abs=0.005)
    assert figures["fall_error_mid_lsb"] == pytest.approx(abs(mid), abs=0.005)
    assert figures["fall_error_low_lsb"] == pytest.approx(abs(low), abs=0.005)
    assert figures["worst_error_code"] == 2


def test_plan_without_a_fall_fails():
    plan = [(0, schedule.HIGH), (255, schedule.HIGH), (2, schedule.HIGH),
            (0, schedule.MID), (255, schedule.MID), (1, schedule.MID),
            (0, schedule.LOW), (255, schedule.LOW), (1, schedule.LOW)]
    levels = [(period, code, bit, code * FULL_SCALE[bit] / 255)
              for period, (code, bit) in enumerate(plan)]
    errors = [(0.0, code, bit) for code, bit in plan]
    with pytest.raises(ToolError, match="high range has no code 1"):
        fall_errors(levels, errors)


def test_plan_without_a_range_fails():
    plan = [(0, schedule.HIGH), (255, schedule.HIGH), (1, schedule.HIGH),
            (0, schedule.LOW), (255, schedule.LOW), (1, schedule.LOW)]
    levels = [(period, code, bit, code * FULL_SCALE[bit] / 255)
              for period, (code, bit) in enumerate(plan)]
    with pytest.raises(ToolError, match="no static levels of the mid range"):
        level_errors(levels)


def test_every_level_of_each_range_is_sampled():
    time, out, _ = bench()
    levels = sample_levels(time, out, PLAN)
    expected = ([(code, schedule.HIGH) for code in [0] + schedule.LEVEL_CODES]
                + [(code, schedule.MID) for code in schedule.LEVEL_CODES]
                + [(code, schedule.LOW) for code in schedule.LEVEL_CODES])
    assert [(code, bit) for _, code, bit, _ in levels] == expected


# ----------------------------------------------------------------------------
# Range settling
# ----------------------------------------------------------------------------

def test_range_settling():
    first = 1 + len(schedule.LEVEL_CODES)
    second = first + schedule.HOLD_PERIODS + len(schedule.LEVEL_CODES)
    assert schedule.range_changes(PLAN) == [first, second]
    figures = measure(*bench(), PLAN)
    assert figures["range_settle_high_to_mid_ns"] == pytest.approx(
        expected_range_settle(first, TAU), rel=0.01)
    assert figures["range_settle_mid_to_low_ns"] == pytest.approx(
        expected_range_settle(second, TAU), rel=0.01)
    assert not {"range_settle_low_to_high_ns", "range_settle_ns"} & set(figures)


def test_slow_dump_does_not_settle():
    with pytest.raises(ToolError, match="high to mid range change.*not settled"):
        measure(*bench(dump_tau=1e-6), PLAN)


def test_short_table_fails():
    time, out, dump = bench()
    keep = time < schedule.stop_time(PLAN) - 1e-6
    with pytest.raises(ToolError, match="table ends"):
        measure(time[keep], out[keep], dump[keep], PLAN)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command(tmp_path):
    path = tmp_path / "function.txt"
    with open(path, "w") as handle:
        handle.write("time v(out) v(dump)\n")
        for row in zip(*bench({(64, schedule.LOW): 0.4})):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    result = subprocess.run([sys.executable, "-m", "tools.function", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["worst_error_lsb"] == pytest.approx(0.4, abs=0.005)
    assert figures["worst_error_code"] == 64
    assert figures["worst_error_range"] == schedule.LOW
    assert set(figures) == {"worst_error_lsb", "worst_error_code", "worst_error_range",
                            "lsb_high_mv", "lsb_mid_mv", "lsb_low_mv",
                            "range_settle_high_to_mid_ns", "range_settle_mid_to_low_ns",
                            "fall_error_high_lsb", "fall_error_mid_lsb", "fall_error_low_lsb"}
