# ============================================================================
# tools/settling.py       output settling time after a code step
# ============================================================================

import argparse

from tools.cli import emit, run
from tools.table import ToolError, read_table
from tools.waveform import last_outside, sample, window_mean

FINAL_WINDOW = 5e-9
MIN_TAIL     = 50e-9


def settling_time(time, volts, edge, tolerance_lsb=0.5, steps=255):
    if edge < time[0]:
        raise ToolError(f"edge at {edge * 1e9:.6g} ns is before the table starts")
    if time[-1] - edge < MIN_TAIL:
        raise ToolError(f"table ends {(time[-1] - edge) * 1e9:.6g} ns after the edge, "
                        f"at least {MIN_TAIL * 1e9:.0f} ns needed")

    initial = sample(time, volts, edge)
    final = window_mean(time, volts, time[-1] - FINAL_WINDOW, time[-1])
    lsb = abs(final - initial) / steps
    if lsb == 0:
        raise ToolError(f"no step at {edge * 1e9:.6g} ns")

    last = last_outside(time, volts, edge, time[-1], final, tolerance_lsb * lsb)
    if last is None:
        settle = 0.0
    elif last >= time[-1]:
        raise ToolError("output is outside the band at the end of the table (not settled)")
    else:
        settle = last - edge
    return {"settle_ns": settle * 1e9, "step_v": final - initial}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.settling",
        description="Settling time of a step. The file has 2 columns (time, v(out)) "
                    "and must run at least 50 ns past the edge.")
    parser.add_argument("file")
    parser.add_argument("--edge-ns", type=float, required=True, help="update edge of the step")
    parser.add_argument("--tol-lsb", type=float, default=0.5, help="band half-width (default 0.5)")
    parser.add_argument("--steps", type=int, default=255, help="LSB steps in the step (default 255)")
    arguments = parser.parse_args(argv)
    if arguments.tol_lsb <= 0 or arguments.steps <= 0:
        parser.error("--tol-lsb and --steps must be positive")

    table = read_table(arguments.file, columns=2)
    emit(settling_time(table.column(0), table.column(1), arguments.edge_ns * 1e-9,
                       arguments.tol_lsb, arguments.steps))


if __name__ == "__main__":
    run(main)
