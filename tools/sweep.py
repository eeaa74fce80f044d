# ============================================================================
# tools/sweep.py          static code sweep of the linearity bench
# ============================================================================
# ngspice needs gmin stepping at every code of a .dc sweep through the switch
# drivers, so each code is held as a settled static point of a transient with
# clk low instead.
#
# The codes of a range are visited in a reflected Gray order, so that every
# step flips exactly one driver. Each step then draws the same gate charge
# from vsh, and costs the simulator one driver's switching where a count
# order flips up to four at once.

import argparse
from pathlib import Path

import numpy as np

from tools import linearity, schedule
from tools.cli import emit, run
from tools.table import ToolError, read_table
from tools.waveform import sample, table_end

# Each step draws a rising switch gate's charge from vsh. Codes held 20 ns
# apart pumped vsh 5.6 mV below its DC level, and the off switches then lifted
# out by 0.017 LSB of the 100 mV range, so a code is held 60 ns.
CODE_NS      = 60      # one code, held after its 0.5 ns edge
RANGE_NS     = 2000    # vbp settling after the range change
END_NS       = 300     # a full-scale point of the ratio ends
SAMPLE_NS    = 1       # before the end of each slot
CODES        = linearity.CODES
SOURCE_OHMS  = 200
THERMOMETER  = [f"d_t{k}" for k in range(1, 32)]
BINARY       = {"d_b2": 4, "d_b1": 2, "d_b0": 1}
ENABLES      = ["en_mid", "en_low"]
GRAY         = (0, 1, 3, 2, 6, 7, 5, 4)

HIGH, MID, LOW = schedule.HIGH, schedule.MID, schedule.LOW
RANGES       = (HIGH, LOW)
LABELS       = {HIGH: "high", MID: "mid", LOW: "low"}

# Sweeps of one range alone start on it, so no range change is held
SWEEPS       = {"both": RANGES, "high": (HIGH,), "mid": (MID,), "low": (LOW,),
                "all": (HIGH, MID, LOW)}

# The 200 mV sweep ends with codes 255 and 0 of the other two ranges, so
# that its run holds all three full scales for the ratios. Each point is
# (range, code, hold in ns).
ENDS         = {"mid": ((HIGH, 255, RANGE_NS), (HIGH, 0, END_NS),
                        (LOW, 0, RANGE_NS), (LOW, 255, END_NS))}


def enable(node, range_value):
    """Level of a registered range enable on a range."""
    if node == "en_mid":
        return int(range_value != HIGH)
    return int(range_value == LOW)


# ----------------------------------------------------------------------------
# Order and timing
# ----------------------------------------------------------------------------

def code_order():
    """Codes of one range in the order held: the binary bits in Gray order,
    reflected on every other segment, so a segment line moves alone."""
    order = []
    for segment in range(CODES // 8):
        bits = GRAY if segment % 2 == 0 else GRAY[::-1]
        order += [8 * segment + bit for bit in bits]
    return order


ORDER    = code_order()
POSITION = {code: position for position, code in enumerate(ORDER)}


def slot_start(range_index, code):
    """Start of the slot of a code, in ns, for the range_index-th range swept."""
    return range_index * (CODES * CODE_NS + RANGE_NS) + POSITION[code] * CODE_NS


def sweep_end(ranges):
    """End of the last code of the sweep in ns."""
    return slot_start(len(ranges) - 1, ORDER[-1]) + CODE_NS


def end_points(ranges):
    """(range, code, start in ns, hold in ns) of the full-scale ends after a sweep."""
    points, start = [], sweep_end(ranges)
    for range_value, code, hold in ENDS.get(sweep_name(ranges), ()):
        points.append((range_value, code, start, hold))
        start += hold
    return points


def sweep_name(ranges):
    for name, swept in SWEEPS.items():
        if tuple(ranges) == swept:
            return name
    raise ToolError(f"no sweep of the ranges {ranges}")


def sample_times(ranges=RANGES):
    """{range: sample times in s}."""
    return {bit: np.array([slot_start(index, code) + CODE_NS - SAMPLE_NS for code in range(CODES)]) * 1e-9
            for index, bit in enumerate(ranges)}


def end_sample_times(ranges):
    """{(range, code): sample time in s} of the full-scale ends."""
    return {(bit, code): (start + hold - SAMPLE_NS) * 1e-9
            for bit, code, start, hold in end_points(ranges)}


def stop_time(ranges=RANGES):
    return (sweep_end(ranges) + sum(hold for *_, hold in end_points(ranges))) * 1e-9


def level(node, code):
    if node in BINARY:
        return (code // BINARY[node]) & 1
    return int(code // 8 >= int(node[3:]))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def node_level(node, range_value, code):
    if node in ENABLES:
        return enable(node, range_value)
    return level(node, code)


def edges(node, ranges=RANGES):
    """(time in ns, new level) of each change, after the level at time 0."""
    changes, current = [], None
    for index, bit in enumerate(ranges):
        for position, code in enumerate(ORDER):
            new = node_level(node, bit, code)
            # the range changes at the first code, which is then held while vbp settles
            start = slot_start(index, code) - (RANGE_NS if index and not position else 0)
            if current is not None and new != current:
                changes.append((start, new))
            current = new
    for bit, code, start, _ in end_points(ranges):
        new = node_level(node, bit, code)
        if new != current:
            changes.append((start, new))
        current = new
    return changes


def render(sweep="both", name="stimulus_linearity.spice"):
    ranges = SWEEPS[sweep]
    option = "" if sweep == "both" else f" --range {sweep}"
    lines = [
        f"* Generated by python3 -m tools.sweep stimulus{option}. Do not edit, run the command again.",
        "* " + "=" * 76,
        f"* {name}  driver inputs, static code sweep",
        "* " + "=" * 76,
        "",
        f".param t_stop = {stop_time(ranges):.9g}",
    ]
    for node in [*ENABLES, *THERMOMETER, *BINARY]:
        start = node_level(node, ranges[0], 0)
        points = [f"0 {'{vddd}' if start else '0'}"]
        for time, new in edges(node, ranges):
            old = "0" if new else "{vddd}"
            points.append(f"{time - schedule.EDGE * 1e9 / 2:.2f}n {old}")
            points.append(f"{time + schedule.EDGE * 1e9 / 2:.2f}n {'{vddd}' if new else '0'}")
        lines.append("")
        lines.append(f"v{node}_src {node}_src 0 pwl(")
        for first in range(0, len(points), 6):
            lines.append("+ " + "  ".join(points[first:first + 6]))
        lines.append("+ )")
        lines.append(f"r{node}_src {node}_src {node} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def held_levels(path, ranges=RANGES):
    """{range: level of every code in V} from the table (time, v(out)), and
    {(range, code): level in V} at the full-scale ends."""
    table = read_table(path, columns=2)
    time, volts = table.column(0), table.column(1)
    table_end(time, stop_time(ranges))
    levels = {bit: sample(time, volts, times) for bit, times in sample_times(ranges).items()}
    ends = end_sample_times(ranges)
    if ends:
        at = list(ends)
        values = sample(time, volts, np.array([ends[key] for key in at]))
        levels["ends"] = dict(zip(at, values))
    return levels


def measure(path, sweep="both"):
    levels = held_levels(path, SWEEPS[sweep])
    if sweep == "both":
        return linearity.measure(levels[HIGH], levels[LOW])

    figures = {}
    for bit in SWEEPS[sweep]:
        for name, value in linearity.range_linearity(levels[bit]).items():
            kind, _, unit = name.partition("_")
            figures[f"{kind}_{LABELS[bit]}_{unit}"] = value
    if "ends" in levels:
        ends = levels["ends"]
        for bit in (HIGH, LOW):
            full_scale = ends[(bit, 255)] - ends[(bit, 0)]
            if full_scale <= 0:
                raise ToolError(f"{LABELS[bit]} range full scale at the end of the sweep is "
                                f"{full_scale:.6g} V, a rising output is expected")
            figures[f"fs_{LABELS[bit]}_v"] = full_scale
    if {"fs_high_v", "fs_mid_v"} <= figures.keys():
        figures["ratio_high_mid"] = figures["fs_high_v"] / figures["fs_mid_v"]
    if {"fs_mid_v", "fs_low_v"} <= figures.keys():
        figures["ratio_mid_low"] = figures["fs_mid_v"] / figures["fs_low_v"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.sweep",
        description="Static code sweep of the linearity and mismatch benches: 'stimulus OUT' "
                    "writes the driver-input sources, 'measure FILE' reads the table "
                    "(time, v(out)) and prints the linearity figures.")
    parser.add_argument("action", choices=("stimulus", "measure"))
    parser.add_argument("path")
    parser.add_argument("--range", choices=tuple(SWEEPS), default="both",
                        help="the 400 mV and 100 mV ranges in that order (default), one range "
                             "alone, the 200 mV range with the full-scale ends of the other two, "
                             "or all three")
    arguments = parser.parse_args(argv)

    if arguments.action == "stimulus":
        path = Path(arguments.path)
        path.write_text(render(arguments.range, path.name))
    else:
        emit(measure(arguments.path, arguments.range))


if __name__ == "__main__":
    run(main)
