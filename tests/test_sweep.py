# ============================================================================
# tests/test_sweep.py     static code sweep and operating-point log
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import oplog, sweep
from tools.table import ToolError

ROOT = Path(__file__).resolve().parents[1]


def staircase(path, lsb_high, lsb_low, error=None, tail_ns=0.0, ranges=sweep.RANGES,
              lsb_mid=None, with_ends=True):
    """Settled levels in every slot, with an optional {(range, code): LSB} error,
    and the full-scale ends of a sweep that has them."""
    error = error or {}
    lsbs = {sweep.HIGH: lsb_high, sweep.MID: lsb_mid or lsb_low, sweep.LOW: lsb_low}
    slots = [(sweep.slot_start(index, code), sweep.CODE_NS, bit, code)
             for index, bit in enumerate(ranges) for code in range(sweep.CODES)]
    if with_ends:
        slots += [(start, hold, bit, code) for bit, code, start, hold in sweep.end_points(ranges)]
    rows = []
    for start, hold, bit, code in slots:
        level = (code + error.get((bit, code), 0.0)) * lsbs[bit]
        for offset in (0.6, hold - 0.2):
            rows.append(((start + offset) * 1e-9, level))
    rows.sort()
    stop = sweep.stop_time(ranges) + tail_ns * 1e-9
    rows.append((stop, rows[-1][1]))
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for time, level in rows:
            handle.write(f"{time:.16e} {level:.16e}\n")
    return path


def test_stimulus_holds_every_code(tmp_path):
    text = sweep.render()
    assert text.count("pwl(") == 36
    assert "range_q" not in text
    assert sweep.level("d_t16", 127) == 0 and sweep.level("d_t16", 128) == 1
    assert [sweep.level(node, 5) for node in ("d_b2", "d_b1", "d_b0")] == [1, 0, 1]


def test_order_holds_every_code_once_and_moves_one_driver():
    assert sorted(sweep.ORDER) == list(range(sweep.CODES))
    assert sweep.ORDER[0] == 0
    drivers = [*sweep.THERMOMETER, *sweep.BINARY]
    for before, after in zip(sweep.ORDER, sweep.ORDER[1:]):
        moved = [node for node in drivers
                 if sweep.level(node, before) != sweep.level(node, after)]
        assert len(moved) == 1, (before, after, moved)


def test_slots_follow_the_order():
    starts = [sweep.slot_start(0, code) for code in sweep.ORDER]
    assert starts == [position * sweep.CODE_NS for position in range(sweep.CODES)]
    assert sweep.slot_start(1, 0) == sweep.CODES * sweep.CODE_NS + sweep.RANGE_NS


def test_step_error_reads_its_dnl(tmp_path):
    path = staircase(tmp_path / "sweep.txt", 0.4 / 255, 0.1 / 255, {(1, 100): 0.3})
    figures = sweep.measure(path)
    assert figures["dnl_high_lsb"] == pytest.approx(0.3, rel=0.02)
    assert figures["dnl_high_code"] == 100
    assert figures["dnl_low_lsb"] < 1e-6
    assert figures["fs_ratio"] == pytest.approx(4.0, rel=1e-6)


def test_low_range_error_lands_on_low(tmp_path):
    path = staircase(tmp_path / "sweep.txt", 0.4 / 255, 0.1 / 255, {(0, 40): -0.6})
    figures = sweep.measure(path)
    assert figures["inl_low_lsb"] == pytest.approx(0.6, rel=0.02)
    assert figures["inl_low_code"] == 40
    assert figures["inl_high_lsb"] < 1e-6


@pytest.mark.parametrize("alone, bit, other", [("high", 1, "low"), ("low", 0, "high")])
@pytest.mark.parametrize("first, second, worst", [(0.3, -0.45, 200), (-0.45, 0.3, 100)])
def test_one_range_alone(tmp_path, alone, bit, other, first, second, worst):
    ranges = sweep.SWEEPS[alone]
    # steps in the level from codes 100 and 200 on, each a DNL at one code
    error = {(bit, code): (first if code >= 100 else 0.0) + (second if code >= 200 else 0.0)
             for code in range(sweep.CODES)}
    path = staircase(tmp_path / "sweep.txt", 0.4 / 255, 0.1 / 255, error, ranges=ranges)
    figures = sweep.measure(path, alone)
    assert figures[f"dnl_{alone}_lsb"] == pytest.approx(0.45, rel=0.02)
    assert figures[f"dnl_{alone}_code"] == worst
    lsb = (0.4 if bit else 0.1) / 255
    assert figures[f"fs_{alone}_v"] == pytest.approx((255 + first + second) * lsb, rel=1e-6)
    assert not any(other in name for name in figures)
    assert "fs_ratio" not in figures


def test_one_range_alone_is_half_the_run():
    assert sweep.stop_time(sweep.SWEEPS["high"]) == pytest.approx(sweep.CODES * sweep.CODE_NS * 1e-9)
    text = sweep.render("low", "stimulus_mismatch_low.spice")
    assert "--range low" in text.splitlines()[0]
    assert f".param t_stop = {sweep.CODES * sweep.CODE_NS * 1e-9:.9g}" in text
    assert "ven_mid_src en_mid_src 0 pwl(\n+ 0 {vddd}\n+ )" in text
    assert "ven_low_src en_low_src 0 pwl(\n+ 0 {vddd}\n+ )" in text


@pytest.mark.parametrize("range_value, mid, low", [(1, 0, 0), (2, 1, 0), (0, 1, 1)])
def test_enables_of_each_range(range_value, mid, low):
    assert sweep.enable("en_mid", range_value) == mid
    assert sweep.enable("en_low", range_value) == low


def test_mid_sweep_reads_both_ratios(tmp_path):
    lsbs = {1: 0.4 / 255, 2: 0.19 / 255, 0: 0.1 / 255}
    # a step in the level from code 60 on
    error = {(2, code): 0.35 for code in range(60, 256)}
    path = staircase(tmp_path / "sweep.txt", lsbs[1], lsbs[0], error, ranges=(2,), lsb_mid=lsbs[2])
    figures = sweep.measure(path, "mid")
    assert figures["dnl_mid_lsb"] == pytest.approx(0.35, rel=0.02)
    assert figures["dnl_mid_code"] == 60
    fs_mid = 255.35 * lsbs[2]
    assert figures["ratio_high_mid"] == pytest.approx(0.4 / fs_mid, rel=1e-6)
    assert figures["ratio_mid_low"] == pytest.approx(fs_mid / 0.1, rel=1e-6)
    assert "dnl_high_lsb" not in figures and "dnl_low_lsb" not in figures


def test_mid_sweep_with_swapped_ends_reads_swapped_ratios(tmp_path):
    lsbs = {1: 0.1 / 255, 2: 0.2 / 255, 0: 0.4 / 255}
    path = staircase(tmp_path / "sweep.txt", lsbs[1], lsbs[0], ranges=(2,), lsb_mid=lsbs[2])
    figures = sweep.measure(path, "mid")
    assert figures["ratio_high_mid"] == pytest.approx(0.5, rel=1e-6)
    assert figures["ratio_mid_low"] == pytest.approx(0.5, rel=1e-6)


def test_mid_sweep_without_its_ends_fails(tmp_path):
    path = staircase(tmp_path / "sweep.txt", 0.4 / 255, 0.1 / 255, ranges=(2,), lsb_mid=0.2 / 255,
                     with_ends=False)
    with pytest.raises(ToolError):
        sweep.measure(path, "mid")


def test_both_ranges_read_as_one_range_fail(tmp_path):
    path = staircase(tmp_path / "sweep.txt", 0.4 / 255, 0.1 / 255, ranges=sweep.SWEEPS["high"])
    with pytest.raises(ToolError):
        sweep.measure(path, "both")


def test_short_run_fails(tmp_path):
    path = staircase(tmp_path / "sweep.txt", 0.4 / 255, 0.1 / 255, tail_ns=-60)
    with pytest.raises(ToolError):
        sweep.measure(path)


def test_garbled_run_fails_on_command_line(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time v(out)\n0 0\n1e-9 x\n")
    done = subprocess.run([sys.executable, "-m", "tools.sweep", "measure", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def test_converged_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Initial Transient Solution\nNo. of Data Rows : 120\n")
    oplog.check(log)


@pytest.mark.parametrize("line", ["Note: Transient op started", "Trying transient op"])
def test_fallback_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"{line}\nInitial Transient Solution\nNo. of Data Rows : 120\n")
    with pytest.raises(ToolError):
        oplog.check(log)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(ToolError):
        oplog.check(tmp_path / "absent.log")
    empty = tmp_path / "run.log"
    empty.write_text("")
    with pytest.raises(ToolError):
        oplog.check(empty)
