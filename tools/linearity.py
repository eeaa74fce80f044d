# ============================================================================
# tools/linearity.py      DNL, INL and full scale of both ranges
# ============================================================================

import argparse

import numpy as np

from tools.cli import emit, run
from tools.table import ToolError, read_table

CODES = 256


def read_sweep(path):
    table = read_table(path, columns=2, min_rows=CODES)
    if len(table.data) != CODES:
        raise ToolError(f"{path}: {len(table.data)} rows, exactly {CODES} codes expected")
    codes = table.column(0)
    wrong = np.flatnonzero(np.abs(codes - np.arange(CODES)) > 1e-6)
    if wrong.size:
        row = wrong[0]
        raise ToolError(f"{path}: row {row + 1} holds code {codes[row]:.9g}, "
                        f"code {row} expected")
    return table.column(1)


def curves(volts):
    """Endpoint-line INL of every code and DNL of every step, in LSB of the range."""
    full_scale = volts[-1] - volts[0]
    if full_scale <= 0:
        raise ToolError(f"full scale is {full_scale:.6g} V, a rising output is expected")
    lsb = full_scale / (CODES - 1)
    inl = (volts - (volts[0] + np.arange(CODES) * lsb)) / lsb
    dnl = np.diff(volts) / lsb - 1
    return inl, dnl, full_scale


def range_linearity(volts):
    """Worst endpoint-line INL and DNL in LSB of the range's own full scale."""
    inl, dnl, full_scale = curves(volts)
    dnl_code = int(np.argmax(np.abs(dnl))) + 1
    inl_code = int(np.argmax(np.abs(inl)))
    return {
        "dnl_lsb":  abs(dnl[dnl_code - 1]),
        "inl_lsb":  abs(inl[inl_code]),
        "dnl_code": dnl_code,
        "inl_code": inl_code,
        "fs_v":     full_scale,
    }


def measure(high_volts, low_volts):
    results = {"high": range_linearity(high_volts), "low": range_linearity(low_volts)}
    figures = {}
    for label, result in results.items():
        figures[f"dnl_{label}_lsb"] = result["dnl_lsb"]
        figures[f"inl_{label}_lsb"] = result["inl_lsb"]
    for label, result in results.items():
        figures[f"dnl_{label}_code"] = result["dnl_code"]
        figures[f"inl_{label}_code"] = result["inl_code"]
    for label, result in results.items():
        figures[f"fs_{label}_v"] = result["fs_v"]

    # a swapped range bit shows as 0.25 and is left that way
    figures["fs_ratio"] = figures["fs_high_v"] / figures["fs_low_v"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.linearity",
        description="Static linearity of the two ranges. Each file has 2 columns "
                    "(code 0 to 255 as the scale, output voltage) and exactly 256 rows.")
    parser.add_argument("high_file", help="sweep with range bit 1")
    parser.add_argument("low_file", help="sweep with range bit 0")
    arguments = parser.parse_args(argv)

    emit(measure(read_sweep(arguments.high_file), read_sweep(arguments.low_file)))


if __name__ == "__main__":
    run(main)
