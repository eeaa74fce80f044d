# ============================================================================
# tools/headroom.py       full-scale current droop against output voltage
# ============================================================================

import argparse

import numpy as np

from tools.cli import emit, run
from tools.table import ToolError, read_table

TOP_VOLTS = 0.5


def measure(volts, current_zero, current_full, lsb_amps=None, top=TOP_VOLTS):
    # the load current is in both sweeps, so the difference is the array alone
    array = current_full - current_zero

    if volts[0] > 0 or volts[-1] < top - 1e-9:
        raise ToolError(f"sweep covers {volts[0]:.6g} to {volts[-1]:.6g} V, "
                        f"0 to {top:.6g} V needed")
    if lsb_amps is None:
        lsb_amps = abs(array[0]) / 255
        if lsb_amps == 0:
            raise ToolError("no array current at the first point, give --lsb-amps")
    if lsb_amps <= 0:
        raise ToolError(f"LSB current {lsb_amps:.6g} A is not positive")

    inner = volts[(volts > 0) & (volts < top)]
    points = np.concatenate(([0.0], inner, [top]))
    magnitude = np.abs(np.interp(points, volts, array))
    return {
        "droop_lsb":      (magnitude[0] - magnitude.min()) / lsb_amps,
        "array_ua_0v":    magnitude[0] * 1e6,
        "array_ua_max_v": magnitude[-1] * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.headroom",
        description="Output headroom. The file has 3 columns (forced output voltage "
                    "from 0 to 0.5 V as the scale, current into the forcing source "
                    "at code 0, the same at code 255).")
    parser.add_argument("file")
    parser.add_argument("--lsb-amps", type=float, default=None,
                        help="LSB current (default: array current at the first point / 255)")
    parser.add_argument("--top-volts", type=float, default=TOP_VOLTS,
                        help=f"highest forced voltage checked (default {TOP_VOLTS})")
    arguments = parser.parse_args(argv)

    table = read_table(arguments.file, columns=3)
    emit(measure(table.column(0), table.column(1), table.column(2),
                 arguments.lsb_amps, arguments.top_volts))


if __name__ == "__main__":
    run(main)
