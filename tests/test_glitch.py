# ============================================================================
# tests/test_glitch.py    glitch area against the scaled reference step
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import schedule
from tools.cli import parse_figures
from tools.glitch import measure
from tools.table import ToolError

from waves import staircase

ROOT      = Path(__file__).resolve().parents[1]
PLAN      = schedule.get("glitch")
LSB       = 0.4 / 255
TAU       = 5e-9
UP_EDGE   = 950e-9
DOWN_EDGE = 1250e-9
SIGMA     = 2e-9
AMPLITUDE = 1e-3
PULSE_PVS = AMPLITUDE * SIGMA * math.sqrt(2 * math.pi) * 1e12

# random time points on a 1 ps grid, so the measured and shifted reference
# grids rarely line up and the 8-digit table still has an increasing scale
_random = np.random.default_rng(20)
TIME = np.unique(np.round(np.concatenate((
    [0.0, schedule.stop_time(PLAN)],
    _random.uniform(0.0, schedule.stop_time(PLAN), 120000))) * 1e12)) * 1e-12


def clean(step_errors=None):
    """Output of the glitch schedule, with extra LSB on chosen codes."""
    step_errors = step_errors or {}
    return staircase(TIME, [1e-3 + (code + step_errors.get(code, 0.0)) * LSB for code, _ in PLAN], TAU)


def pulse(edge, scale=1.0):
    return scale * AMPLITUDE * np.exp(-0.5 * ((TIME - edge - 10e-9) / SIGMA) ** 2)


def test_schedule_edges():
    assert UP_EDGE == pytest.approx(schedule.update_time(8))
    assert PLAN[7][0] == 127 and PLAN[8][0] == 128
    assert DOWN_EDGE == pytest.approx(schedule.update_time(11))
    assert PLAN[10][0] == 128 and PLAN[11][0] == 127


def test_clean_step_reads_nothing():
    figures = measure(TIME, clean(), PLAN)
    assert abs(figures["area_up_pvs"]) < 0.1
    assert abs(figures["area_down_pvs"]) < 0.1
    assert figures["area_pvs"] < 0.1


def test_scaled_copy_with_a_wide_code_step_reads_nothing():
    figures = measure(TIME, clean({128: 0.4}), PLAN)
    assert figures["area_pvs"] < 0.1


def test_pulse_reads_its_area():
    figures = measure(TIME, clean() + pulse(UP_EDGE), PLAN)
    assert figures["area_up_pvs"] == pytest.approx(PULSE_PVS, rel=0.05)
    assert abs(figures["area_down_pvs"]) < 0.1
    assert figures["area_pvs"] == pytest.approx(PULSE_PVS, rel=0.05)


def test_doubled_pulse_reads_double():
    single = measure(TIME, clean() + pulse(UP_EDGE), PLAN)["area_up_pvs"]
    double = measure(TIME, clean() + pulse(UP_EDGE, 2.0), PLAN)["area_up_pvs"]
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_reversed_order_reads_the_same():
    forward = measure(TIME, clean() + pulse(UP_EDGE), PLAN)
    reverse = measure(TIME, clean() + pulse(DOWN_EDGE), PLAN)
    assert reverse["area_down_pvs"] == pytest.approx(PULSE_PVS, rel=0.05)
    assert abs(reverse["area_up_pvs"]) < 0.1
    assert reverse["area_pvs"] == pytest.approx(forward["area_pvs"], rel=0.01)


def test_negative_pulse_keeps_its_sign():
    figures = measure(TIME, clean() + pulse(DOWN_EDGE, -1.0), PLAN)
    assert figures["area_down_pvs"] == pytest.approx(-PULSE_PVS, rel=0.05)
    assert figures["area_pvs"] == pytest.approx(PULSE_PVS, rel=0.05)


def test_short_table_fails():
    keep = TIME < 1300e-9
    with pytest.raises(ToolError, match="table ends"):
        measure(TIME[keep], clean()[keep], PLAN)


def test_flat_reference_fails():
    with pytest.raises(ToolError, match="no reference step"):
        measure(TIME, np.zeros_like(TIME), PLAN)


def test_command(tmp_path):
    path = tmp_path / "glitch.txt"
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for row in zip(TIME, clean() + pulse(UP_EDGE)):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    result = subprocess.run([sys.executable, "-m", "tools.glitch", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"area_up_pvs", "area_down_pvs", "area_pvs"}
    assert figures["area_up_pvs"] == pytest.approx(PULSE_PVS, rel=0.05)
