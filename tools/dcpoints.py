# ============================================================================
# tools/dcpoints.py       held levels against DC operating points
# ============================================================================

import argparse
import math
import re
from pathlib import Path

from tools import oplog, sweep
from tools.cli import run
from tools.table import ToolError, read_table
from tools.waveform import sample, table_end

CODES  = (0, 1, 127, 128, 254, 255)
RANGES = {"high": 1, "low": 0}
POINT  = re.compile(r"^out_([a-z]+)_(\d+)_v = (\S+)\s*$")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_points(path):
    """{(range, code): v(out)} from the log of the dc_points deck."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ToolError(f"{path}: cannot read ({error})") from error

    found = oplog.FALLBACK.search(text)
    if found:
        raise ToolError(f"{path}: an operating point came from the transient fallback "
                        f"('{found.group(0)}')")

    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("out_"):
            continue
        match = POINT.match(line)
        if not match:
            raise ToolError(f"{path}:{number}: unreadable point '{line}'")
        name, code = match.group(1), int(match.group(2))
        if name not in RANGES or code not in CODES:
            raise ToolError(f"{path}:{number}: unexpected point '{line}'")
        try:
            volts = float(match.group(3))
        except ValueError:
            raise ToolError(f"{path}:{number}: non-numeric value in '{line}'") from None
        if not math.isfinite(volts):
            raise ToolError(f"{path}:{number}: nan or infinite value in '{line}'")
        if (name, code) in points:
            raise ToolError(f"{path}:{number}: code {code} of the {name} range printed twice")
        points[name, code] = volts

    missing = [f"{name} {code}" for name in RANGES for code in CODES if (name, code) not in points]
    if missing:
        raise ToolError(f"{path}: no operating point for {', '.join(missing)}")
    return points


def held_levels(path):
    """{range bit: level of every code}, sampled as the linearity bench does."""
    table = read_table(path, columns=2)
    time, volts = table.column(0), table.column(1)
    table_end(time, sweep.stop_time())
    return {bit: sample(time, volts, times) for bit, times in sweep.sample_times().items()}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(points, levels):
    """Rows of (range, code, DC volts, held volts, held - DC in LSB of the range)."""
    rows = []
    for name, bit in RANGES.items():
        held = levels[bit]
        lsb = (held[-1] - held[0]) / (sweep.CODES - 1)
        if lsb <= 0:
            raise ToolError(f"{name} range: full scale is {lsb * 255:.6g} V, "
                            f"a rising output is expected")
        for code in CODES:
            dc = points[name, code]
            rows.append((name, code, dc, float(held[code]), (held[code] - dc) / lsb))
    return rows


def render(rows):
    lines = [f"{'range':<6} {'code':>4} {'DC (V)':>14} {'held (V)':>14} {'held - DC (LSB)':>16}"]
    for name, code, dc, held, difference in rows:
        lines.append(f"{name:<6} {code:>4} {dc:>14.9f} {held:>14.9f} {difference:>16.5f}")
    worst = max(rows, key=lambda row: abs(row[4]))
    lines.append(f"worst {abs(worst[4]):.5f} LSB at code {worst[1]} of the {worst[0]} range")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.dcpoints",
        description="Difference between the held levels of a linearity run and the "
                    "operating points of the dc_points deck at the same corner, in LSB "
                    "of each range.")
    parser.add_argument("log", help="run.log of the dc_points deck")
    parser.add_argument("table", help="linearity.txt of the linearity bench")
    arguments = parser.parse_args(argv)

    print(render(compare(read_points(arguments.log), held_levels(arguments.table))))


if __name__ == "__main__":
    run(main)
