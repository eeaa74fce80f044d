# ============================================================================
# tests/test_crossings.py table of the crossing runs
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

LIMITS = """
[[spec]]
name   = "saturation"
figure = "headroom.droop_lsb"
max    = 0.25

[[spec]]
name    = "inl_mismatch"
figure  = "linearity.inl_lsb"
max     = 1.5
samples = 30

[[spec]]
name   = "fs_ratio"
figure = "linearity.fs_ratio"
min    = 3.92
max    = 4.08

[[spec]]
name   = "inl"
figure = "linearity.inl_lsb"
max    = 1.0
"""

HEADER = "row,where,value,unit,netlist\n"

LOGS = {
    "headroom": "row saturation, met on the schematic: 0.0123 LSB (at most 0.25) at ss_cold\n",
    "linearity": ("row inl, met on the schematic: 0.05 LSB (at most 1) at ss_cold\n"
                  "row fs_ratio, missed on the schematic: 4.1 (at least 3.92, at most 4.08) "
                  "at ss_cold\n"),
}


def project(tmp_path, linearity=None):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text('include = "limits.toml"\n')
    runs = tmp_path / "runs" / "ss_hot"
    files = {
        "headroom": HEADER + "saturation,ss_cold temp=85.0 vdd=1.08 vddd=1.08,0.0123,LSB,schematic\n",
        "linearity": linearity if linearity is not None else (
            HEADER
            + "inl,ss_cold temp=85.0 vdd=1.08 vddd=1.08,0.05,LSB,schematic\n"
            + "fs_ratio,ss_cold temp=85.0 vdd=1.08 vddd=1.08,4.1,,schematic\n"),
    }
    for bench, text in files.items():
        (runs / bench / "spec").mkdir(parents=True)
        (runs / bench / "spec" / "values.csv").write_text(text)
        (runs / f"{bench}.cpu").write_text("45.2 0.8\n")
        (runs / f"{bench}.log").write_text(LOGS[bench])
    return tmp_path


def run_table(folder):
    return subprocess.run(
        [sys.executable, "-m", "tools.crossings", str(folder / "crossings.toml"),
         str(folder / "runs"), "--crossings", "ss_hot", "--benches", "headroom", "linearity",
         "--root", str(folder)],
        cwd=ROOT, capture_output=True, text=True)


def test_known_runs(tmp_path):
    result = run_table(project(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("| crossing | where | bench | figure | value |")
    assert len(lines) == 5
    assert "| ss_hot | ss_cold temp=85.0 vdd=1.08 vddd=1.08 | headroom | droop_lsb | 0.0123 " \
           "| at most 0.25 | met on the schematic | 0.8 |" in lines[2]
    assert "| fs_ratio | 4.1 | at least 3.92, at most 4.08 | missed on the schematic |" \
           in result.stdout
    assert "inl_mismatch" not in result.stdout


def test_garbled_value_fails(tmp_path):
    garbled = HEADER + "inl,ss_cold,0.05,LSB,schematic\nfs_ratio,ss_cold,failed,,schematic\n"
    result = run_table(project(tmp_path, garbled))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_row_fails(tmp_path):
    result = run_table(project(tmp_path, HEADER + "inl,ss_cold,0.05,LSB,schematic\n"))
    assert result.returncode != 0
    assert "no value for fs_ratio" in result.stderr


def test_short_line_fails(tmp_path):
    result = run_table(project(tmp_path, HEADER + "inl,ss_cold\nfs_ratio,ss_cold,4.0,,schematic\n"))
    assert result.returncode != 0


def test_missing_cpu_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "runs" / "ss_hot" / "linearity.cpu").write_text("Command terminated by signal 9\n")
    result = run_table(folder)
    assert result.returncode != 0
    assert "seconds" in result.stderr


def test_missing_verdict_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "runs" / "ss_hot" / "linearity.log").write_text(LOGS["linearity"].splitlines()[0] + "\n")
    result = run_table(folder)
    assert result.returncode != 0
    assert "no verdict for fs_ratio" in result.stderr
