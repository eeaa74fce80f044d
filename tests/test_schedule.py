# ============================================================================
# tests/test_schedule.py  schedules and the generated PWL stimulus
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import schedule, stimulus, sweep
from tools.table import read_table

ROOT = Path(__file__).resolve().parents[1]
VDDD = 1.2


def ns(time):
    return round(time * 1e9, 6)


# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------

def test_period_timing():
    assert [ns(schedule.apply_time(3)), ns(schedule.rise_time(3)),
            ns(schedule.register_time(3)), ns(schedule.update_time(3))] == [375, 400, 400.3, 450]


def test_function_schedule():
    plan = schedule.get("function")
    levels = [0, 255, 1, 2, 4, 8, 16, 32, 64, 128, 127, 170, 85]
    assert plan[:14] == [(code, 1) for code in [0] + levels]
    assert plan[14:30] == [(0, 2)] * 16
    assert plan[30:43] == [(code, 2) for code in levels]
    assert plan[43:59] == [(0, 0)] * 16
    assert plan[59:] == [(code, 0) for code in levels]
    assert schedule.range_changes(plan) == [14, 43]
    assert ns(schedule.stop_time(plan)) == 7350


def test_range_change_schedule():
    plan = schedule.get("range_change")
    assert plan[:3] == [(0, 1), (255, 1), (0, 1)]
    assert plan[3:19] == [(0, 2)] * 16
    assert plan[19:22] == [(0, 2), (255, 2), (0, 2)]
    assert plan[22:38] == [(0, 0)] * 16
    assert plan[38:41] == [(0, 0), (255, 0), (0, 0)]
    assert plan[41:57] == [(0, 1)] * 16
    assert plan[57:73] == [(0, 0)] * 16
    assert plan[73:89] == [(0, 2)] * 16
    assert plan[89:] == [(0, 1)] * 16
    assert schedule.range_changes(plan) == [3, 22, 41, 57, 73, 89]
    assert ns(schedule.stop_time(plan)) == 10650


@pytest.mark.parametrize("name, edge, stop", [("step", 450, 950), ("step_late", 1450, 1950)])
def test_step_schedules(name, edge, stop):
    plan = schedule.get(name)
    first = [code for code, _ in plan].index(255)
    assert ns(schedule.update_time(first)) == edge
    assert plan[first:] == [(255, 1)] * 5
    assert set(plan[:first]) == {(0, 1)}
    assert ns(schedule.stop_time(plan)) == stop


def test_glitch_schedule():
    plan = schedule.get("glitch")
    assert [code for code, _ in plan] == [0] * 2 + [255] * 3 + [127] * 3 + [128] * 3 + [127] * 3
    assert {range_bit for _, range_bit in plan} == {1}
    assert ns(schedule.stop_time(plan)) == 1550


def test_schedule_command():
    result = subprocess.run([sys.executable, "-m", "tools.schedule", "step"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if not line.startswith("#")]
    assert rows[3] == ["3", "450", "255", "1"]
    assert len(rows) == 8

    result = subprocess.run([sys.executable, "-m", "tools.schedule", "nokit"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown schedule" in result.stderr


# ----------------------------------------------------------------------------
# Stimulus text
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(schedule.SCHEDULES))
def test_stimulus_text(name):
    text = stimulus.render(name)
    first = text.splitlines()[0]
    assert f"python3 -m tools.stimulus {name}" in first
    assert "Do not edit" in first
    nodes = stimulus.nodes(name)
    assert len(nodes) == (37 if name in schedule.CORE_ONLY else 12)
    for node in nodes:
        assert f"\nv{node}_src {node}_src 0 pwl(\n" in text
        assert f"\nr{node}_src {node}_src {node} 200\n" in text
    assert text.count(" pwl(\n") == len(nodes)
    stop = schedule.stop_time(schedule.get(name))
    assert f".param t_stop         = {stop:.9g}\n" in text


def test_stimulus_all(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tools.stimulus", "--all", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(f"stimulus_{name}.spice" for name in schedule.SCHEDULES)
    for name in schedule.SCHEDULES:
        assert (tmp_path / f"stimulus_{name}.spice").read_text() == stimulus.render(name)


def test_stimulus_bad_arguments(tmp_path):
    for arguments in (["nokit", tmp_path / "x.spice"], ["step"],
                      ["--all", tmp_path / "missing"]):
        result = subprocess.run([sys.executable, "-m", "tools.stimulus", *map(str, arguments)],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode != 0
    assert not (tmp_path / "x.spice").exists()


# ----------------------------------------------------------------------------
# Stimulus in ngspice
# ----------------------------------------------------------------------------

def crossings(time, volts, rising):
    high = volts > VDDD / 2
    index = np.flatnonzero(high[1:] != high[:-1])
    index = index[high[index + 1] == rising]
    fraction = (VDDD / 2 - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@pytest.mark.parametrize("name", list(schedule.SCHEDULES))
def test_stimulus_in_ngspice(name, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    names = stimulus.nodes(name)
    include = tmp_path / f"stimulus_{name}.spice"
    stimulus.write(name, include)
    table_path = tmp_path / "nodes.txt"
    # wrdata prints 8 digits by default, which can merge the last two time
    # points into a repeated row; the deck asks for 17 to keep the scale increasing
    (tmp_path / "deck.spice").write_text(
        f"stimulus check for the {name} schedule\n"
        f".param vddd={VDDD}\n"
        f".include {include}\n"
        ".tran 0.1n {t_stop}\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "set numdgt=16\n"
        "run\n"
        f"wrdata {table_path} " + " ".join(f"v({node})" for node in names) + "\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()

    plan = schedule.get(name)
    table = read_table(table_path, columns=1 + len(names))
    time = table.column(0)
    nodes = {node: table.column(index + 1) for index, node in enumerate(names)}
    assert time[-1] == pytest.approx(schedule.stop_time(plan), abs=1e-12)

    # clock and reset edges at their 50 % points
    rises = crossings(time, nodes["clk"], True)
    falls = crossings(time, nodes["clk"], False)
    assert rises == pytest.approx([schedule.rise_time(k) for k in range(len(rises))], abs=1e-12)
    assert falls == pytest.approx([schedule.update_time(k) for k in range(len(falls))], abs=1e-12)
    assert len(rises) == len(plan) + 1 and len(falls) == len(plan)
    if name in schedule.CORE_ONLY:
        check_decoder_outputs(time, nodes, plan)
    else:
        check_pins(time, nodes, plan)


def check_pins(time, nodes, plan):
    assert crossings(time, nodes["rst_n"], True) == pytest.approx([50e-9], abs=1e-12)
    assert len(crossings(time, nodes["rst_n"], False)) == 0

    # code and range seen by every sampling edge
    at = [schedule.rise_time(k) - 1e-9 for k in range(len(plan))]
    bits = {node: np.interp(at, time, volts) > VDDD / 2 for node, volts in nodes.items()}
    for period, (code, range_value) in enumerate(plan):
        seen = sum(int(bits[f"code{bit}"][period]) << bit for bit in range(8))
        pins = 2 * int(bits["range1"][period]) + int(bits["range0"][period])
        assert (seen, pins) == (code, range_value), period

    # data moves only at apply times
    check_edges(time, nodes, stimulus.RANGE_NODES + stimulus.CODE_NODES,
                [schedule.apply_time(k) for k in range(1, len(plan))])


def check_decoder_outputs(time, nodes, plan):
    # thermometer, binary and range seen by every update edge
    at = [schedule.update_time(k) - 1e-9 for k in range(len(plan))]
    bits = {node: np.interp(at, time, volts) > VDDD / 2 for node, volts in nodes.items()}
    enables = {1: (0, 0), 2: (1, 0), 0: (1, 1)}
    for period, (code, range_value) in enumerate(plan):
        thermometer = [bool(bits[f"d_t{k}"][period]) for k in range(1, 32)]
        assert thermometer == [k <= code >> 3 for k in range(1, 32)], period
        binary = 4 * bits["d_b2"][period] + 2 * bits["d_b1"][period] + bits["d_b0"][period]
        assert binary == code & 7, period
        seen = (int(bits["en_mid"][period]), int(bits["en_low"][period]))
        assert seen == enables[range_value], period

    # outputs move only one register delay after a rising edge
    check_edges(time, nodes, sweep.ENABLES + stimulus.DRIVER_NODES,
                [schedule.rise_time(k) + 0.3e-9 for k in range(1, len(plan))])


def check_edges(time, nodes, data, moves):
    for node in data:
        for edge in np.concatenate((crossings(time, nodes[node], True),
                                    crossings(time, nodes[node], False))):
            assert min(abs(edge - move) for move in moves) < 1e-12, (node, edge)
