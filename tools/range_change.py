# ============================================================================
# tools/range_change.py   range settling of the core, six changes
# ============================================================================

import argparse

from tools import schedule
from tools.cli import emit, run
from tools.function import RANGE_NAMES, level_errors, range_settling, sample_levels
from tools.table import ToolError, read_table
from tools.waveform import table_end

DIRECTIONS = [f"range_settle_{RANGE_NAMES[old]}_to_{RANGE_NAMES[new]}_ns"
              for old, new in zip(schedule.CHANGE_ORDER, schedule.CHANGE_ORDER[1:])]


def measure(time, out, dump, plan):
    table_end(time, schedule.stop_time(plan))
    _, lsbs = level_errors(sample_levels(time, out, plan))
    settling = range_settling(time, dump, plan, lsbs)
    missing = [name for name in DIRECTIONS if name not in settling]
    if missing:
        raise ToolError(f"schedule gives no {', '.join(missing)}")

    figures = {name: settling[name] for name in DIRECTIONS}
    figures["range_settle_ns"] = max(figures.values())
    for bit, name in RANGE_NAMES.items():
        figures[f"lsb_{name}_mv"] = lsbs[bit] * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.range_change",
        description="Range settling of the range_change bench, each of the six changes, on "
                    "dump, to 0.5 LSB of the new range from the update edge. The file "
                    "has 3 columns (time, v(out), v(dump)) and covers the whole "
                    "range_change schedule. Each range's LSB is its code 255 level "
                    "less its code 0 level on out, over 255.")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)

    table = read_table(arguments.file, columns=3)
    emit(measure(table.column(0), table.column(1), table.column(2),
                 schedule.get("range_change")))


if __name__ == "__main__":
    run(main)
