# ============================================================================
# tests/test_range_change.py  range settling of the core in both directions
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
HIGH, LOW  = schedule.HIGH, schedule.LOW
# off the nominal 400 mV and 100 mV, as the full scale is at ss_cold and ff_hot
FULL_SCALE = {HIGH: 0.44, LOW: 0.11}
OUT_OFFSET = 2e-3
DUMP_BASE  = 50e-3
TAU        = 8e-9
TIME       = np.arange(0.0, schedule.stop_time(PLAN) + 0.05e-9, 0.1e-9)


def bench(tau_down=100e-9, tau_up=130e-9, out_scale=1.0):
    """v(out) and v(dump). dump moves with tau_down and tau_up at the two range changes."""
    out, dump, taus = [], [], []
    for period, (code, range_bit) in enumerate(PLAN):
        lsb = FULL_SCALE[range_bit] / 255
        out.append(OUT_OFFSET + code * lsb * out_scale)
        dump.append(DUMP_BASE + (255 - code) * lsb)
        taus.append({CHANGES[0]: tau_down, CHANGES[1]: tau_up}.get(period, TAU))
    return TIME, staircase(TIME, out, TAU), staircase(TIME, dump, taus)


def expected_ns(old, new, tau, out_scale=1.0):
    band = 0.5 * FULL_SCALE[new] * out_scale / 255
    return tau * math.log(abs(FULL_SCALE[new] - FULL_SCALE[old]) / band) * 1e9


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

def test_schedule_changes_both_ways():
    assert [PLAN[change][1] for change in CHANGES] == [LOW, HIGH]
    assert CHANGES[1] - CHANGES[0] > schedule.HOLD_PERIODS
    assert len(PLAN) - CHANGES[1] == schedule.HOLD_PERIODS


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_both_directions():
    figures = measure(*bench(100e-9, 130e-9), PLAN)
    assert figures["range_settle_high_to_low_ns"] == pytest.approx(
        expected_ns(HIGH, LOW, 100e-9), rel=1e-3)
    assert figures["range_settle_low_to_high_ns"] == pytest.approx(
        expected_ns(LOW, HIGH, 130e-9), rel=1e-3)


@pytest.mark.parametrize("tau_down, tau_up", [(100e-9, 130e-9), (130e-9, 100e-9)])
def test_slower_direction_wins(tau_down, tau_up):
    figures = measure(*bench(tau_down, tau_up), PLAN)
    down = expected_ns(HIGH, LOW, tau_down)
    up = expected_ns(LOW, HIGH, tau_up)
    assert figures["range_settle_high_to_low_ns"] == pytest.approx(down, rel=1e-3)
    assert figures["range_settle_low_to_high_ns"] == pytest.approx(up, rel=1e-3)
    assert figures["range_settle_ns"] == pytest.approx(max(down, up), rel=1e-3)


def test_doubled_tau_reads_double():
    single = measure(*bench(60e-9, 60e-9), PLAN)
    double = measure(*bench(120e-9, 120e-9), PLAN)
    for name in ("range_settle_high_to_low_ns", "range_settle_low_to_high_ns"):
        assert double[name] / single[name] == pytest.approx(2.0, rel=1e-3)


def test_band_from_measured_lsb():
    figures = measure(*bench(), PLAN)
    assert figures["lsb_high_mv"] == pytest.approx(440 / 255, rel=1e-3)
    assert figures["lsb_low_mv"] == pytest.approx(110 / 255, rel=1e-3)

    # twice the swing on out doubles the band and shortens both by tau ln 2
    wide = measure(*bench(out_scale=2.0), PLAN)
    assert wide["lsb_high_mv"] == pytest.approx(880 / 255, rel=1e-3)
    assert wide["range_settle_high_to_low_ns"] == pytest.approx(
        expected_ns(HIGH, LOW, 100e-9, 2.0), rel=1e-3)
    assert wide["range_settle_low_to_high_ns"] == pytest.approx(
        expected_ns(LOW, HIGH, 130e-9, 2.0), rel=1e-3)
    assert (figures["range_settle_low_to_high_ns"] - wide["range_settle_low_to_high_ns"]
            == pytest.approx(130 * math.log(2), rel=1e-3))


def test_unsettled_change_fails():
    with pytest.raises(ToolError, match="low to high range change.*not settled"):
        measure(*bench(tau_up=1e-6), PLAN)


def test_one_direction_fails():
    plan = PLAN[:CHANGES[1]]
    time, out, dump = bench()
    with pytest.raises(ToolError, match="no range_settle_low_to_high_ns"):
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
    result = command(write_table(tmp_path / "range_change.txt", *bench(130e-9, 100e-9)))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"range_settle_high_to_low_ns", "range_settle_low_to_high_ns",
                            "range_settle_ns", "lsb_high_mv", "lsb_low_mv"}
    assert figures["range_settle_ns"] == pytest.approx(expected_ns(HIGH, LOW, 130e-9), rel=1e-3)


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
