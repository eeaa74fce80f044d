# ============================================================================
# tools/glitch.py         mid-scale glitch area against the full-scale step
# ============================================================================

import argparse

import numpy as np

from tools import schedule
from tools.cli import emit, run
from tools.table import ToolError, read_table
from tools.waveform import sample, table_end

SAMPLE_LEAD = 2e-9
WINDOW      = 200e-9
REFERENCE   = (0, 255)
TRANSITIONS = {"area_up_pvs": (127, 128), "area_down_pvs": (128, 127)}


def find_update(plan, before, after):
    for period in range(1, len(plan)):
        if plan[period - 1][0] == before and plan[period][0] == after:
            return schedule.update_time(period)
    raise ToolError(f"schedule has no {before} to {after} transition")


def _step_levels(time, volts, update):
    """Level at the update edge and 2 ns before the following update edge."""
    return sample(time, volts, [update, update + schedule.PERIOD - SAMPLE_LEAD])


def glitch_area(time, volts, update, reference_update):
    """Area of the output against the scaled reference step, in pV*s."""
    shift = update - reference_update
    stop = update + WINDOW
    table_end(time, max(stop, reference_update + WINDOW))

    pre, post = _step_levels(time, volts, update)
    reference_pre, reference_post = _step_levels(time, volts, reference_update)
    if reference_post == reference_pre:
        raise ToolError(f"no reference step at {reference_update * 1e9:.6g} ns")
    scale = (post - pre) / (reference_post - reference_pre)

    # both grids go into the integral, so neither waveform is resampled coarsely
    points = np.union1d(time[(time > update) & (time < stop)],
                        time[(time + shift > update) & (time + shift < stop)] + shift)
    points = np.concatenate(([update], points, [stop]))
    measured = np.interp(points, time, volts)
    reference = pre + (np.interp(points - shift, time, volts) - reference_pre) * scale
    return float(np.trapezoid(measured - reference, points)) * 1e12


def measure(time, volts, plan):
    reference_update = find_update(plan, *REFERENCE)
    figures = {name: glitch_area(time, volts, find_update(plan, *codes), reference_update)
               for name, codes in TRANSITIONS.items()}
    figures["area_pvs"] = max(abs(area) for area in figures.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.glitch",
        description="Glitch area of the 127 to 128 and 128 to 127 transitions of the "
                    "glitch bench. The file has 2 columns (time, v(out)) and covers the "
                    "whole glitch schedule.")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)

    table = read_table(arguments.file, columns=2)
    emit(measure(table.column(0), table.column(1), schedule.get("glitch")))


if __name__ == "__main__":
    run(main)
