# ============================================================================
# tests/test_headroom.py  full-scale current droop
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.cli import parse_figures
from tools.headroom import measure
from tools.table import ToolError

ROOT      = Path(__file__).resolve().parents[1]
LSB_AMPS  = 7.8e-7
LOAD_OHMS = 2000
VOLTS     = np.linspace(0.0, 0.5, 51)


def sweeps(droop_lsb=0.0, sign=-1.0):
    """Currents into the forcing source at code 0 and 255, with the load in both."""
    load = VOLTS / LOAD_OHMS
    array = LSB_AMPS * (255 - droop_lsb * (VOLTS / 0.5) ** 3)
    return load, load + sign * array


def run_headroom(path, *arguments):
    return subprocess.run([sys.executable, "-m", "tools.headroom", str(path), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def write_sweeps(path, volts, current_zero, current_full):
    with open(path, "w") as handle:
        handle.write("v(v-force) i(vforce_0) i(vforce_255)\n")
        for row in zip(volts, current_zero, current_full):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return path


def test_equal_columns_read_zero(tmp_path):
    load, _ = sweeps()
    path = write_sweeps(tmp_path / "flat.txt", VOLTS, load, load)
    result = run_headroom(path, "--lsb-amps", "7.8e-7")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["droop_lsb"] == pytest.approx(0.0, abs=0.01)


def test_equal_columns_need_an_lsb(tmp_path):
    load, _ = sweeps()
    path = write_sweeps(tmp_path / "flat.txt", VOLTS, load, load)
    result = run_headroom(path)
    assert result.returncode != 0
    assert "--lsb-amps" in result.stderr


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_known_droop(sign):
    figures = measure(VOLTS, *sweeps(2.0, sign))
    assert figures["droop_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert figures["array_ua_0v"] == pytest.approx(255 * LSB_AMPS * 1e6)
    assert figures["array_ua_max_v"] == pytest.approx(253 * LSB_AMPS * 1e6)


def test_droop_scales_with_given_lsb():
    assert measure(VOLTS, *sweeps(2.0), lsb_amps=2 * LSB_AMPS)["droop_lsb"] == pytest.approx(1.0)
    assert measure(VOLTS, *sweeps(4.0))["droop_lsb"] == pytest.approx(4.0)


def test_droop_takes_the_lowest_point():
    load, full = sweeps()
    dip = LSB_AMPS * 3 * np.exp(-((VOLTS - 0.3) / 0.02) ** 2)
    assert measure(VOLTS, load, full + dip)["droop_lsb"] == pytest.approx(3.0, abs=1e-6)


def test_command_prints_figures(tmp_path):
    path = write_sweeps(tmp_path / "droop.txt", VOLTS, *sweeps(2.0))
    result = run_headroom(path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"droop_lsb", "array_ua_0v", "array_ua_max_v"}
    assert figures["droop_lsb"] == pytest.approx(2.0, abs=1e-4)


def test_short_sweep_fails():
    keep = VOLTS <= 0.3
    load, full = sweeps(2.0)
    with pytest.raises(ToolError, match="0 to 0.5 V needed"):
        measure(VOLTS[keep], load[keep], full[keep])
