# ============================================================================
# tools/function.py       static levels and range settling of the function bench
# ============================================================================

import argparse

from tools import schedule
from tools.cli import emit, run
from tools.table import ToolError, read_table
from tools.waveform import last_outside, sample, table_end, window_mean

SAMPLE_LEAD  = 2e-9
FINAL_WINDOW = 5e-9
SETTLED_TAIL = 50e-9
BAND_LSB     = 0.5
RANGE_NAMES  = {schedule.HIGH: "high", schedule.MID: "mid", schedule.LOW: "low"}


# ----------------------------------------------------------------------------
# Static levels
# ----------------------------------------------------------------------------

def sample_levels(time, out, plan):
    """Output of every period outside the range-change holds, 2 ns before the next update."""
    held = schedule.hold_periods(plan)
    periods = [period for period in range(len(plan)) if period not in held]
    times = [schedule.update_time(period + 1) - SAMPLE_LEAD for period in periods]
    volts = sample(time, out, times)
    return [(period, plan[period][0], plan[period][1], float(level))
            for period, level in zip(periods, volts)]


def endpoint_line(levels, range_bit):
    """Code 0 and code 255 levels of a range: its first 255 and the last 0 before it."""
    own = [(code, level) for _, code, bit, level in levels if bit == range_bit]
    codes = [code for code, _ in own]
    full = codes.index(255) if 255 in codes else 0
    zeros = [index for index in range(full) if codes[index] == 0]
    if not zeros:
        raise ToolError(f"{RANGE_NAMES[range_bit]} range has no code 0 then 255 levels")
    zero_volts, full_volts = own[zeros[-1]][1], own[full][1]
    lsb = (full_volts - zero_volts) / 255
    if lsb <= 0:
        raise ToolError(f"{RANGE_NAMES[range_bit]} range full scale is "
                        f"{full_volts - zero_volts:.6g} V, a rising output is expected")
    return zero_volts, lsb


def level_errors(levels):
    lines = {bit: endpoint_line(levels, bit) for bit in RANGE_NAMES
             if any(entry[2] == bit for entry in levels)}
    missing = [RANGE_NAMES[bit] for bit in RANGE_NAMES if bit not in lines]
    if missing:
        raise ToolError(f"no static levels of the {', '.join(missing)} range")
    errors = []
    for _, code, bit, level in levels:
        zero_volts, lsb = lines[bit]
        errors.append((abs(level - (zero_volts + code * lsb)) / lsb, code, bit))
    return errors, {bit: lsb for bit, (_, lsb) in lines.items()}


def fall_errors(levels, errors):
    """Error of the first code 1 after code 255 on each range, in LSB.

    The level is sampled 98 ns after the full-scale fall, so it holds
    whatever tail the fall leaves on out.
    """
    results = {}
    for index in range(1, len(levels)):
        before, now = levels[index - 1], levels[index]
        if now[1] == 1 and before[1] == 255 and now[2] == before[2]:
            results.setdefault(f"fall_error_{RANGE_NAMES[now[2]]}_lsb", errors[index][0])
    missing = [name for name in RANGE_NAMES.values() if f"fall_error_{name}_lsb" not in results]
    if missing:
        raise ToolError(f"{', '.join(missing)} range has no code 1 right after code 255")
    return results


# ----------------------------------------------------------------------------
# Range settling
# ----------------------------------------------------------------------------

def range_settling(time, dump, plan, lsbs):
    """Settling of each range change on dump, from its update edge to 0.5 LSB of the new range."""
    results = {}
    for change in schedule.range_changes(plan):
        start = schedule.update_time(change)
        end = table_end(time, schedule.update_time(change + schedule.HOLD_PERIODS))
        old, new = RANGE_NAMES[plan[change - 1][1]], RANGE_NAMES[plan[change][1]]

        final = window_mean(time, dump, end - FINAL_WINDOW, end)
        last = last_outside(time, dump, start, end, final, BAND_LSB * lsbs[plan[change][1]])
        if last is not None and last > end - SETTLED_TAIL:
            raise ToolError(f"{old} to {new} range change at {start * 1e9:.6g} ns is "
                            f"outside the band {(end - last) * 1e9:.3g} ns before the "
                            f"hold ends (not settled)")
        settle = 0.0 if last is None else last - start

        name = f"range_settle_{old}_to_{new}_ns"
        results[name] = max(results.get(name, 0.0), settle * 1e9)
    return results


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(time, out, dump, plan):
    table_end(time, schedule.stop_time(plan))
    levels = sample_levels(time, out, plan)
    errors, lsbs = level_errors(levels)
    worst = max(errors, key=lambda entry: entry[0])

    figures = {
        "worst_error_lsb":   worst[0],
        "worst_error_code":  worst[1],
        "worst_error_range": worst[2],
        "lsb_high_mv":       lsbs[schedule.HIGH] * 1e3,
        "lsb_mid_mv":        lsbs[schedule.MID] * 1e3,
        "lsb_low_mv":        lsbs[schedule.LOW] * 1e3,
    }
    figures.update(fall_errors(levels, errors))
    figures.update(range_settling(time, dump, plan, lsbs))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.function",
        description="Static levels of the three ranges and settling of the range changes "
                    "of the function bench. The file has 3 columns (time, v(out), v(dump)) "
                    "and covers the whole function schedule. The code 0 periods held "
                    "after a range change are used for its settling only, not as "
                    "static levels. The range_change bench gives the settling of all "
                    "six changes.")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)

    table = read_table(arguments.file, columns=3)
    emit(measure(table.column(0), table.column(1), table.column(2),
                 schedule.get("function")))


if __name__ == "__main__":
    run(main)
