# ============================================================================
# tests/test_dcpoints.py  held levels against DC operating points
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from tools import dcpoints, sweep
from tools.table import ToolError

ROOT = Path(__file__).resolve().parents[1]

LSB = {"high": 0.4 / 255, "low": 0.1 / 255}


def write_log(path, error=None, skip=None):
    """A dc_points log on the ideal line, with an optional {(range, code): LSB} error."""
    error = error or {}
    lines = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    for name in dcpoints.RANGES:
        for code in dcpoints.CODES:
            if (name, code) == skip:
                continue
            volts = (code + error.get((name, code), 0.0)) * LSB[name]
            lines.append(f"out_{name}_{code}_v = {volts:.16e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_sweep(path):
    """Settled ideal levels in every slot of the linearity bench."""
    rows = []
    for index, bit in enumerate(sweep.RANGES):
        lsb = LSB["high" if bit else "low"]
        for code in range(sweep.CODES):
            start = sweep.slot_start(index, code) * 1e-9
            for offset in (0.6e-9, (sweep.CODE_NS - 0.2) * 1e-9):
                rows.append((start + offset, code * lsb))
    rows.sort()
    rows.append((sweep.stop_time(), rows[-1][1]))
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for time, volts in rows:
            handle.write(f"{time:.16e} {volts:.16e}\n")
    return path


def test_offset_point_reads_its_difference(tmp_path):
    log = write_log(tmp_path / "run.log", {("low", 128): 0.02, ("high", 1): -0.005})
    rows = dcpoints.compare(dcpoints.read_points(log),
                            dcpoints.held_levels(write_sweep(tmp_path / "linearity.txt")))
    difference = {(name, code): value for name, code, _, _, value in rows}
    assert len(rows) == 12
    assert difference["low", 128] == pytest.approx(-0.02, abs=1e-9)
    assert difference["high", 1] == pytest.approx(0.005, abs=1e-9)
    assert abs(difference["high", 255]) < 1e-9


@pytest.mark.parametrize("line", ["out_high_128_v = 2.0042e-0l",
                                  "out_high_128_v = nan",
                                  "out_high_128_v 0.2",
                                  "out_high_1_v = 1.5e-03"])
def test_garbled_log_fails(tmp_path, line):
    log = write_log(tmp_path / "run.log", skip=("high", 128))
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(ToolError):
        dcpoints.read_points(log)


def test_missing_point_fails_on_command_line(tmp_path):
    log = write_log(tmp_path / "run.log", skip=("low", 254))
    table = write_sweep(tmp_path / "linearity.txt")
    done = subprocess.run([sys.executable, "-m", "tools.dcpoints", str(log), str(table)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "low 254" in done.stderr


def test_transient_fallback_fails(tmp_path):
    log = write_log(tmp_path / "run.log")
    log.write_text("Note: Transient op started\n" + log.read_text())
    with pytest.raises(ToolError):
        dcpoints.read_points(log)
