# ============================================================================
# tests/test_power_up.py  power-up schedule and settled levels
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import power_up
from tools.cli import parse_figures
from tools.table import ToolError

ROOT   = Path(__file__).resolve().parents[1]
TAU    = 14e-9
LEVELS = {"high_0": 0.0, "high_255": 0.4, "high_128": 0.2008,
          "low_0": 0.0, "low_255": 0.1, "low_128": 0.0502}


def staircase(tau=TAU, spacing=0.1e-9, stop=None):
    """Each step's level reached with one pole from its update edge."""
    steps = power_up.windows()
    stop = steps[-1][4] if stop is None else stop
    time = np.arange(power_up.RAMP, stop + spacing / 2, spacing)
    volts = np.zeros_like(time)
    previous = 0.0
    for name, _, _, edge, _ in steps:
        after = time > edge
        volts[after] += (LEVELS[name] - previous) * (1 - np.exp(-(time[after] - edge) / tau))
        previous = LEVELS[name]
    return time, volts


def write_wave(path, time, volts):
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for row in zip(time, volts):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def pwl_points(text, node):
    """(time in ns, level text) of one PWL source of the stimulus."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"v{node}_src "))
    tokens = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        tokens += line.removeprefix("+").split()
    return [(float(time.removesuffix("n")), level) for time, level in zip(tokens[::2], tokens[1::2])]


# ----------------------------------------------------------------------------
# Schedule and stimulus
# ----------------------------------------------------------------------------

def test_six_steps_in_order():
    names = [name for name, *_ in power_up.windows()]
    assert names == ["high_0", "high_255", "high_128", "low_0", "low_255", "low_128"]


def test_first_update_after_reset_release():
    first_edge = power_up.windows()[0][3]
    assert power_up.RAMP < power_up.RESET_RELEASE < first_edge


def test_range_change_held_1_5_us():
    low_0 = dict((name, (edge, stop)) for name, _, _, edge, stop in power_up.windows())["low_0"]
    assert low_0[1] - low_0[0] >= 1.5e-6


@pytest.mark.parametrize("node", ["clk", "rst_n", "range0"] + power_up.CODE_NODES)
def test_pwl_times_rise(node):
    times = [time for time, _ in pwl_points(power_up.render(), node)]
    assert len(times) >= 2
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_range_high_follows_the_ramp():
    points = pwl_points(power_up.render(), "range0")
    assert points[:2] == [(0.0, "0"), (power_up.RAMP * 1e9, "{vddd}")]
    assert {level for _, level in pwl_points(power_up.render(), "range1")} == {"0"}


def test_clock_scaled_during_ramp():
    text = power_up.render()
    assert f"100.25n {{vddd*{100.25e-9 / power_up.RAMP:.6f}}}" in text


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def test_levels_and_times():
    figures = power_up.measure(*staircase())
    for name, level in LEVELS.items():
        assert figures[f"{name}_v"] == pytest.approx(level, abs=1e-6)
    assert figures["lsb_high_mv"] == pytest.approx(400 / 255, rel=1e-4)
    assert figures["high_255_ns"] == pytest.approx(14 * math.log(510), rel=0.01)
    assert figures["low_255_ns"] == pytest.approx(14 * math.log(510), rel=0.01)
    assert figures["high_0_ns"] == 0.0


def test_command_line(tmp_path):
    path = write_wave(tmp_path / "power_up.txt", *staircase())
    result = subprocess.run([sys.executable, "-m", "tools.power_up", "measure", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert len(figures) == 14
    assert figures["low_128_v"] == pytest.approx(0.0502, abs=1e-6)


def test_unsettled_step_fails():
    with pytest.raises(ToolError, match="not settled"):
        power_up.measure(*staircase(tau=300e-9))


def test_short_table_fails():
    with pytest.raises(ToolError, match="table ends"):
        power_up.measure(*staircase(stop=power_up.windows()[-1][3] + 100e-9))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "power_up.txt"
    path.write_text("time v(out)\n1e-05 0.0\n1.1e-05 nan\n")
    result = subprocess.run([sys.executable, "-m", "tools.power_up", "measure", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
