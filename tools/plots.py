# ============================================================================
# tools/plots.py          datasheet plots from bench output
# ============================================================================

import argparse
from pathlib import Path

import numpy as np

from tools import linearity, records, schedule, sweep
from tools.cli import run
from tools.table import ToolError, read_table
from tools.waveform import sample, table_end, window_mean

CORNERS      = ("tt", "ss_cold", "ff_hot")
COLOURS      = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RANGE_LABELS = {1: "400 mV range", 2: "200 mV range", 0: "100 mV range"}
STEP_EDGE    = 450e-9
STEP_WINDOW  = 200e-9
DPI          = 80


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise ToolError("matplotlib is not installed (pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _bench_file(run_dir, bench, corner, name):
    path = Path(run_dir) / "spec" / bench / corner / name
    if not path.is_file():
        raise ToolError(f"{path}: no such file")
    return path


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# DNL and INL
# ----------------------------------------------------------------------------

def plot_linearity(pyplot, run_dir, out):
    figure, axes = pyplot.subplots(2, 3, figsize=(12, 5.5), sharex=True)
    codes = np.arange(linearity.CODES)
    columns = (sweep.HIGH, sweep.MID, sweep.LOW)
    for corner in CORNERS:
        levels = sweep.held_levels(_bench_file(run_dir, "linearity", corner, "linearity.txt"))
        mid = sweep.held_levels(_bench_file(run_dir, "linearity_mid", corner, "linearity_mid.txt"),
                                sweep.SWEEPS["mid"])
        levels[sweep.MID] = mid[sweep.MID]
        for column, bit in enumerate(columns):
            inl, dnl, _ = linearity.curves(levels[bit])
            axes[0][column].plot(codes[1:], dnl, color=COLOURS[corner], lw=0.8, label=corner)
            axes[1][column].plot(codes, inl, color=COLOURS[corner], lw=0.8, label=corner)
    for column, bit in enumerate(columns):
        axes[0][column].set_title(RANGE_LABELS[bit])
        axes[0][column].set_ylabel("DNL (LSB)")
        axes[1][column].set_ylabel("INL (LSB)")
        axes[1][column].set_xlabel("code")
        for row in (0, 1):
            axes[row][column].grid(alpha=0.3)
    axes[0][0].legend(fontsize=8)
    _save(figure, out / "plot_linearity.png")


# ----------------------------------------------------------------------------
# Code 0 to 255 step
# ----------------------------------------------------------------------------

def plot_step(pyplot, run_dir, out):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.5))
    for corner in CORNERS:
        table = read_table(_bench_file(run_dir, "step", corner, "step.txt"), columns=2)
        time, volts = table.column(0), table.column(1)
        keep = (time >= STEP_EDGE - 20e-9) & (time <= STEP_EDGE + STEP_WINDOW)
        initial = sample(time, volts, STEP_EDGE)
        final = window_mean(time, volts, time[-1] - 5e-9, time[-1])
        lsb = (final - initial) / 255
        shown = (time[keep] - STEP_EDGE) * 1e9
        axes[0].plot(shown, volts[keep] * 1e3, color=COLOURS[corner], lw=0.9, label=corner)
        axes[1].plot(shown, (volts[keep] - final) / lsb, color=COLOURS[corner], lw=0.9)
    axes[0].set_ylabel("out (mV)")
    axes[1].set_ylabel("error (LSB)")
    axes[1].set_ylim(-3, 3)
    for limit in (-0.5, 0.5):
        axes[1].axhline(limit, color="black", lw=0.6, ls="--")
    axes[1].axvline(100, color="black", lw=0.6, ls=":")
    for axis in axes:
        axis.set_xlabel("time from the update edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    _save(figure, out / "plot_step.png")


# ----------------------------------------------------------------------------
# Range change
# ----------------------------------------------------------------------------

def plot_range_change(pyplot, run_dir, out):
    plan = schedule.get("range_change")
    changes = schedule.range_changes(plan)
    figure, grid = pyplot.subplots(2, 3, figsize=(12, 6), sharey=True)
    axes = grid.ravel()
    for corner in CORNERS:
        table = read_table(_bench_file(run_dir, "range_change", corner, "range_change.txt"),
                           columns=3)
        time, dump = table.column(0), table.column(2)
        for axis, change in zip(axes, changes):
            start = schedule.update_time(change)
            end = table_end(time, schedule.update_time(change + schedule.HOLD_PERIODS))
            final = window_mean(time, dump, end - 5e-9, end)
            lsb = final / 255
            keep = (time >= start - 100e-9) & (time <= end)
            axis.plot((time[keep] - start) * 1e6, (dump[keep] - final) / lsb,
                      color=COLOURS[corner], lw=0.8, label=corner)
    names = {schedule.HIGH: "400 mV", schedule.MID: "200 mV", schedule.LOW: "100 mV"}
    for axis, change in zip(axes, changes):
        old, new = names[plan[change - 1][1]], names[plan[change][1]]
        axis.set_title(f"{old} to {new} range, code 0", fontsize=10)
        axis.set_ylim(-3, 3)
        axis.axvline(1.5, color="black", lw=0.6, ls=":")
        for limit in (-0.5, 0.5):
            axis.axhline(limit, color="black", lw=0.6, ls="--")
        axis.grid(alpha=0.3)
    for axis in grid[1]:
        axis.set_xlabel("time from the update edge (us)")
    for axis in grid[:, 0]:
        axis.set_ylabel("dump against final (LSB)")
    axes[0].legend(fontsize=8)
    _save(figure, out / "plot_range_change.png")


# ----------------------------------------------------------------------------
# Mismatch record of the model
# ----------------------------------------------------------------------------

def plot_record(pyplot, record_dir, out):
    table = records.collect(record_dir)
    figure, grid = pyplot.subplots(2, 3, figsize=(11, 5.5))
    axes = grid.T.ravel()
    for axis, (name, limit) in zip(axes, records.LIMITS.items()):
        values = np.array([row[name] for row in table])
        axis.hist(values, bins=30, color="tab:blue")
        axis.axvline(limit, color="black", lw=0.8, ls="--")
        axis.set_xlabel(records.LABELS[name])
        axis.set_xlim(0, max(limit, values.max()) * 1.05)
        axis.grid(alpha=0.3)
    for axis in grid[:, 0]:
        axis.set_ylabel(f"seeds of {len(table)}")
    _save(figure, out / "plot_model_record.png")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.plots",
        description="Datasheet plots. RUN is a signoff output folder holding "
                    "spec/BENCH/CORNER of the linearity, linearity_mid and step "
                    "benches at tt, ss_cold and ff_hot; RANGE_RUN is one holding the "
                    "range_change bench at the same corners (a CI run, or make "
                    "range-change); RECORD is the output folder of the model's "
                    "mismatch record.")
    parser.add_argument("--run", required=True)
    parser.add_argument("--range-run", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    pyplot = _pyplot()
    out = Path(arguments.out)
    plot_linearity(pyplot, arguments.run, out)
    plot_step(pyplot, arguments.run, out)
    plot_range_change(pyplot, arguments.range_run, out)
    plot_record(pyplot, arguments.record, out)


if __name__ == "__main__":
    run(main)
