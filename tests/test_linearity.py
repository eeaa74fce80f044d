# ============================================================================
# tests/test_linearity.py DNL, INL and full-scale figures
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.cli import parse_figures
from tools.linearity import measure
from tools.table import ToolError

ROOT     = Path(__file__).resolve().parents[1]
LSB_HIGH = 0.4 / 255
LSB_LOW  = 0.1 / 255
OFFSET   = 2e-3


def ramp(lsb, steps=None):
    """Ideal ramp with DNL step errors {code: LSB} added at their codes."""
    volts = OFFSET + np.arange(256) * lsb
    for code, error in (steps or {}).items():
        volts[code:] += error * lsb
    return volts


def expected_dnl(steps, code):
    # endpoint LSB grows by the sum of the step errors
    return (1 + steps[code]) / (1 + sum(steps.values()) / 255) - 1


def write_sweep(path, volts):
    with open(path, "w") as handle:
        handle.write("v(v-sweep) v(xdut.out)\n")
        for code, value in enumerate(volts):
            handle.write(f"{code:.8e} {value:.8e}\n")
    return path


def run_linearity(high, low):
    return subprocess.run([sys.executable, "-m", "tools.linearity", str(high), str(low)],
                          cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Step errors
# ----------------------------------------------------------------------------

def test_ideal_ramps():
    figures = measure(ramp(LSB_HIGH), ramp(LSB_LOW))
    for name in ("dnl_high_lsb", "inl_high_lsb", "dnl_low_lsb", "inl_low_lsb"):
        assert figures[name] < 1e-9
    assert figures["fs_high_v"] == pytest.approx(0.4)
    assert figures["fs_low_v"] == pytest.approx(0.1)
    assert figures["fs_ratio"] == pytest.approx(4.0)


def test_step_error_reads_its_dnl():
    steps = {100: 0.3}
    figures = measure(ramp(LSB_HIGH, steps), ramp(LSB_LOW))
    assert figures["dnl_high_lsb"] == pytest.approx(expected_dnl(steps, 100), abs=1e-9)
    assert figures["dnl_high_lsb"] == pytest.approx(0.3, abs=0.002)
    assert figures["dnl_high_code"] == 100
    assert figures["inl_high_lsb"] == pytest.approx(100.3 / (1 + 0.3 / 255) - 100, abs=1e-9)
    assert figures["inl_high_code"] == 100
    assert figures["dnl_low_lsb"] < 1e-9


def test_doubled_step_error_reads_double():
    single = measure(ramp(LSB_HIGH, {100: 0.3}), ramp(LSB_LOW))["dnl_high_lsb"]
    double = measure(ramp(LSB_HIGH, {100: 0.6}), ramp(LSB_LOW))["dnl_high_lsb"]
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_negative_step_error_on_low_range():
    steps = {37: -0.3}
    figures = measure(ramp(LSB_HIGH), ramp(LSB_LOW, steps))
    assert figures["dnl_low_lsb"] == pytest.approx(abs(expected_dnl(steps, 37)), abs=1e-9)
    assert figures["dnl_low_code"] == 37
    assert figures["dnl_high_lsb"] < 1e-9


@pytest.mark.parametrize("small_code, large_code, inl_code", [(50, 200, 199), (200, 50, 50)])
def test_worst_code_in_both_orders(small_code, large_code, inl_code):
    steps = {small_code: 0.2, large_code: -0.35}
    figures = measure(ramp(LSB_HIGH, steps), ramp(LSB_LOW))
    assert figures["dnl_high_lsb"] == pytest.approx(abs(expected_dnl(steps, large_code)), abs=1e-9)
    assert figures["dnl_high_code"] == large_code

    # endpoint INL of a piecewise shifted ramp, worked out at the expected code
    scale = 1 + sum(steps.values()) / 255
    shift = sum(error for code, error in steps.items() if code <= inl_code)
    assert figures["inl_high_lsb"] == pytest.approx(abs((inl_code + shift) / scale - inl_code),
                                                    abs=1e-9)
    assert figures["inl_high_code"] == inl_code


def test_flat_range_fails():
    with pytest.raises(ToolError, match="full scale"):
        measure(ramp(LSB_HIGH), ramp(-LSB_LOW))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_prints_every_figure(tmp_path):
    high = write_sweep(tmp_path / "high.txt", ramp(LSB_HIGH, {100: 0.3}))
    low = write_sweep(tmp_path / "low.txt", ramp(LSB_LOW))
    result = run_linearity(high, low)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"dnl_high_lsb", "inl_high_lsb", "dnl_low_lsb", "inl_low_lsb",
                            "dnl_high_code", "inl_high_code", "dnl_low_code", "inl_low_code",
                            "fs_high_v", "fs_low_v", "fs_ratio"}
    assert figures["dnl_high_lsb"] == pytest.approx(0.29847, abs=1e-4)
    assert figures["dnl_high_code"] == 100
    assert figures["fs_ratio"] == pytest.approx(4.0 * (1 + 0.3 / 255), rel=1e-5)


def test_swapped_range_files_read_a_quarter(tmp_path):
    high = write_sweep(tmp_path / "high.txt", ramp(LSB_HIGH))
    low = write_sweep(tmp_path / "low.txt", ramp(LSB_LOW))
    result = run_linearity(low, high)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["fs_ratio"] == pytest.approx(0.25, rel=1e-5)
    assert "fs_ratio = 0.25\n" in result.stdout


@pytest.mark.parametrize("fault, message", [
    ("missing", "255 data rows"),
    ("repeated", "scale does not increase"),
    ("half", "holds code 100.5"),
    ("gap", "holds code 101"),
])
def test_bad_code_column_fails(tmp_path, fault, message):
    codes = np.arange(256.0)
    volts = ramp(LSB_HIGH)
    if fault == "missing":
        codes, volts = np.delete(codes, 100), np.delete(volts, 100)
    elif fault == "repeated":
        codes[101] = 100.0
    elif fault == "half":
        codes[100] = 100.5
    else:
        codes[100:] += 1
    path = tmp_path / "high.txt"
    with open(path, "w") as handle:
        handle.write("v(v-sweep) v(xdut.out)\n")
        for code, value in zip(codes, volts):
            handle.write(f"{code:.8e} {value:.8e}\n")
    low = write_sweep(tmp_path / "low.txt", ramp(LSB_LOW))

    result = run_linearity(path, low)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
