# ============================================================================
# tests/test_settling.py  settling time of a single-pole step
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.cli import parse_figures
from tools.settling import settling_time
from tools.table import ToolError

ROOT = Path(__file__).resolve().parents[1]
EDGE = 450e-9
STOP = 950e-9
TAU  = 14e-9
STEP = 0.4


def single_pole(tau=TAU, stop=STOP, amplitude=STEP, spacing=0.05e-9):
    time = np.arange(0.0, stop + spacing / 2, spacing)
    rise = 1 - np.exp(-np.clip(time - EDGE, 0, None) / tau)
    return time, 0.01 + amplitude * rise


def write_wave(path, time, volts):
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for row in zip(time, volts):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return path


def test_single_pole():
    figures = settling_time(*single_pole(), EDGE)
    assert figures["settle_ns"] == pytest.approx(14 * math.log(510), rel=0.01)
    assert figures["step_v"] == pytest.approx(STEP, rel=1e-6)


def test_falling_step():
    figures = settling_time(*single_pole(amplitude=-STEP), EDGE)
    assert figures["settle_ns"] == pytest.approx(14 * math.log(510), rel=0.01)


def test_doubled_tau_reads_double():
    single = settling_time(*single_pole(), EDGE)["settle_ns"]
    double = settling_time(*single_pole(tau=2 * TAU), EDGE)["settle_ns"]
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_tolerance_and_steps():
    time, volts = single_pole()
    assert settling_time(time, volts, EDGE, 1.0)["settle_ns"] == pytest.approx(
        14 * math.log(255), rel=0.01)
    assert settling_time(time, volts, EDGE, 0.5, 127)["settle_ns"] == pytest.approx(
        14 * math.log(254), rel=0.01)


def test_late_excursion_moves_it():
    time, volts = single_pole()
    bump = (time >= EDGE + 140e-9) & (time <= EDGE + 150e-9)
    volts[bump] += 5 * STEP / 255
    assert settling_time(time, volts, EDGE)["settle_ns"] == pytest.approx(150.0, abs=0.1)


def test_band_exit_between_coarse_points():
    # linear ramp over 120 ns sampled every 30 ns; the 0.3 band is left at 0.7
    time = np.arange(0.0, 601e-9, 30e-9)
    volts = np.clip((time - 390e-9) / 120e-9, 0.0, 1.0)
    figures = settling_time(time, volts, 390e-9, tolerance_lsb=0.3, steps=1)
    assert figures["settle_ns"] == pytest.approx(84.0, abs=1e-6)


def test_short_table_fails():
    with pytest.raises(ToolError, match="at least 50 ns needed"):
        settling_time(*single_pole(stop=EDGE + 40e-9), EDGE)


def test_unsettled_end_fails():
    time, volts = single_pole()
    volts[time > STOP - 1e-9] += 10 * STEP / 255
    with pytest.raises(ToolError, match="not settled"):
        settling_time(time, volts, EDGE)


def test_command(tmp_path):
    path = write_wave(tmp_path / "step.txt", *single_pole())
    result = subprocess.run([sys.executable, "-m", "tools.settling", str(path),
                             "--edge-ns", "450"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["settle_ns"] == pytest.approx(14 * math.log(510), rel=0.01)

    result = subprocess.run([sys.executable, "-m", "tools.settling", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "--edge-ns" in result.stderr
