# ============================================================================
# tools/schedule.py       clock and code schedules of the benches
# ============================================================================

import argparse

from tools.cli import run
from tools.table import ToolError

# ----------------------------------------------------------------------------
# Timing (s)
# ----------------------------------------------------------------------------

PERIOD         = 100e-9
EDGE           = 0.5e-9
RESET_RELEASE  = 50e-9
FIRST_APPLY    = 75e-9
FIRST_RISE     = 100e-9
FIRST_UPDATE   = 150e-9
HOLD_PERIODS   = 16        # a range change may take 1.5 us
REGISTER_DELAY = 0.3e-9    # clock to output of the decoder's flip-flops at tt

# ranges by the value of the range[1:0] pins
HIGH = 1
MID  = 2
LOW  = 0


def apply_time(period):
    return FIRST_APPLY + period * PERIOD


def rise_time(period):
    return FIRST_RISE + period * PERIOD


def register_time(period):
    return rise_time(period) + REGISTER_DELAY


def update_time(period):
    return FIRST_UPDATE + period * PERIOD


def stop_time(plan):
    return update_time(len(plan))


# ----------------------------------------------------------------------------
# Schedules, one (code, range) per period
# ----------------------------------------------------------------------------

LEVEL_CODES = [0, 255, 1, 2, 4, 8, 16, 32, 64, 128, 127, 170, 85]


def _periods(codes, range_bit):
    return [(code, range_bit) for code in codes]


def _function():
    """Each range once, from the coarsest, with its codes after the range's hold."""
    return (_periods([0] + LEVEL_CODES, HIGH)
            + _periods([0] * HOLD_PERIODS + LEVEL_CODES, MID)
            + _periods([0] * HOLD_PERIODS + LEVEL_CODES, LOW))


# high, mid, low, high, low, mid, high makes each of the six changes once
CHANGE_ORDER = (HIGH, MID, LOW, HIGH, LOW, MID, HIGH)


def _range_change():
    """Codes 0 and 255 on the first visit of each range give the LSB of its
    settling band."""
    plan, seen = [], set()
    for index, range_value in enumerate(CHANGE_ORDER):
        codes = [0] * HOLD_PERIODS if index else []
        if range_value not in seen:
            codes += [0, 255, 0]
            seen.add(range_value)
        plan += _periods(codes, range_value)
    return plan


def _step(lead):
    return _periods([0] * lead + [255] * 5, HIGH)


def _glitch():
    return _periods([0] * 2 + [255] * 3 + [127] * 3 + [128] * 3 + [127] * 3, HIGH)


SCHEDULES = {
    "function":     _function(),
    "step":         _step(3),
    "glitch":       _glitch(),
    "step_late":    _step(13),
    "range_change": _range_change(),
}

# benches of the core alone, driven at the decoder's outputs
CORE_ONLY = {"range_change"}


def get(name):
    if name not in SCHEDULES:
        raise ToolError(f"unknown schedule '{name}' (known: {', '.join(SCHEDULES)})")
    return list(SCHEDULES[name])


def range_changes(plan):
    """Periods whose range differs from the period before (each opens a hold)."""
    return [period for period in range(1, len(plan))
            if plan[period][1] != plan[period - 1][1]]


def hold_periods(plan):
    held = set()
    for period in range_changes(plan):
        held.update(range(period, period + HOLD_PERIODS))
    return held


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.schedule",
        description="Print the update edges of a bench schedule with code and range.")
    parser.add_argument("name", help=f"schedule: {', '.join(SCHEDULES)}")
    arguments = parser.parse_args(argv)

    plan = get(arguments.name)
    print(f"# schedule {arguments.name}, run end {stop_time(plan) * 1e9:.0f} ns")
    print(f"# {'period':>6}  {'update_ns':>9}  {'code':>4}  {'range':>5}")
    for period, (code, range_bit) in enumerate(plan):
        print(f"  {period:>6}  {update_time(period) * 1e9:>9.0f}  {code:>4}  {range_bit:>5}")


if __name__ == "__main__":
    run(main)
